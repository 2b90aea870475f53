.subckt alktrim_dac_steer VDD VSS XP XN Z K0 K1 K2 K3 NB NC PREF P0 P1 P2 P3 NREF N0 N1 N2 N3

* CASCODE GATE BIAS
XMsink_0 SINK NB VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u ; eight sink units, 40 uA
XMsink_1 SINK NB VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMsink_2 SINK NB VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMsink_3 SINK NB VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMsink_4 SINK NB VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMsink_5 SINK NB VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMsink_6 SINK NB VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMsink_7 SINK NB VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMsinkc_0 VCP NC SINK VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; cascode units
XMsinkc_1 VCP NC SINK VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMsinkc_2 VCP NC SINK VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMsinkc_3 VCP NC SINK VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMsinkc_4 VCP NC SINK VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMsinkc_5 VCP NC SINK VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMsinkc_6 VCP NC SINK VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMsinkc_7 VCP NC SINK VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMbiasp_0 VCP VCP VDD VDD sg13_hv_pmos w=5.6u l=2.5u as=2.69p ad=2.69p ps=12.16u pd=12.16u ; gm/ID 2.5, VSG = cascode VSG + 0.35 V
XMbiasp_1 VCP VCP VDD VDD sg13_hv_pmos w=5.6u l=2.5u as=2.69p ad=2.69p ps=12.16u pd=12.16u
XMbiasps_0 VCN VCP VDD VDD sg13_hv_pmos w=5.6u l=2.5u as=2.69p ad=2.69p ps=12.16u pd=12.16u ; copy of the diode, 40 uA
XMbiasps_1 VCN VCP VDD VDD sg13_hv_pmos w=5.6u l=2.5u as=2.69p ad=2.69p ps=12.16u pd=12.16u
XMbiasn_0 VCN VCN VSS VSS sg13_hv_nmos w=4u l=4.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u ; gm/ID 3, VGS = cascode VGS + 0.4 V
XMbiasn_1 VCN VCN VSS VSS sg13_hv_nmos w=4u l=4.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* A code change dumps the charge of the switched cascode gates into VCP and
* VCN. The diodes run at 40 uA and the decoupling is kept small, so both
* settle to 1 mV within about 50 ns.
XCvcp VCP VDD cap_cmim w=8u l=8u ; 0.1 pF
XCvcn VCN VSS cap_cmim w=8u l=8u ; 0.1 pF

* DIBL CANCELLATION
* M3's drain follows XP, so its DIBL moves X by about 0.4 % of the supply ripple and the X current
* carries that K times into Z. A capacitive tap of VDD drives the matching current into XN through
* XRcancel, and the N mirror takes it back out of Z. The tap carries no DC current and works above
* about 0.4 MHz. XRcancel is rppd like R2, so the two track.
XCcanceltop VDD CANCEL cap_cmim w=9.15u l=9.15u ; 126 fF, sets the tap to 7 % of the ripple
XCcancelbot CANCEL VSS cap_cmim w=33.7u l=33.7u ; 1.7 pF, keeps the tap corner below 0.4 MHz
XRcancel CANCEL XN VSS rppd w=0.5u l=452u ; 235 kOhm, 0.3 uA per volt of ripple into XN
* Z still sees the drains of the Z-side P cascodes against their VDD wells. XCz draws the same
* current into XN at code 4.
XCz VDD XN cap_cmim w=3.15u l=3.15u ; 15 fF

* REFERENCE CASCODES
XMcasp_ref XP VCP PREF VDD sg13_hv_pmos w=8u l=0.4u ng=2 m=2 as=3.84p ad=1.92p ps=17.92u pd=8.96u ; gm/ID 5, 45 uA a unit
XMcasn_ref XN VCN NREF VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=2 as=3.84p ad=1.92p ps=17.92u pd=8.96u ; gm/ID 9, 45 uA a unit

* Each group is steered at its unit drains by a pair of cascodes, one to Z
* and one to the opposite rail. The unselected cascode has its gate at its
* own rail. Every Z-side drain stays on Z at every code, so the load on Z
* does not change with the code.

* PMOS CASCODE PAIRS
XMcaspz0 Z GPZ0 P0 VDD sg13_hv_pmos w=8u l=0.4u ng=2 m=2 as=3.84p ad=1.92p ps=17.92u pd=8.96u ; narrow and two fingers, the drain couples VDD into Z
XMcaspd0 VSS GPD0 P0 VDD sg13_hv_pmos w=8u l=0.4u ng=2 m=2 as=3.84p ad=1.92p ps=17.92u pd=8.96u ; same as the Z side, the unit VSD does not move
XMcaspz1 Z GPZ1 P1 VDD sg13_hv_pmos w=8u l=0.4u ng=2 m=4 as=3.84p ad=1.92p ps=17.92u pd=8.96u
XMcaspd1 VSS GPD1 P1 VDD sg13_hv_pmos w=8u l=0.4u ng=2 m=4 as=3.84p ad=1.92p ps=17.92u pd=8.96u
XMcaspz2 Z GPZ2 P2 VDD sg13_hv_pmos w=8u l=0.4u ng=2 m=8 as=3.84p ad=1.92p ps=17.92u pd=8.96u
XMcaspd2 VSS GPD2 P2 VDD sg13_hv_pmos w=8u l=0.4u ng=2 m=8 as=3.84p ad=1.92p ps=17.92u pd=8.96u
XMcaspz3 Z GPZ3 P3 VDD sg13_hv_pmos w=8u l=0.4u ng=2 m=16 as=3.84p ad=1.92p ps=17.92u pd=8.96u
XMcaspd3 VSS GPD3 P3 VDD sg13_hv_pmos w=8u l=0.4u ng=2 m=16 as=3.84p ad=1.92p ps=17.92u pd=8.96u

