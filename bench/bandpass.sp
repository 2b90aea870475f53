alktrimbandpass response at codes 1 to 15, trim 16
.param vdd=3.3
.param kb0=1 kb1=0 kb2=0 kb3=0
* every_code=0 runs codes 1, 7, 8 and 15 only, for the mismatch samples
.param every_code=1
.csparam every_code={every_code}
.include macro.inc

* SUPPLIES AND SOURCE
VDD vdd 0 {vdd}
Vref vref 0 {vdd}
IREF vref iref 10u
Efollow mid 0 vcm 0 1
Vsig sig mid dc 0 ac 1
Rsource sig vin 1k
Cload vout 0 2p

* CODE AND TRIM LINES
Vk0 k0s 0 {kb0*vdd}
Rk0 k0s k0 1k
Vk1 k1s 0 {kb1*vdd}
Rk1 k1s k1 1k
Vk2 k2s 0 {kb2*vdd}
Rk2 k2s k2 1k
Vk3 k3s 0 {kb3*vdd}
Rk3 k3s k3 1k
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4t t4s 0 {vdd}
Rt4 t4s t4 1k

xdut vdd 0 iref vin vcm vout k0 k1 k2 k3 t0 t1 t2 t3 t4 alktrimbandpass

.control
set num_threads=1
set filetype=binary
echo "every_code = $&every_code"
if every_code
  set codes = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
else
  set codes = ( 1 7 8 15 )
end
foreach code $codes
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  let b3 = floor($code / 8)
  alterparam kb0 = $&b0
  alterparam kb1 = $&b1
  alterparam kb2 = $&b2
  alterparam kb3 = $&b3
  reset
  ac dec 200 200k 10meg
  write response{$code}.raw v(vout) v(sig) v(mid)
  * keepopinfo leaves the AC's own operating point in the plot before it
  setplot previous
  write op{$code}.raw v(xdut.v1) v(xdut.v2) v(vout) v(vcm)
end
.endc
.end
