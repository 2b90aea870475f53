.subckt alktrimbandpass VDD VSS IREF VIN VCM VOUT K0 K1 K2 K3 T0 T1 T2 T3 T4

* CONVEYORS
xa VDD VSS VIN xa v2 nb nc alktrim_ccii                        ; plain CCII, Z_A drives V2
xb VDD VSS v2 xb v1 K0 K1 K2 K3 nb nc alktrim_dcccii           ; Z_B = K times X_B current into V1
xout VDD VSS v2 VOUT xpo VSS nb nc alktrim_tl_input            ; V2 buffer, M3's drain on a cascode, M4's on VSS

* OUTPUT STAGE CASCODE
* M3 of the buffer drives VOUT directly, so its drain must not follow VDD. The
* cascode gate sits on VDD through a 40 kHz low-pass, so XPO rides VDD at DC and
* stays quiet at the ripple tone.
xmco VDD gco xpo xpo sg13_hv_nmos w=100u l=0.5u ng=10 as=28.8p ad=24p ps=125.8u pd=104.8u ; 90 uA, XPO one VGS below VDD
xwco xpo xpo VSS isolbox w=13u l=13.3u                 ; body at the source, cascode plus well margin
xrco VDD gco VSS rppd w=0.5u l=1923u                   ; 1 MOhm, no DC current
xcco gco VSS cap_cmim w=51.6u l=51.6u                  ; 4 pF

* PASSIVE NETWORK
* R1, R2, both trim banks and the V1 balance capacitor are one drawn cell. Both
* banks take the same TRIM bus.
xnet xa v1 xb VCM v2 VSS T0 T1 T2 T3 T4 T0 T1 T2 T3 T4 alktrim_rc_network

* KEEPER WELLS
* Each bank's five keepers share one n-well on its top plate. Magic extracts no
* well junction, so the kit's ddnwpsub stands for each drawn well here, through
* isolbox with its inner diode shorted.
xwella v1 v1 VSS isolbox w=3.8u l=39.44u
xwellb v2 v2 VSS isolbox w=3.8u l=39.44u

* LOOP DELAY COMPENSATION
* The mirror poles of both conveyors and the CCII's gate lag delay the loop by
* about 19 ns at tt. K tau / (R2 C2) would reach 1 near code 9, where the loop
* loses its damping. Two leads take the delay out. xcl2 on X_B adds K R2 C to
* the damping term and is a MOS capacitor, because the delay does not scale
* with the MIM corner. xcx across R1 gives the X_A current the same kind of
* lead and also puts it into the numerator, which holds the phase at the peak
* within 2 deg at code 4. xcl1 puts a further lead into the numerator only.
xcl1 xa v2 cap_cmim w=10.82u l=10.82u                  ; 0.18 pF, X_A to V2, counted twice on V2 through Z_A
xcx xa v1 cap_cmim w=16.1u l=16.1u                     ; 0.39 pF, across R1, 8.6 ns with R1
xcl2 VSS xb VSS VSS sg13_hv_nmos w=73.1u l=2u ng=5 as=21.05p ad=21.05p ps=91.5u pd=91.5u ; 0.655 pF, inverted by VCM at every corner, 14.4 ns with R2

* BIAS AND COMMON MODE
xbias VDD VSS IREF nb nc alktrim_bias
xvcm VDD VSS VCM nb nc alktrim_vcm

* WIRE LOADS
xwv1 v1 VSS cparasitic c=40f                           ; V1 from Z_B to the passive network
xwv2 v2 VSS cparasitic c=50f                           ; V2 spans Z_A, Y_B, Y of the buffer and the network
xwxa xa VSS cparasitic c=15f
xwxb xb VSS cparasitic c=15f
xwout VOUT VSS cparasitic c=20f
xwnb nb VSS cparasitic c=60f                           ; NB and NC run to every block
xwnc nc VSS cparasitic c=60f
.ends alktrimbandpass
