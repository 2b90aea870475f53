alktrimbandpass supply current at code 7 and code 0
.param vdd=3.3
.include macro.inc

* SUPPLIES AND SOURCE
VDD vdd 0 {vdd}
Vref vref 0 {vdd}
IREF vref iref 10u
Efollow mid 0 vcm 0 1
Rsource mid vin 1k
Cload vout 0 2p

* CODE 7 UNTIL 20 US, THEN CODE 0 WITH 2 NS EDGES
Vk0 k0s 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
Rk0 k0s k0 1k
Vk1 k1s 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
Rk1 k1s k1 1k
Vk2 k2s 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
Rk2 k2s k2 1k
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4s 0 {vdd}
Rt4 t4s t4 1k

xdut vdd 0 iref vin vcm vout k0 k1 k2 t0 t1 t2 t3 t4 alktrimbandpass

.control
set num_threads=1
tran 10n 40u 0 50n
meas tran supply7 avg i(vdd) from=10u to=20u
meas tran supply0 avg i(vdd) from=30u to=40u
let idd_ma = -1000 * supply7
let idd_code0_ma = -1000 * supply0
print idd_ma idd_code0_ma
.endc
.end
