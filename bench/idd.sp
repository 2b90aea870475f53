alktrimbandpass supply current at every code
.param vdd=3.3
.include macro.inc

* SUPPLIES AND SOURCE
VDD vdd 0 {vdd}
Vref vref 0 {vdd}
IREF vref iref 10u
Efollow mid 0 vcm 0 1
Rsource mid vin 1k
Cload vout 0 2p

* CODE SEQUENCE WITH 2 NS EDGES
* Code 7 until 20 us and code 0 until 40 us, then codes 1 to 6 for 10 us each.
Vk0 k0s 0 pwl(0 {vdd} 20u {vdd} 20.002u 0 40u 0 40.002u {vdd} 50u {vdd} 50.002u 0 60u 0 60.002u {vdd}
+ 70u {vdd} 70.002u 0 80u 0 80.002u {vdd} 90u {vdd} 90.002u 0)
Rk0 k0s k0 1k
Vk1 k1s 0 pwl(0 {vdd} 20u {vdd} 20.002u 0 50u 0 50.002u {vdd} 70u {vdd} 70.002u 0 90u 0 90.002u {vdd})
Rk1 k1s k1 1k
Vk2 k2s 0 pwl(0 {vdd} 20u {vdd} 20.002u 0 70u 0 70.002u {vdd})
Rk2 k2s k2 1k
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4s 0 {vdd}
Rt4 t4s t4 1k

Vk3 k3 0 0
xdut vdd 0 iref vin vcm vout k0 k1 k2 k3 t0 t1 t2 t3 t4 alktrimbandpass

.control
set num_threads=1
tran 10n 100u 0 50n
meas tran supply7 avg i(vdd) from=10u to=20u
meas tran supply0 avg i(vdd) from=30u to=40u
meas tran supply1 avg i(vdd) from=45u to=50u
meas tran supply2 avg i(vdd) from=55u to=60u
meas tran supply3 avg i(vdd) from=65u to=70u
meas tran supply4 avg i(vdd) from=75u to=80u
meas tran supply5 avg i(vdd) from=85u to=90u
meas tran supply6 avg i(vdd) from=95u to=100u
let idd_ma = -1000 * supply7
print idd_ma

* Per code, code 7 repeated under its own name
let idd_k0_ma = -1000 * supply0
let idd_k1_ma = -1000 * supply1
let idd_k2_ma = -1000 * supply2
let idd_k3_ma = -1000 * supply3
let idd_k4_ma = -1000 * supply4
let idd_k5_ma = -1000 * supply5
let idd_k6_ma = -1000 * supply6
let idd_k7_ma = -1000 * supply7
print idd_k0_ma idd_k1_ma idd_k2_ma idd_k3_ma idd_k4_ma idd_k5_ma idd_k6_ma idd_k7_ma
.endc
.end
