.subckt alktrim_rc_network XA V1 XB VCM V2 VSS TA0 TA1 TA2 TA3 TA4 TB0 TB1 TB2 TB3 TB4

* SIZES
.param res_w=2u            ; rppd and rhigh width, as before
.param seg_l=38.45u        ; four rppd segments a resistor, 20.015 kOhm at tt with their contacts (one 154.6u strip gave 20.013 kOhm)
.param comp_l=2.34u        ; rhigh in series, 1.74 kOhm at tt, so R + Rh + rX has no slope between res_typ and res_wcs, where one trim code is largest
.param unit_side=8.95u     ; 121.6 fF unit, the old 9.34u unit scaled by 0.918 in capacitance with the resistors
.param plate_side=38.49u   ; two plates and the spare unit give each bank's fixed 4.58 pF
.param balance_side=14.17u ; 0.30 pF extra on V1, so Q and gain centre between slow_cold and fast_hot
.param switch_w=2u         ; per unit, ng follows the unit count, so ron x C is the same for every bit

* R1, XA TO V1
XR1h XA r1a VSS rhigh w={res_w} l={comp_l} ; -4.00 Ohm/K at 27 C against +3.36 (rppd) and +0.78 (rX), +0.14 Ohm/K left
XR1s1 r1a r1b VSS rppd w={res_w} l={seg_l}
XR1s2 r1b r1c VSS rppd w={res_w} l={seg_l}
XR1s3 r1c r1d VSS rppd w={res_w} l={seg_l}
XR1s4 r1d V1 VSS rppd w={res_w} l={seg_l}

* R2, XB TO VCM
XR2h XB r2a VSS rhigh w={res_w} l={comp_l} ; -18.7 ppm/K of R' left at slow_cold (wcs), +37.6 ppm/K at fast_hot (bcs)
XR2s1 r2a r2b VSS rppd w={res_w} l={seg_l}
XR2s2 r2b r2c VSS rppd w={res_w} l={seg_l}
XR2s3 r2c r2d VSS rppd w={res_w} l={seg_l}
XR2s4 r2d VCM VSS rppd w={res_w} l={seg_l}

* C1 BANK, TOP PLATE V1
XCAfix1 V1 VSS cap_cmim w={plate_side} l={plate_side}
XCAfix2 V1 VSS cap_cmim w={plate_side} l={plate_side}
XCAspare V1 VSS cap_cmim w={unit_side} l={unit_side} ; the array's one free place, part of the fixed capacitance

* C1 BIT 0
XCA0_0 V1 BA0 cap_cmim w={unit_side} l={unit_side}
XMswA0 BA0 TA0 VSS VSS sg13_hv_nmos w={1*switch_w} l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; finger pitch of the PCell
XMkeepA0 V1 TA0 BA0 V1 sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; well at the top plate, so the plate meets no VDD junction

* C1 BIT 1
XCA1_0 V1 BA1 cap_cmim w={unit_side} l={unit_side}
XCA1_1 V1 BA1 cap_cmim w={unit_side} l={unit_side}
XMswA1 BA1 TA1 VSS VSS sg13_hv_nmos w={2*switch_w} l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XMkeepA1 V1 TA1 BA1 V1 sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* C1 BIT 2
XCA2_0 V1 BA2 cap_cmim w={unit_side} l={unit_side}
XCA2_1 V1 BA2 cap_cmim w={unit_side} l={unit_side}
XCA2_2 V1 BA2 cap_cmim w={unit_side} l={unit_side}
XCA2_3 V1 BA2 cap_cmim w={unit_side} l={unit_side}
XMswA2 BA2 TA2 VSS VSS sg13_hv_nmos w={4*switch_w} l=0.45u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
XMkeepA2 V1 TA2 BA2 V1 sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* C1 BIT 3
XCA3_0 V1 BA3 cap_cmim w={unit_side} l={unit_side}
XCA3_1 V1 BA3 cap_cmim w={unit_side} l={unit_side}
XCA3_2 V1 BA3 cap_cmim w={unit_side} l={unit_side}
XCA3_3 V1 BA3 cap_cmim w={unit_side} l={unit_side}
XCA3_4 V1 BA3 cap_cmim w={unit_side} l={unit_side}
XCA3_5 V1 BA3 cap_cmim w={unit_side} l={unit_side}
XCA3_6 V1 BA3 cap_cmim w={unit_side} l={unit_side}
XCA3_7 V1 BA3 cap_cmim w={unit_side} l={unit_side}
XMswA3 BA3 TA3 VSS VSS sg13_hv_nmos w={8*switch_w} l=0.45u ng=8 as=3.64p ad=3.04p ps=11.64u pd=3.04u
XMkeepA3 V1 TA3 BA3 V1 sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* C1 BIT 4
XCA4_0 V1 BA4 cap_cmim w={unit_side} l={unit_side}
XCA4_1 V1 BA4 cap_cmim w={unit_side} l={unit_side}
XCA4_2 V1 BA4 cap_cmim w={unit_side} l={unit_side}
XCA4_3 V1 BA4 cap_cmim w={unit_side} l={unit_side}
XCA4_4 V1 BA4 cap_cmim w={unit_side} l={unit_side}
XCA4_5 V1 BA4 cap_cmim w={unit_side} l={unit_side}
XCA4_6 V1 BA4 cap_cmim w={unit_side} l={unit_side}
XCA4_7 V1 BA4 cap_cmim w={unit_side} l={unit_side}
XCA4_8 V1 BA4 cap_cmim w={unit_side} l={unit_side}
XCA4_9 V1 BA4 cap_cmim w={unit_side} l={unit_side}
XCA4_10 V1 BA4 cap_cmim w={unit_side} l={unit_side}
XCA4_11 V1 BA4 cap_cmim w={unit_side} l={unit_side}
XCA4_12 V1 BA4 cap_cmim w={unit_side} l={unit_side}
XCA4_13 V1 BA4 cap_cmim w={unit_side} l={unit_side}
XCA4_14 V1 BA4 cap_cmim w={unit_side} l={unit_side}
XCA4_15 V1 BA4 cap_cmim w={unit_side} l={unit_side}
XMswA4 BA4 TA4 VSS VSS sg13_hv_nmos w={16*switch_w} l=0.45u ng=16 as=6.68p ad=6.08p ps=14.68u pd=6.08u
XMkeepA4 V1 TA4 BA4 V1 sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* C2 BANK, TOP PLATE V2
XCBfix1 V2 VSS cap_cmim w={plate_side} l={plate_side}
XCBfix2 V2 VSS cap_cmim w={plate_side} l={plate_side}
XCBspare V2 VSS cap_cmim w={unit_side} l={unit_side} ; the array's one free place, part of the fixed capacitance

