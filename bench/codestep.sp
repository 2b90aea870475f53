alktrimbandpass glitch and settling after code changes 3 to 4, 4 to 3, 7 to 8 and 8 to 7
.param vdd=3.3
.param up=10u down=20u climb=30u major_up=35u major_down=45u stop=55u
.csparam up={up}
.csparam down={down}
.csparam climb={climb}
.csparam major_up={major_up}
.csparam major_down={major_down}
.csparam stop={stop}
.include macro.inc

* SUPPLIES AND SOURCE
VDD vdd 0 {vdd}
Vref vref 0 {vdd}
IREF vref iref 10u
Efollow mid 0 vcm 0 1
Rsource mid vin 1k
Cload vout 0 2p

* CODE 3, 4 AT UP, 3 AT DOWN, 7 AT CLIMB, 8 AT MAJOR_UP, 7 AT MAJOR_DOWN
* K0 to K2 toggle at the 3 to 4 edges and every K line at the 7 to 8 edges,
* the major carry of the 4-bit code. The step at climb is not measured. Edges
* are 2 ns.
Vk0 k0s 0 pwl(0 {vdd} {up} {vdd} {up+2n} 0 {down} 0 {down+2n} {vdd}
+ {major_up} {vdd} {major_up+2n} 0 {major_down} 0 {major_down+2n} {vdd})
Rk0 k0s k0 1k
Vk1 k1s 0 pwl(0 {vdd} {up} {vdd} {up+2n} 0 {down} 0 {down+2n} {vdd}
+ {major_up} {vdd} {major_up+2n} 0 {major_down} 0 {major_down+2n} {vdd})
Rk1 k1s k1 1k
Vk2 k2s 0 pwl(0 0 {up} 0 {up+2n} {vdd} {down} {vdd} {down+2n} 0 {climb} 0 {climb+2n} {vdd}
+ {major_up} {vdd} {major_up+2n} 0 {major_down} 0 {major_down+2n} {vdd})
Rk2 k2s k2 1k
Vk3 k3s 0 pwl(0 0 {major_up} 0 {major_up+2n} {vdd} {major_down} {vdd} {major_down+2n} 0)
Rk3 k3s k3 1k
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4s 0 {vdd}
Rt4 t4s t4 1k

xdut vdd 0 iref vin vcm vout k0 k1 k2 k3 t0 t1 t2 t3 t4 alktrimbandpass

.control
set num_threads=1
set filetype=binary
save vout vcm xdut.v2
tran 5n $&stop 0 10n
let edge_up_us = up * 1e6
let edge_down_us = down * 1e6
let edge_climb_us = climb * 1e6
let edge_major_up_us = major_up * 1e6
let edge_major_down_us = major_down * 1e6
echo "edge_up_us = $&edge_up_us"
echo "edge_down_us = $&edge_down_us"
echo "edge_climb_us = $&edge_climb_us"
echo "edge_major_up_us = $&edge_major_up_us"
echo "edge_major_down_us = $&edge_major_down_us"
write codestep.raw v(vout) v(vcm) v(xdut.v2)
.endc
.end
