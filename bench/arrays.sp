arrays: group to reference current ratio of both mirror DAC arrays
.param vdd=3.3
.param iref=84u

* Reference current and drain voltages from the rails, read from the whole
* filter at tt, code 15: 84 uA, and the wide-swing cascodes hold the reference
* drains at 0.371 V (P) and 0.415 V (N) and the selected group drains at
* 0.370 V (P) and 0.415 V (N). The reference cascodes are sized so that their
* source sits where the Z-side ones leave theirs.
.param vsd_ref=0.371
.param vsd_bit=0.370
.param vds_ref=0.415
.param vds_bit=0.415

.include ../spice/alktrim_dac_parray.spice
.include ../spice/alktrim_dac_narray.spice

* SUPPLY
VDD vdd 0 {vdd}

* P ARRAY
* Every drain sits on a source at its operating voltage. The gate follows
* the reference current through 1 MOhm, so that current stays within about
* 0.3 uA of iref at every corner.
Xparray vdd pg pref pd0 pd1 pd2 pd3 alktrim_dac_parray
Vpref pref 0 {vdd-vsd_ref}
Vpbase pbase 0 {vdd-0.85-1e6*iref}
Hpgate pg pbase Vpref 1e6
Vpd0 pd0 0 {vdd-vsd_bit}
Vpd1 pd1 0 {vdd-vsd_bit}
Vpd2 pd2 0 {vdd-vsd_bit}
Vpd3 pd3 0 {vdd-vsd_bit}

* N ARRAY
Xnarray 0 ng nref nd0 nd1 nd2 nd3 alktrim_dac_narray
Vnref nref 0 {vds_ref}
Vnbase nbase 0 {0.85+1e6*iref}
Hngate ng nbase Vnref 1e6
Vnd0 nd0 0 {vds_bit}
Vnd1 nd1 0 {vds_bit}
Vnd2 nd2 0 {vds_bit}
Vnd3 nd3 0 {vds_bit}

.control
set num_threads=1
op

* P drains push current into their sources, N drains pull it out
let pref_ua = 1e6 * i(vpref)
let nref_ua = -1e6 * i(vnref)
let p_ratio0 = i(vpd0) / (1 * i(vpref))
let p_ratio1 = i(vpd1) / (2 * i(vpref))
let p_ratio2 = i(vpd2) / (4 * i(vpref))
let p_ratio3 = i(vpd3) / (8 * i(vpref))
let n_ratio0 = i(vnd0) / (1 * i(vnref))
let n_ratio1 = i(vnd1) / (2 * i(vnref))
let n_ratio2 = i(vnd2) / (4 * i(vnref))
let n_ratio3 = i(vnd3) / (8 * i(vnref))
let p_vsg = v(vdd) - v(pg)
let n_vgs = v(ng)

compose errors values abs(p_ratio0 - 1) abs(p_ratio1 - 1) abs(p_ratio2 - 1) abs(p_ratio3 - 1) abs(n_ratio0 - 1) abs(n_ratio1 - 1) abs(n_ratio2 - 1) abs(n_ratio3 - 1)
let ratio_error_pct = 100 * vecmax(errors)

echo "pref_ua = $&pref_ua"
echo "nref_ua = $&nref_ua"
echo "p_vsg = $&p_vsg"
echo "n_vgs = $&n_vgs"
echo "p_ratio0 = $&p_ratio0"
echo "p_ratio1 = $&p_ratio1"
echo "p_ratio2 = $&p_ratio2"
echo "p_ratio3 = $&p_ratio3"
echo "n_ratio0 = $&n_ratio0"
echo "n_ratio1 = $&n_ratio1"
echo "n_ratio2 = $&n_ratio2"
echo "n_ratio3 = $&n_ratio3"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