* C2 BIT 0
XCB0_0 V2 BB0 cap_cmim w={unit_side} l={unit_side}
XMswB0 BB0 TB0 VSS VSS sg13_hv_nmos w={1*switch_w} l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMkeepB0 V2 TB0 BB0 V2 sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* C2 BIT 1
XCB1_0 V2 BB1 cap_cmim w={unit_side} l={unit_side}
XCB1_1 V2 BB1 cap_cmim w={unit_side} l={unit_side}
XMswB1 BB1 TB1 VSS VSS sg13_hv_nmos w={2*switch_w} l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XMkeepB1 V2 TB1 BB1 V2 sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* C2 BIT 2
XCB2_0 V2 BB2 cap_cmim w={unit_side} l={unit_side}
XCB2_1 V2 BB2 cap_cmim w={unit_side} l={unit_side}
XCB2_2 V2 BB2 cap_cmim w={unit_side} l={unit_side}
XCB2_3 V2 BB2 cap_cmim w={unit_side} l={unit_side}
XMswB2 BB2 TB2 VSS VSS sg13_hv_nmos w={4*switch_w} l=0.45u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
XMkeepB2 V2 TB2 BB2 V2 sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* C2 BIT 3
XCB3_0 V2 BB3 cap_cmim w={unit_side} l={unit_side}
XCB3_1 V2 BB3 cap_cmim w={unit_side} l={unit_side}
XCB3_2 V2 BB3 cap_cmim w={unit_side} l={unit_side}
XCB3_3 V2 BB3 cap_cmim w={unit_side} l={unit_side}
XCB3_4 V2 BB3 cap_cmim w={unit_side} l={unit_side}
XCB3_5 V2 BB3 cap_cmim w={unit_side} l={unit_side}
XCB3_6 V2 BB3 cap_cmim w={unit_side} l={unit_side}
XCB3_7 V2 BB3 cap_cmim w={unit_side} l={unit_side}
XMswB3 BB3 TB3 VSS VSS sg13_hv_nmos w={8*switch_w} l=0.45u ng=8 as=3.64p ad=3.04p ps=11.64u pd=3.04u
XMkeepB3 V2 TB3 BB3 V2 sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* C2 BIT 4
XCB4_0 V2 BB4 cap_cmim w={unit_side} l={unit_side}
XCB4_1 V2 BB4 cap_cmim w={unit_side} l={unit_side}
XCB4_2 V2 BB4 cap_cmim w={unit_side} l={unit_side}
XCB4_3 V2 BB4 cap_cmim w={unit_side} l={unit_side}
XCB4_4 V2 BB4 cap_cmim w={unit_side} l={unit_side}
XCB4_5 V2 BB4 cap_cmim w={unit_side} l={unit_side}
XCB4_6 V2 BB4 cap_cmim w={unit_side} l={unit_side}
XCB4_7 V2 BB4 cap_cmim w={unit_side} l={unit_side}
XCB4_8 V2 BB4 cap_cmim w={unit_side} l={unit_side}
XCB4_9 V2 BB4 cap_cmim w={unit_side} l={unit_side}
XCB4_10 V2 BB4 cap_cmim w={unit_side} l={unit_side}
XCB4_11 V2 BB4 cap_cmim w={unit_side} l={unit_side}
XCB4_12 V2 BB4 cap_cmim w={unit_side} l={unit_side}
XCB4_13 V2 BB4 cap_cmim w={unit_side} l={unit_side}
XCB4_14 V2 BB4 cap_cmim w={unit_side} l={unit_side}
XCB4_15 V2 BB4 cap_cmim w={unit_side} l={unit_side}
XMswB4 BB4 TB4 VSS VSS sg13_hv_nmos w={16*switch_w} l=0.45u ng=16 as=6.68p ad=6.08p ps=14.68u pd=6.08u
XMkeepB4 V2 TB4 BB4 V2 sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* V1 BALANCE
XCv1 V1 VSS cap_cmim w={balance_side} l={balance_side}
.ends alktrim_rc_network
