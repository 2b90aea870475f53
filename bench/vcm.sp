VCM buffer: loop gain, offset, output impedance and supply rejection
.param vdd=3.3

.include ../spice/alktrim_bias.spice
.include ../spice/alktrim_vcm.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd} ac 0
IREF vdd iref 10u
Xbias vdd 0 iref nb nc alktrim_bias

* BUFFER WITH ITS LOAD
Xvcm vdd 0 vcm nb nc alktrim_vcm
Cpin vcm 0 5p
XR2 vcm xreturn 0 rppd w=1u l=76.9u
Vreturn xreturn 0 {vdd/2}

* TEST CURRENTS
* The feedback runs inside the block, so the loop gain A is found from the
* closed-loop gain H from the reference node to VCM, A = H / (1 - H).
Iref_test 0 xvcm.ref dc 0 ac 0
Iout_test 0 vcm dc 0 ac 0

.control
set num_threads=1
save vcm xvcm.ref vdd

op
let offset_mv = 1000 * (v(vcm) - v(vdd) / 2)
echo "vcm_offset_mv = $&offset_mv"

alter iref_test acmag=1
ac dec 40 1k 1g
let loop = (v(vcm) / v(xvcm.ref)) / (1 - v(vcm) / v(xvcm.ref))
let loop_db = db(loop)
let loop_phase = 180 / PI * cph(loop)
let ugf = -1
let phase_ugf = 0
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_phase when loop_db=0 fall=1
if ugf > 0
  let phase_margin = 180 + phase_ugf
  let ugf_mhz = ugf / 1e6
  echo "phase_margin_deg = $&phase_margin"
  echo "loop_ugf_mhz = $&ugf_mhz"
end

alter iref_test acmag=0
alter iout_test acmag=1
ac lin 1 1.94meg 1.94meg
let zout = mag(v(vcm))
echo "zout_ohm = $&zout"

alter iout_test acmag=0
alter vdd acmag=0.1
ac lin 1 1.94meg 1.94meg
let ripple_db = -db(v(vcm) / 0.1)
echo "vcm_ripple_db = $&ripple_db"
.endc
.end
