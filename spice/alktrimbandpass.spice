.subckt alktrimbandpass VDD VSS IREF VIN VCM VOUT K0 K1 K2 T0 T1 T2 T3 T4

* CONVEYORS
xa VDD VSS VIN xa v2 nb nc ccii                        ; plain CCII, Z_A drives V2
xb VDD VSS v2 xb v1 K0 K1 K2 nb nc dcccii              ; Z_B = K times X_B current into V1
xout VDD VSS v2 VOUT VDD VSS nb nc tl_input            ; V2 buffer, drains on the rails

* RESISTORS
xr1 xa v1 VSS rppd w=2u l=154.6u                       ; 20 kOhm at tt, 77 squares
xr2 xb VCM VSS rppd w=2u l=154.6u                      ; R2 returns X_B to VCM

* CAPACITOR BANKS
xc1 v1 VSS VDD T0 T1 T2 T3 T4 trim_bank
xc2 v2 VSS VDD T0 T1 T2 T3 T4 trim_bank
xcv1 v1 VSS cap_cmim w=20.8u l=20.8u                   ; 0.65 pF, matches V2's Y inputs, Z_A and wiring

* LOOP DELAY COMPENSATION
* The mirror poles lag the loop by about 4.5 deg at f0, which raises Q by up to 40 % at code 7 and
* puts the zero-phase point 1.8 % below the peak. Lead across R1 and R2 takes most of it out.
xcl1 xa v1 cap_cmim w=14.1u l=14.1u                    ; 0.3 pF across R1
xcl2 xb VCM cap_cmim w=8.2u l=8.2u                     ; 0.1 pF across R2

* BIAS AND COMMON MODE
xbias VDD VSS IREF nb nc bias
xvcm VDD VSS VCM nb nc vcm

* WIRE LOADS
xwv1 v1 VSS cparasitic c=40f                           ; V1 spans Z_B, R1 and bank C1
xwv2 v2 VSS cparasitic c=50f                           ; V2 spans Z_A, Y_B, Y of the buffer and C2
xwxa xa VSS cparasitic c=15f
xwxb xb VSS cparasitic c=15f
xwout VOUT VSS cparasitic c=20f
xwnb nb VSS cparasitic c=60f                           ; NB and NC run to every block
xwnc nc VSS cparasitic c=60f
.ends alktrimbandpass
