alktrimbandpass output noise estimate at code 4, trim 16, beside ideal conveyors
.param vdd=3.3
.include macro.inc

* Every figure of this bench is a small-signal .noise estimate at the operating
* point. It carries no large-signal or clocked noise.

* SUPPLIES AND SOURCE
VDD vdd 0 {vdd}
Vref vref 0 {vdd}
IREF vref iref 10u
Efollow mid 0 vcm 0 1
Vsig sig mid dc 0 ac 1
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

* IDEAL-CONVEYOR REFERENCE
* The macro's own passive network at trim 16, with
* each conveyor reduced to V(X) = V(Y) and a current K I(X) out of Z. It is a
* bench fixture for the passive noise floor, not part of the macro, and its
* output is V2 itself.
.subckt ideal_ccii Y X Z gain=1
Efollow drive 0 Y 0 1
Vsense drive X 0
Fcopy 0 Z Vsense {gain}
.ends ideal_ccii

Vcmi vcmi 0 {vdd/2}
Vsigi sigi vcmi dc 0 ac 1
Rsourcei sigi vini 1k
xai vini xai v2i ideal_ccii gain=1
xbi v2i xbi v1i ideal_ccii gain=4
xneti xai v1i xbi vcmi v2i 0 0 0 0 0 vdd 0 0 0 0 vdd alktrim_rc_network

.control
set num_threads=1
set filetype=binary

* RESPONSE FOR F0 AND GAIN
* keepopinfo leaves each analysis' operating point in a plot of its own, which also moves
* the numbers of the noise plots, so every plot is taken by its order
ac dec 400 200k 10meg
write response.raw v(vout) v(sig) v(mid) v(v2i) v(sigi) v(vcmi)
setplot previous
write op.raw v(xdut.v1) v(xdut.v2) v(vout) v(vcm) v(v1i) v(v2i) v(vcmi)

* OUTPUT NOISE
* The sweep runs past 20 MHz so that the post can integrate 0.1 MHz to 20 MHz.
* The default sparse solver is kept, because KLU breaks .noise.
noise v(vout) Vsig dec 100 100k 21meg
write noise_total.raw onoise_total inoise_total
setplot previous
write noise.raw onoise_spectrum inoise_spectrum

noise v(v2i) Vsigi dec 100 100k 21meg
write ideal_noise_total.raw onoise_total inoise_total
setplot previous
write ideal_noise.raw onoise_spectrum inoise_spectrum
.endc
.end