* NMOS CASCODE PAIRS
XMcasnz0 Z GNZ0 N0 VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=2 as=3.84p ad=1.92p ps=17.92u pd=8.96u ; gm/ID 9, short for a small gate charge
XMcasnd0 VDD GND0 N0 VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=2 as=3.84p ad=1.92p ps=17.92u pd=8.96u
XMcasnz1 Z GNZ1 N1 VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=4 as=3.84p ad=1.92p ps=17.92u pd=8.96u
XMcasnd1 VDD GND1 N1 VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=4 as=3.84p ad=1.92p ps=17.92u pd=8.96u
XMcasnz2 Z GNZ2 N2 VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=8 as=3.84p ad=1.92p ps=17.92u pd=8.96u
XMcasnd2 VDD GND2 N2 VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=8 as=3.84p ad=1.92p ps=17.92u pd=8.96u
XMcasnz3 Z GNZ3 N3 VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=16 as=3.84p ad=1.92p ps=17.92u pd=8.96u
XMcasnd3 VDD GND3 N3 VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=16 as=3.84p ad=1.92p ps=17.92u pd=8.96u

* CODE INVERTERS
XMinvp0 K0N K0 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; static line, minimum size
XMinvn0 K0N K0 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMbufp0 K0P K0N VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMbufn0 K0P K0N VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMinvp1 K1N K1 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMinvn1 K1N K1 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMbufp1 K1P K1N VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMbufn1 K1P K1N VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMinvp2 K2N K2 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMinvn2 K2N K2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMbufp2 K2P K2N VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMbufn2 K2P K2N VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMinvp3 K3N K3 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMinvn3 K3N K3 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMbufp3 K3P K3N VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMbufn3 K3P K3N VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* PMOS GATE DRIVERS
* The on level of a PMOS cascode gate is VCP, which follows VDD, so no
* gate-to-channel charge of a selected group moves with supply ripple.
XMdpz0 GPZ0 K0P VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; gate load only, minimum size
XMdnz0 GPZ0 K0P VCP VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; 1.4 V of drive above VCP
XMdpd0 GPD0 K0N VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdnd0 GPD0 K0N VCP VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdpz1 GPZ1 K1P VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdnz1 GPZ1 K1P VCP VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdpd1 GPD1 K1N VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdnd1 GPD1 K1N VCP VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdpz2 GPZ2 K2P VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdnz2 GPZ2 K2P VCP VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdpd2 GPD2 K2N VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdnd2 GPD2 K2N VCP VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdpz3 GPZ3 K3P VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdnz3 GPZ3 K3P VCP VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdpd3 GPD3 K3N VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdnd3 GPD3 K3N VCP VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* NMOS GATE DRIVERS
XMdlz0 GNZ0 K0N VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; gate load only, minimum size
XMdhz0 GNZ0 K0P VCN VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; passes VCN with 1.7 V of drive
XMdld0 GND0 K0P VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMdhd0 GND0 K0N VCN VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMdlz1 GNZ1 K1N VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMdhz1 GNZ1 K1P VCN VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMdld1 GND1 K1P VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMdhd1 GND1 K1N VCN VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMdlz2 GNZ2 K2N VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMdhz2 GNZ2 K2P VCN VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMdld2 GND2 K2P VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMdhd2 GND2 K2N VCN VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMdlz3 GNZ3 K3N VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMdhz3 GNZ3 K3P VCN VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMdld3 GND3 K3P VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMdhd3 GND3 K3N VCN VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* WIRES
XCw1 Z VSS cparasitic c=30f
XCw2 XP VDD cparasitic c=60f
XCw3 XN VSS cparasitic c=60f
XCw4 VCP VDD cparasitic c=40f
XCw5 VCN VSS cparasitic c=40f
XCw6 GPZ0 VDD cparasitic c=10f
XCw7 GPD0 VDD cparasitic c=10f
XCw8 GPZ1 VDD cparasitic c=10f
XCw9 GPD1 VDD cparasitic c=10f
XCw10 GPZ2 VDD cparasitic c=15f
XCw11 GPD2 VDD cparasitic c=15f
XCw12 GNZ0 VSS cparasitic c=10f
XCw13 GND0 VSS cparasitic c=10f
XCw14 GNZ1 VSS cparasitic c=10f
XCw15 GND1 VSS cparasitic c=10f
XCw16 GNZ2 VSS cparasitic c=15f
XCw17 GND2 VSS cparasitic c=15f
XCw18 CANCEL VSS cparasitic c=10f
XCw19 GPZ3 VDD cparasitic c=20f
XCw20 GPD3 VDD cparasitic c=20f
XCw21 GNZ3 VSS cparasitic c=20f
XCw22 GND3 VSS cparasitic c=20f
.ends alktrim_dac_steer
