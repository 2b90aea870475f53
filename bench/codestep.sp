alktrimbandpass glitch and settling after code changes 3 to 4 and 4 to 3
.param vdd=3.3
.param up=10u down=30u
.csparam up={up}
.csparam down={down}
.include macro.inc

* SUPPLIES AND SOURCE
VDD vdd 0 {vdd}
Vref vref 0 {vdd}
IREF vref iref 10u
Efollow mid 0 vcm 0 1
Rsource mid vin 1k
Cload vout 0 2p

* CODE 3, THEN 4 AT UP, THEN 3 AT DOWN, 2 NS EDGES
* Every K line toggles at both edges, the major carry of the 3-bit code.
Vk0 k0s 0 pwl(0 {vdd} {up} {vdd} {up+2n} 0 {down} 0 {down+2n} {vdd})
Rk0 k0s k0 1k
Vk1 k1s 0 pwl(0 {vdd} {up} {vdd} {up+2n} 0 {down} 0 {down+2n} {vdd})
Rk1 k1s k1 1k
Vk2 k2s 0 pwl(0 0 {up} 0 {up+2n} {vdd} {down} {vdd} {down+2n} 0)
Rk2 k2s k2 1k
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4s 0 {vdd}
Rt4 t4s t4 1k

Vk3 k3 0 0
xdut vdd 0 iref vin vcm vout k0 k1 k2 k3 t0 t1 t2 t3 t4 alktrimbandpass

.tran 5n 50u 0 10n
.control
set num_threads=1
set filetype=binary
save vout vcm xdut.v2
run
let edge_up_us = up * 1e6
let edge_down_us = down * 1e6
echo "edge_up_us = $&edge_up_us"
echo "edge_down_us = $&edge_down_us"
write codestep.raw v(vout) v(vcm) v(xdut.v2)
.endc
.end
