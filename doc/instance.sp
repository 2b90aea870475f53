alktrimbandpass instance at code 4 and trim code 14, the schematic view's trim at tt
* Needs the kit's .spiceinit (OSDI devices and the model search path), which is
* $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit, in the working directory or in the
* folder named by SPICE_USERINIT_DIR, with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../alktrimbandpass.inc
.option reltol=1e-4 method=gear noopiter
.temp 27

* SUPPLY, REFERENCE AND SOURCE
VDD vdd 0 3.3
IREF vdd iref 10u
Vsig sig vcm dc 0 ac 1
Rsource sig vin 1k
Cload vout 0 2p

* CODE 4 (K3 K2 K1 K0 = 0100), TRIM 14 (T4 ... T0 = 01110)
Vk3 k3 0 0
Vk2 k2 0 3.3
Vk1 k1 0 0
Vk0 k0 0 0
Vt4 t4 0 0
Vt3 t3 0 3.3
Vt2 t2 0 3.3
Vt1 t1 0 3.3
Vt0 t0 0 0

*       VDD VSS IREF VIN VCM VOUT K0 K1 K2 K3 T0 T1 T2 T3 T4
xfilter vdd 0   iref vin vcm vout k0 k1 k2 k3 t0 t1 t2 t3 t4 alktrimbandpass

.control
set num_threads=1
op
let vout_offset_mv = 1000 * (v(vout) - v(vcm))
print vout_offset_mv
ac dec 100 500k 5meg
let gain = mag(v(vout) / v(sig, vcm))
meas ac gain_peak max gain
.endc
.end
