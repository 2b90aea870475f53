alktrimbandpass supply current at every code
.param vdd=3.3
.param slot=5u
.csparam slot={slot}
.include macro.inc

* SUPPLIES AND SOURCE
VDD vdd 0 {vdd}
Vref vref 0 {vdd}
IREF vref iref 10u
Efollow mid 0 vcm 0 1
Rsource mid vin 1k
Cload vout 0 2p

* CODE SEQUENCE WITH 2 NS EDGES
* Slots 0 to 15 carry codes 7 0 1 2 3 4 5 6 8 9 10 11 12 13 14 15.
Vk0 k0s 0 pwl(0 {vdd} {1*slot} {vdd} {1*slot+2n} 0 {2*slot} 0 {2*slot+2n} {vdd} {3*slot} {vdd} {3*slot+2n} 0
+ {4*slot} 0 {4*slot+2n} {vdd} {5*slot} {vdd} {5*slot+2n} 0 {6*slot} 0 {6*slot+2n} {vdd} {7*slot} {vdd} {7*slot+2n} 0
+ {9*slot} 0 {9*slot+2n} {vdd} {10*slot} {vdd} {10*slot+2n} 0 {11*slot} 0 {11*slot+2n} {vdd}
+ {12*slot} {vdd} {12*slot+2n} 0 {13*slot} 0 {13*slot+2n} {vdd} {14*slot} {vdd} {14*slot+2n} 0 {15*slot} 0 {15*slot+2n} {vdd})
Rk0 k0s k0 1k
Vk1 k1s 0 pwl(0 {vdd} {1*slot} {vdd} {1*slot+2n} 0 {3*slot} 0 {3*slot+2n} {vdd} {5*slot} {vdd} {5*slot+2n} 0
+ {7*slot} 0 {7*slot+2n} {vdd} {8*slot} {vdd} {8*slot+2n} 0 {10*slot} 0 {10*slot+2n} {vdd}
+ {12*slot} {vdd} {12*slot+2n} 0 {14*slot} 0 {14*slot+2n} {vdd})
Rk1 k1s k1 1k
Vk2 k2s 0 pwl(0 {vdd} {1*slot} {vdd} {1*slot+2n} 0 {5*slot} 0 {5*slot+2n} {vdd} {8*slot} {vdd} {8*slot+2n} 0
+ {12*slot} 0 {12*slot+2n} {vdd})
Rk2 k2s k2 1k
Vk3 k3s 0 pwl(0 0 {8*slot} 0 {8*slot+2n} {vdd})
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
save i(vdd)
let slots = 16
let stop = slots * slot
tran 10n $&stop 0 50n

let reached = time[length(time) - 1]
if reached < stop - 1n
  echo "idd: the transient stopped at $&reached s"
  quit 1
end

* SLOT AVERAGES
* Each slot averages its second half. A failed meas keeps the previous
* slot's value, so it is removed first and a slot left at zero quits.
compose slot_codes values 7 0 1 2 3 4 5 6 8 9 10 11 12 13 14 15
let supply = 0 * vector(16)
let index = 0
while index < slots
  let t1 = (index + 0.5) * slot
  let t2 = (index + 1) * slot
  unlet average
  meas tran average avg i(vdd) from=$&t1 to=$&t2
  let code = slot_codes[index]
  let supply[code] = -1000 * average
  let index = index + 1
end
if vecmin(supply) <= 0
  echo "idd: a slot read no supply current, so its meas failed"
  quit 1
end

* PER CODE
let idd_ma = supply[7]
echo "idd_ma = $&idd_ma"
let idd_k0_ma = supply[0]
let idd_k1_ma = supply[1]
let idd_k2_ma = supply[2]
let idd_k3_ma = supply[3]
let idd_k4_ma = supply[4]
let idd_k5_ma = supply[5]
let idd_k6_ma = supply[6]
let idd_k7_ma = supply[7]
let idd_k8_ma = supply[8]
let idd_k9_ma = supply[9]
let idd_k10_ma = supply[10]
let idd_k11_ma = supply[11]
let idd_k12_ma = supply[12]
let idd_k13_ma = supply[13]
let idd_k14_ma = supply[14]
let idd_k15_ma = supply[15]
echo "idd_k0_ma = $&idd_k0_ma"
echo "idd_k1_ma = $&idd_k1_ma"
echo "idd_k2_ma = $&idd_k2_ma"
echo "idd_k3_ma = $&idd_k3_ma"
echo "idd_k4_ma = $&idd_k4_ma"
echo "idd_k5_ma = $&idd_k5_ma"
echo "idd_k6_ma = $&idd_k6_ma"
echo "idd_k7_ma = $&idd_k7_ma"
echo "idd_k8_ma = $&idd_k8_ma"
echo "idd_k9_ma = $&idd_k9_ma"
echo "idd_k10_ma = $&idd_k10_ma"
echo "idd_k11_ma = $&idd_k11_ma"
echo "idd_k12_ma = $&idd_k12_ma"
echo "idd_k13_ma = $&idd_k13_ma"
echo "idd_k14_ma = $&idd_k14_ma"
echo "idd_k15_ma = $&idd_k15_ma"

* Code 15 must draw the most, so the margin is positive when it does
let others = supply[0,14]
let highest_other = vecmax(others)
let idd_k15_margin_ua = 1000 * (supply[15] - highest_other)
echo "idd_k15_margin_ua = $&idd_k15_margin_ua"
.endc
.end
