alktrimbandpass distortion at code 4 and f0, 200 mV peak
.param vdd=3.3
.param ftone=1.94e6
.param vin_dc=0
.include macro.inc

* SUPPLIES AND SOURCE
VDD vdd 0 {vdd}
Vref vref 0 {vdd}
IREF vref iref 10u
Efollow mid 0 vcm 0 1
Vsig sig mid dc {vin_dc} ac 1 sin({vin_dc} 0.2 {ftone})
Rsource sig vin 1k
Cload vout 0 2p

* CODE 4, TRIM 16
Vk0 k0 0 0
Vk1 k1 0 0
Vk2 k2s 0 {vdd}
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
set filetype=binary
ac dec 400 200k 10meg
meas ac thd_tone_hz when vp(vout)=0 cross=1
alterparam ftone = $&thd_tone_hz
reset
let tstep = 1 / (thd_tone_hz * 400)
* The last 8 of 16 cycles read within 0.001 dB of the last 16 of 40 at every corner
let tstop = 16 / thd_tone_hz
tran $&tstep $&tstop 0 $&tstep
write thd.raw v(vin) v(vout)
.endc
.end
