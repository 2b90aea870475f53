alktrimbandpass distortion at f0, code 4 and 200 mV peak unless a row sets code and amplitude
.param vdd=3.3
.param ftone=1.94e6
.param vin_dc=0
.param code=4 amplitude=0.2
.include macro.inc

* SUPPLIES AND SOURCE
VDD vdd 0 {vdd}
Vref vref 0 {vdd}
IREF vref iref 10u
Efollow mid 0 vcm 0 1
Vsig sig mid dc {vin_dc} ac 1 sin({vin_dc} {amplitude} {ftone})
Rsource sig vin 1k
Cload vout 0 2p

* CODE LINES, TRIM 16
Vk0 k0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
Rk0 k0s k0 1k
Vk1 k1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Rk1 k1s k1 1k
Vk2 k2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Rk2 k2s k2 1k
Vk3 k3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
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
set filetype=binary
ac dec 400 200k 10meg
meas ac thd_tone_hz when vp(vout)=0 cross=1
alterparam ftone = $&thd_tone_hz
reset
let tstep = 1 / (thd_tone_hz * 200)
* At code 4 the last 8 of 16 cycles read within 0.001 dB of the last 16 of 40
* at every corner, and at code 15 the envelope still decays within 1.3 cycles.
* 200 steps a cycle read within 0.01 dB of 400 at slow_cold.
let tstop = 16 / thd_tone_hz
tran $&tstep $&tstop 0 $&tstep
write thd.raw v(vin) v(vout)
.endc
.end
