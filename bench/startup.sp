alktrimbandpass start-up from a 10 us supply ramp, code 4
.param vdd=3.3
.include macro.inc

* RAMPED SUPPLY, CODE LINES FOLLOW IT
VDD vdd 0 pwl(0 0 10u {vdd})
Vref vref 0 {vdd}
IREF vref iref 10u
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

.tran 20n 400u 0 200n
.control
set num_threads=1
set filetype=binary
save vout vcm xdut.v2
run

* Settling of VOUT and its end state against VCM come from alktrim.settle,
* because a part parked away from VCM still settles to its own last value
echo "settle_from_us = 0"
write settle.raw v(vout) v(vcm) v(xdut.v2)
.endc
.end
