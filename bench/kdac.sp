kdac: DCCCII current gain K against the code
.param vdd=3.3
.param slot=300n
.csparam slot={slot}
.param half={slot/2}
.param zmid={vdd/2}
.param zhi={vdd/2+0.55}
.param zlo={vdd/2-0.55}

.include ../spice/alktrim_bias.spice
.include ../spice/alktrim_tl_input.spice
.include ../spice/alktrim_dac_parray.spice
.include ../spice/alktrim_dac_narray.spice
.include ../spice/alktrim_dac_steer.spice
.include ../spice/alktrim_mirror_dac.spice
.include ../spice/alktrim_dcccii.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 10u

* DEVICE UNDER TEST
Xbias vdd 0 iref nb nc alktrim_bias
Vk3 k3 0 0
Xdut vdd 0 y x z k0 k1 k2 k3 nb nc alktrim_dcccii

* Y AND X DRIVE
VY ydrive 0 {zmid}
RY ydrive y 1k
IX 0 x PULSE(10u -10u {half} 2n 2n {half-2n} {slot})

* Z held at mid-supply for codes 1 to 7, then at the swing ends for codes
* 7 and 1 (slots 7 to 10)
VZ z 0 PWL(0 {zmid} {7*slot} {zmid} {7*slot+2n} {zhi} {8*slot} {zhi} {8*slot+2n} {zlo}
+ {10*slot} {zlo} {10*slot+2n} {zhi})

* CODE LINES
* Slots 0 to 10 carry codes 1 2 3 4 5 6 7 7 7 1 1.
VK0 k0drive 0 PWL(0 {vdd} {slot} {vdd} {slot+2n} 0 {2*slot} 0 {2*slot+2n} {vdd} {3*slot} {vdd}
+ {3*slot+2n} 0 {4*slot} 0 {4*slot+2n} {vdd} {5*slot} {vdd} {5*slot+2n} 0 {6*slot} 0 {6*slot+2n} {vdd})
VK1 k1drive 0 PWL(0 0 {slot} 0 {slot+2n} {vdd} {3*slot} {vdd} {3*slot+2n} 0 {5*slot} 0
+ {5*slot+2n} {vdd} {9*slot} {vdd} {9*slot+2n} 0)
VK2 k2drive 0 PWL(0 0 {3*slot} 0 {3*slot+2n} {vdd} {9*slot} {vdd} {9*slot+2n} 0)
RK0 k0drive k0 1k
RK1 k1drive k1 1k
RK2 k2drive k2 1k

.control
set num_threads=1
save i(vz)
let stop = 11 * slot
tran 2n $&stop

* A meas avg past the end of a short run reads zero or a part slot without
* an error, so the run must reach its stop.
let reached = time[length(time) - 1]
if reached < stop - 1n
  echo "kdac: the transient stopped at $&reached s"
  quit 1
end

* Current into Z is -i(vz). Each slot averages the second half of its
* +10 uA part and of its -10 uA part.
* A failed meas keeps the previous slot's value, so both are removed first.
* A slot whose meas failed keeps K at zero, and the check below quits.
let kv = 0 * vector(11)
let index = 0
while index < 11
  let t1 = (index + 0.25) * slot
  let t2 = (index + 0.5) * slot
  let t3 = (index + 0.75) * slot
  let t4 = (index + 1) * slot
  unlet iplus iminus
  meas tran iplus avg i(vz) from=$&t1 to=$&t2
  meas tran iminus avg i(vz) from=$&t3 to=$&t4
  let kv[index] = (iminus - iplus) / 20u
  let index = index + 1
end

let kmin = vecmin(kv)
if kmin < 0.5
  echo "kdac: a slot gave K = $&kmin, so its meas failed"
  quit 1
end

compose codes values 1 2 3 4 5 6 7
let error = abs(kv[0,6] / codes - 1)
let k_error_pct = 100 * vecmax(error)
echo "k_error_pct = $&k_error_pct"

* Slots 7 to 10 hold codes 7, 7, 1 and 1 with Z at the swing ends
compose swing_codes values 7 7 1 1
let swing_error = abs(kv[7,10] / swing_codes - 1)
let k_swing_error_pct = 100 * vecmax(swing_error)
echo "k_swing_error_pct = $&k_swing_error_pct"
let k1 = kv[0]
let k2 = kv[1]
let k3 = kv[2]
let k4 = kv[3]
let k5 = kv[4]
let k6 = kv[5]
let k7 = kv[6]
let k7_zhi = kv[7]
let k7_zlo = kv[8]
let k1_zlo = kv[9]
let k1_zhi = kv[10]
echo "k1 = $&k1"
echo "k2 = $&k2"
echo "k3 = $&k3"
echo "k4 = $&k4"
echo "k5 = $&k5"
echo "k6 = $&k6"
echo "k7 = $&k7"
echo "k7_zhi = $&k7_zhi"
echo "k7_zlo = $&k7_zlo"
echo "k1_zlo = $&k1_zlo"
echo "k1_zhi = $&k1_zhi"
.endc
.end
