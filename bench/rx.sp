rx: X resistance of the plain CCII and the DCCCII below 10 kHz
.param vdd=3.3
.param vmid={vdd/2}

.include ../spice/alktrim_bias.spice
.include ../spice/alktrim_tl_input.spice
.include ../spice/alktrim_dac_parray.spice
.include ../spice/alktrim_dac_narray.spice
.include ../spice/alktrim_dac_steer.spice
.include ../spice/alktrim_mirror_dac.spice
.include ../spice/alktrim_dcccii.spice
.include ../spice/alktrim_ccii.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 10u
Xbias vdd 0 iref nb nc alktrim_bias

* PLAIN CCII
VYA ya_drive 0 {vmid}
RYA ya_drive ya 1k
VZA za 0 {vmid}
IXA 0 xa dc 0 ac 1
Xa vdd 0 ya xa za nb nc alktrim_ccii

* DCCCII AT CODE 4
VYB yb_drive 0 {vmid}
RYB yb_drive yb 1k
VZB zb 0 {vmid}
IXB 0 xb dc 0 ac 1
VK0 k0_drive 0 0
VK1 k1_drive 0 0
VK2 k2_drive 0 {vdd}
RK0 k0_drive k0 1k
RK1 k1_drive k1 1k
RK2 k2_drive k2 1k
Vk3 k3 0 0
Xb vdd 0 yb xb zb k0 k1 k2 k3 nb nc alktrim_dcccii

.control
set num_threads=1
save xa xb
ac lin 1 1k 1k
let rx_a_ohm = mag(v(xa))
let rx_b_ohm = mag(v(xb))
let rx_ohm = rx_a_ohm
if rx_b_ohm > rx_a_ohm
  let rx_ohm = rx_b_ohm
end
echo "rx_a_ohm = $&rx_a_ohm"
echo "rx_b_ohm = $&rx_b_ohm"
echo "rx_ohm = $&rx_ohm"
.endc
.end
