alktrimbandpass start-up from a 1 ms supply ramp with IREF arriving late, code 4
.param vdd=3.3
.param ramp=1m
.param iref_on=1.1m
.csparam iref_on={iref_on}
.include macro.inc

* SLOW SUPPLY, REFERENCE CURRENT 100 US AFTER IT
VDD vdd 0 pwl(0 0 {ramp} {vdd})
Vref vref 0 {vdd}
IREF vref iref pwl(0 0 {iref_on} 0 {iref_on+1u} 10u)
Efollow mid 0 vcm 0 1
Rsource mid vin 1k
Cload vout 0 2p
Ek2 k2s 0 vdd 0 1
Rk2 k2s k2 1k
Vk0 k0 0 0
Vk1 k1 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Et4 t4s 0 vdd 0 1
Rt4 t4s t4 1k

Vk3 k3 0 0
xdut vdd 0 iref vin vcm vout k0 k1 k2 k3 t0 t1 t2 t3 t4 alktrimbandpass

.tran 50n 1.5m 0 500n
.control
set num_threads=1
set filetype=binary
save vout vcm xdut.v2
run

let before = iref_on - 1u
meas tran v2_unbiased find v(xdut.v2) at=$&before
meas tran vcm_unbiased find v(vcm) at=$&before

* Settling counts from the arrival of IREF
let settle_from_us = iref_on * 1e6
echo "settle_from_us = $&settle_from_us"
write settle.raw v(vout) v(vcm) v(xdut.v2)
.endc
.end
