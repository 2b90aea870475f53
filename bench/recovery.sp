alktrimbandpass recovery from code 0 to code 4
.param vdd=3.3
.param edge=5u
.csparam edge={edge}
.include macro.inc

* SUPPLIES AND SOURCE
VDD vdd 0 {vdd}
Vref vref 0 {vdd}
IREF vref iref 10u
Efollow mid 0 vcm 0 1
Rsource mid vin 1k
Cload vout 0 2p

* CODE 0 UNTIL THE EDGE, THEN CODE 4 WITH A 2 NS EDGE
Vk2 k2s 0 pwl(0 0 {edge} 0 {edge+2n} {vdd})
Rk2 k2s k2 1k
Vk0 k0s 0 0
Rk0 k0s k0 1k
Vk1 k1s 0 0
Rk1 k1s k1 1k
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4s 0 {vdd}
Rt4 t4s t4 1k

Vk3 k3 0 0
xdut vdd 0 iref vin vcm vout k0 k1 k2 k3 t0 t1 t2 t3 t4 alktrimbandpass

* The transient starts from the operating point at code 0, where the DC loop
* is open and V2 rests wherever the Y inputs park it.
.tran 20n 305u 0 200n
.control
set num_threads=1
set filetype=binary
save vout vcm xdut.v2
run

meas tran v2_code0 find v(xdut.v2) at=$&edge
meas tran vcm_code0 find v(vcm) at=$&edge
let v2_code0_offset_mv = 1000 * (v2_code0 - vcm_code0)
echo "v2_code0_offset_mv = $&v2_code0_offset_mv"

* Recovery counts from the code edge
let settle_from_us = edge * 1e6
echo "settle_from_us = $&settle_from_us"
write settle.raw v(vout) v(vcm) v(xdut.v2)
.endc
.end
