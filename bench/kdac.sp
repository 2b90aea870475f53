kdac: DCCCII current gain K against the code
.param vdd=3.3
* Z current settles with a tail of about 0.3 % and 0.45 us after every X or
* code edge, so each half slot is 2 us. At tt every K read within 0.02 % of
* operating points at +-10 uA (0.005 % with 6 us slots, 0.2 % low with 300 ns
* slots). Operating points alone take about 5 s each here, so a transient of
* 19 slots is the faster way to 38 readings.
.param slot=4u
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
Xdut vdd 0 y x z k0 k1 k2 k3 nb nc alktrim_dcccii

* Y AND X DRIVE
VY ydrive 0 {zmid}
RY ydrive y 1k
IX 0 x PULSE(10u -10u {half} 2n 2n {half-2n} {slot})

* Z SWING ENDS
* Z sits at mid-supply for codes 1 to 15 (slots 0 to 14), then at the swing
* ends for codes 15 and 1 (slots 15 to 18). VCM + 0.55 V and VCM - 0.55 V
* cover V1 at code 15 with the code 15 input range at f0, 0.55 V / sqrt(1 + Q^2)
* = 134 mV peak in, which is 134 mV x sqrt(16) = 0.54 V peak at V1.
VZ z 0 PWL(0 {zmid} {15*slot} {zmid} {15*slot+2n} {zhi} {16*slot} {zhi} {16*slot+2n} {zlo}
+ {18*slot} {zlo} {18*slot+2n} {zhi})

* CODE LINES
* Slots 0 to 18 carry codes 1 to 15, then 15 15 1 1.
VK0 k0drive 0 PWL(0 {vdd} {1*slot} {vdd} {1*slot+2n} 0 {2*slot} 0 {2*slot+2n} {vdd}
+ {3*slot} {vdd} {3*slot+2n} 0 {4*slot} 0 {4*slot+2n} {vdd} {5*slot} {vdd} {5*slot+2n} 0
+ {6*slot} 0 {6*slot+2n} {vdd} {7*slot} {vdd} {7*slot+2n} 0 {8*slot} 0 {8*slot+2n} {vdd}
+ {9*slot} {vdd} {9*slot+2n} 0 {10*slot} 0 {10*slot+2n} {vdd} {11*slot} {vdd} {11*slot+2n} 0
+ {12*slot} 0 {12*slot+2n} {vdd} {13*slot} {vdd} {13*slot+2n} 0 {14*slot} 0 {14*slot+2n} {vdd})
VK1 k1drive 0 PWL(0 0 {1*slot} 0 {1*slot+2n} {vdd} {3*slot} {vdd} {3*slot+2n} 0
+ {5*slot} 0 {5*slot+2n} {vdd} {7*slot} {vdd} {7*slot+2n} 0 {9*slot} 0 {9*slot+2n} {vdd}
+ {11*slot} {vdd} {11*slot+2n} 0 {13*slot} 0 {13*slot+2n} {vdd} {17*slot} {vdd} {17*slot+2n} 0)
VK2 k2drive 0 PWL(0 0 {3*slot} 0 {3*slot+2n} {vdd} {7*slot} {vdd} {7*slot+2n} 0
+ {11*slot} 0 {11*slot+2n} {vdd} {17*slot} {vdd} {17*slot+2n} 0)
VK3 k3drive 0 PWL(0 0 {7*slot} 0 {7*slot+2n} {vdd} {17*slot} {vdd} {17*slot+2n} 0)
RK0 k0drive k0 1k
RK1 k1drive k1 1k
RK2 k2drive k2 1k
RK3 k3drive k3 1k

.control
set num_threads=1
save i(vz)
let slots = 19
let stop = slots * slot
tran 50n $&stop

* A meas avg past the end of a short run reads zero or a part slot without
* an error, so the run must reach its stop.
let reached = time[length(time) - 1]
if reached < stop - 1n
  echo "kdac: the transient stopped at $&reached s"
  quit 1
end

* SLOT AVERAGES
* Current into Z is -i(vz). Each slot averages the second half of its
* +10 uA part and of its -10 uA part.
* A failed meas keeps the previous slot's value, so both are removed first.
* A slot whose meas failed keeps K at zero, and the check below quits.
let kv = 0 * vector(slots)
let index = 0
while index < slots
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

* ERRORS
let codes = vector(15) + 1
let error = abs(kv[0,14] / codes - 1)
let k_error_pct = 100 * vecmax(error)
echo "k_error_pct = $&k_error_pct"

compose swing_codes values 15 15 1 1
let swing_error = abs(kv[15,18] / swing_codes - 1)
let k_swing_error_pct = 100 * vecmax(swing_error)
echo "k_swing_error_pct = $&k_swing_error_pct"

* K PER CODE
let index = 0
while index < 15
  let code = index + 1
  let k = kv[index]
  echo "k$&code = $&k"
  let index = index + 1
end
let k15_zhi = kv[15]
let k15_zlo = kv[16]
let k1_zlo = kv[17]
let k1_zhi = kv[18]
echo "k15_zhi = $&k15_zhi"
echo "k15_zlo = $&k15_zlo"
echo "k1_zlo = $&k1_zlo"
echo "k1_zhi = $&k1_zhi"
.endc
.end
