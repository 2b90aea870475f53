span: trim span of both capacitor banks in the passive network
.param vdd=3.3

.include ../spice/alktrim_rc_network.spice

* Three copies of the network at trim 0, 16 and 31. XA rides on the same AC
* source as V1, so R1 carries no signal current and the V1 source reads the
* C1 bank, the balance capacitor and their wiring alone. XB and VCM sit at
* VDD/2 and V2 has its own source.
VDD vdd 0 {vdd}

.subckt span_fixture vdd t0 t1 t2 t3 t4
Vv1 v1 0 dc {vdd/2} ac 1
Exa xa 0 v1 0 1
Vv2 v2 0 dc {vdd/2} ac 1
Vmid mid 0 {vdd/2}
Xnet xa v1 mid mid v2 0 t0 t1 t2 t3 t4 t0 t1 t2 t3 t4 alktrim_rc_network
* keeper wells as the top cell places them, since Magic extracts no well junction
Xwella v1 v1 0 isolbox w=3.8u l=39.44u
Xwellb v2 v2 0 isolbox w=3.8u l=39.44u
.ends span_fixture

Xtrim0 vdd 0 0 0 0 0 span_fixture
Xtrim16 vdd 0 0 0 0 vdd span_fixture
Xtrim31 vdd vdd vdd vdd vdd vdd span_fixture

.control
set num_threads=1
ac lin 1 1.94meg 1.94meg

* C from the imaginary part of each source's current; the current flows out of
* the plus node, so the sign is turned
let w = 2 * pi * real(frequency)
let c1_0 = -imag(i(v.xtrim0.vv1)) / w
let c1_16 = -imag(i(v.xtrim16.vv1)) / w
let c1_31 = -imag(i(v.xtrim31.vv1)) / w
let c2_0 = -imag(i(v.xtrim0.vv2)) / w
let c2_16 = -imag(i(v.xtrim16.vv2)) / w
let c2_31 = -imag(i(v.xtrim31.vv2)) / w

let c1_low_pct = 100 * (1 - c1_0 / c1_16)
let c1_high_pct = 100 * (c1_31 / c1_16 - 1)
let c2_low_pct = 100 * (1 - c2_0 / c2_16)
let c2_high_pct = 100 * (c2_31 / c2_16 - 1)
compose spans values c1_low_pct c1_high_pct c2_low_pct c2_high_pct
let span_pct = vecmin(spans)
let c1_16_pf = 1e12 * c1_16
let c2_16_pf = 1e12 * c2_16

echo "c1_16_pf = $&c1_16_pf"
echo "c2_16_pf = $&c2_16_pf"
echo "c1_low_pct = $&c1_low_pct"
echo "c1_high_pct = $&c1_high_pct"
echo "c2_low_pct = $&c2_low_pct"
echo "c2_high_pct = $&c2_high_pct"
echo "span_pct = $&span_pct"
.endc
.end
