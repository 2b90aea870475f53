.subckt alktrim_tl_input VDD VSS Y X XP XN NB NC

* TRANSLINEAR LOOP
XM1 A A Y Y sg13_hv_nmos w=75u l=1u ng=5 as=21.6p ad=21.6p ps=92.9u pd=92.9u ; 25 uA, gm/ID 17, L 1u as M3
XM2 B B Y Y sg13_hv_pmos w=150u l=1u ng=5 as=43.2p ad=43.2p ps=182.9u pd=182.9u ; 25 uA, gm/ID 14, L 1u as M4
XM3 XP A X X sg13_hv_nmos w=249u l=1u ng=18 as=66.4p ad=59.76p ps=286.3u pd=257.6u ; 83 uA, gm/ID 17, 3.32 x M1 to hold code 15 within 2 mA, L 1u against DIBL from XP
XM4 XN B X X sg13_hv_pmos w=498u l=1u ng=18 as=132.8p ad=119.5p ps=562.9u pd=506.6u ; 83 uA, gm/ID 14, 3.32 x M2, widest device for rX

* ISOLATED WELLS
* Each n-well is tied to its own source, not to VDD, to keep supply ripple off Y and X.
XW1 Y Y VSS isolbox w=20u l=14u ; M1 plus well margin
XW3 X X VSS isolbox w=18.83u l=36u ; M3 plus well margin

* PMOS WELL JUNCTIONS
* sg13_hv_pmos models no n-well diode, so the wells of M2 and M4 get the kit's
* ddnwpsub, sized by the well with 1.5u a side for the 0.62u enclosure and the
* tap. It is placed through isolbox with the inner p-well on the n-well, which
* shorts the inner diode and leaves ddnwpsub at w x l, because the sign-off
* netlist reader accepts isolbox and not ddnwpsub on its own.
XDW2 Y Y VSS isolbox w=33u l=10.9u ; M2 active 30u x 7.9u
XDW4 X X VSS isolbox w=30.67u l=30.1u ; M4 active 27.67u x 27.1u

* PMOS GATE BIAS
XMB1 BN1 NB VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u ; sink unit, 5 uA, gm/ID 11
XMB2 PG NC BN1 VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; cascode unit, gm/ID 19
XMB3 BP1 PG VDD VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; 5 uA, gm/ID 12, VSD 0.26 V
XMB4 PG PC BP1 VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; reference cascode, gm/ID 12
XMB5 BN2 NB VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u ; sink unit, 5 uA, gm/ID 11
XMB6 PC NC BN2 VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; cascode unit, gm/ID 19
XMB7 PC PC VDD VDD sg13_hv_pmos w=5u l=3u as=2.4p ad=2.4p ps=10.96u pd=10.96u ; gm/ID 4, puts 0.23 to 0.29 V on the PMOS units

* GATE LAG COMPENSATION
* PG and PC lose ripple current into the feed drains (to VSS and NC) and the
* XMS2 overlap (to A), so their gates lag VDD. Each cap returns that current
* from VDD into the source of its feed cascode, which takes it off the feed.
XCpg VDD BN1 cap_cmim w=4u l=4u ; 24 fF
XCpc VDD BN2 cap_cmim w=4.6u l=4.6u ; 32 fF

* I0 SOURCE AND SINK
XMS1_0 S1 PG VDD VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; 5 units of 5 uA, gm/ID 12
XMS1_1 S1 PG VDD VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMS1_2 S1 PG VDD VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMS1_3 S1 PG VDD VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMS1_4 S1 PG VDD VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMS2_0 A PC S1 VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; cascode, gm/ID 12
XMS2_1 A PC S1 VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMS2_2 A PC S1 VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMS2_3 A PC S1 VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMS2_4 A PC S1 VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMK1_0 K1 RD VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u ; 5 sink units, gm/ID 11
XMK1_1 K1 RD VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMK1_2 K1 RD VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMK1_3 K1 RD VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMK1_4 K1 RD VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMK2_0 B NC K1 VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; cascode units, gm/ID 18
XMK2_1 B NC K1 VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMK2_2 B NC K1 VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMK2_3 B NC K1 VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMK2_4 B NC K1 VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u

* SINK REPLICA
* The I0 sink mirrors a five-unit copy of the I0 source instead of NB. Supply
* ripple in I0 (gate lag at PG, cascode capacitance to VDD) then moves A and
* B together and stays out of Y. Five units on each side of both mirrors keep
* the source-to-sink mismatch, which lands on V2 as DC current, small.
XMR1_0 R1 PG VDD VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; copy of the source units
XMR1_1 R1 PG VDD VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMR1_2 R1 PG VDD VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMR1_3 R1 PG VDD VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMR1_4 R1 PG VDD VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMR2_0 RD PC R1 VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; copy of the cascode units
XMR2_1 RD PC R1 VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMR2_2 RD PC R1 VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMR2_3 RD PC R1 VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMR2_4 RD PC R1 VDD sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMR3_0 RS RD VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u ; sink units, gm/ID 11
XMR3_1 RS RD VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMR3_2 RS RD VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMR3_3 RS RD VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMR3_4 RS RD VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMR4_0 RD NC RS VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; cascode units, diode at their drains
XMR4_1 RD NC RS VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMR4_2 RD NC RS VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMR4_3 RD NC RS VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMR4_4 RD NC RS VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u

* RIPPLE COMPENSATION
* XCgd puts what M3's gate-drain capacitance carries from XP into A onto the
* replica, so the sink follows it. XCxn draws from VDD into XN what
* the M3 drain and XCgd draw from XP, so the two mirrors cancel it at Z.
XCgd XP RD cap_cmim w=7.07u l=7.07u ; 75 fF
XCxn VDD XN cap_cmim w=9.9u l=9.9u ; 147 fF

* WIRE LOADS
XCw1 A VSS cparasitic c=20f
XCw2 B VSS cparasitic c=20f
XCw3 X VSS cparasitic c=30f
XCw4 PG VDD cparasitic c=10f
XCw5 PC VDD cparasitic c=10f
XCw6 RD VSS cparasitic c=10f

.ends alktrim_tl_input
