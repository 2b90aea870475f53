.subckt dac_steer VDD VSS XP XN Z K0 K1 K2 NB NC PREF P0 P1 P2 NREF N0 N1 N2

* CASCODE GATE BIAS
XMsink SINK NB VSS VSS sg13_hv_nmos w=10u l=2u m=4 as=4.8p ad=4.8p ps=20.96u pd=20.96u ; four sink units, 20 uA
XMsinkc VCP NC SINK VSS sg13_hv_nmos w=20u l=1u m=4 as=9.6p ad=9.6p ps=40.96u pd=40.96u ; cascode units
XMbiasp VCP VCP VDD VDD sg13_hv_pmos w=5.6u l=2.5u as=2.69p ad=2.69p ps=12.16u pd=12.16u ; gm/ID 3, VSG = cascode VSG + 0.4 V
XMbiasps VCN VCP VDD VDD sg13_hv_pmos w=5.6u l=2.5u as=2.69p ad=2.69p ps=12.16u pd=12.16u ; copy of the diode, 20 uA
XMbiasn VCN VCN VSS VSS sg13_hv_nmos w=4u l=4.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u ; gm/ID 3, VGS = cascode VGS + 0.4 V

* Each cascode gate is decoupled to the rail of its units, so the unit
* drains do not move with VDD ripple. The 20 uA diodes recover the kick
* from a steering edge within about 50 ns.
XCvcp VCP VDD cap_cmim w=20u l=20u ; 0.6 pF
XCvcn VCN VSS cap_cmim w=20u l=20u ; 0.6 pF

* PMOS CASCODES
XMcasp_ref XP VCP PREF VDD sg13_hv_pmos w=16u l=0.4u m=2 as=7.68p ad=7.68p ps=32.96u pd=32.96u ; gm/ID 7, 45 uA a unit
XMcasp0 PCAS0 VCP P0 VDD sg13_hv_pmos w=16u l=0.4u m=2 as=7.68p ad=7.68p ps=32.96u pd=32.96u ; W held low for less VDD-tied drain C
XMcasp1 PCAS1 VCP P1 VDD sg13_hv_pmos w=16u l=0.4u m=4 as=7.68p ad=7.68p ps=32.96u pd=32.96u
XMcasp2 PCAS2 VCP P2 VDD sg13_hv_pmos w=16u l=0.4u m=8 as=7.68p ad=7.68p ps=32.96u pd=32.96u

* NMOS CASCODES
XMcasn_ref XN VCN NREF VSS sg13_hv_nmos w=30u l=1u m=2 as=14.4p ad=14.4p ps=60.96u pd=60.96u ; gm/ID 10, 45 uA a unit
XMcasn0 NCAS0 VCN N0 VSS sg13_hv_nmos w=30u l=1u m=2 as=14.4p ad=14.4p ps=60.96u pd=60.96u
XMcasn1 NCAS1 VCN N1 VSS sg13_hv_nmos w=30u l=1u m=4 as=14.4p ad=14.4p ps=60.96u pd=60.96u
XMcasn2 NCAS2 VCN N2 VSS sg13_hv_nmos w=30u l=1u m=8 as=14.4p ad=14.4p ps=60.96u pd=60.96u

* PMOS STEERING
XMswp0 Z K0N PCAS0 VDD sg13_hv_pmos w=8u l=0.4u m=2 as=3.84p ad=3.84p ps=16.96u pd=16.96u ; 45 uA a unit, below 50 mV on
XMdump0 VSS K0P PCAS0 VDD sg13_hv_pmos w=8u l=0.4u m=2 as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMswp1 Z K1N PCAS1 VDD sg13_hv_pmos w=8u l=0.4u m=4 as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMdump1 VSS K1P PCAS1 VDD sg13_hv_pmos w=8u l=0.4u m=4 as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMswp2 Z K2N PCAS2 VDD sg13_hv_pmos w=8u l=0.4u m=8 as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMdump2 VSS K2P PCAS2 VDD sg13_hv_pmos w=8u l=0.4u m=8 as=3.84p ad=3.84p ps=16.96u pd=16.96u

* NMOS STEERING
XMswn0 Z K0P NCAS0 VSS sg13_hv_nmos w=3u l=0.45u m=2 as=1.44p ad=1.44p ps=6.96u pd=6.96u ; 45 uA a unit, below 50 mV on
XMdumpn0 VDD K0N NCAS0 VSS sg13_hv_nmos w=3u l=0.45u m=2 as=1.44p ad=1.44p ps=6.96u pd=6.96u
XMswn1 Z K1P NCAS1 VSS sg13_hv_nmos w=3u l=0.45u m=4 as=1.44p ad=1.44p ps=6.96u pd=6.96u
XMdumpn1 VDD K1N NCAS1 VSS sg13_hv_nmos w=3u l=0.45u m=4 as=1.44p ad=1.44p ps=6.96u pd=6.96u
XMswn2 Z K2P NCAS2 VSS sg13_hv_nmos w=3u l=0.45u m=8 as=1.44p ad=1.44p ps=6.96u pd=6.96u
XMdumpn2 VDD K2N NCAS2 VSS sg13_hv_nmos w=3u l=0.45u m=8 as=1.44p ad=1.44p ps=6.96u pd=6.96u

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

* WIRES
XCw1 Z VSS cparasitic c=30f
XCw2 XP VSS cparasitic c=60f
XCw3 XN VSS cparasitic c=60f
XCw4 VCP VSS cparasitic c=40f
XCw5 VCN VSS cparasitic c=40f
XCw6 PCAS0 VSS cparasitic c=10f
XCw7 PCAS1 VSS cparasitic c=10f
XCw8 PCAS2 VSS cparasitic c=15f
XCw9 NCAS0 VSS cparasitic c=10f
XCw10 NCAS1 VSS cparasitic c=10f
XCw11 NCAS2 VSS cparasitic c=15f
.ends dac_steer
