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
* Z still sees the drains of the Z-side P cascodes against their VDD wells, twice as many with
* the 16-unit bit. XCz draws the matching current into XN at code 4. Its value was set by the
* ripple at the three corners (15 fF gave 36.8 dB at slow_cold, 45 fF gave 36.6 dB).
XCz VDD XN cap_cmim w=4.47u l=4.47u ; 30 fF

* REFERENCE CASCODES
XMcasp_ref XP VCP PREF VDD sg13_hv_pmos w=8.7u l=0.4u ng=2 m=2 as=4.18p ad=2.09p ps=19.32u pd=9.66u ; gm/ID 5, 41.5 uA a unit; 9 % wider than the Z-side units, so PREF sits at their source voltage despite their DIBL from Z
XMcasn_ref XN VCN NREF VSS sg13_hv_nmos w=11.5u l=0.45u ng=2 m=2 as=5.52p ad=2.76p ps=24.92u pd=12.46u ; gm/ID 9, 41.5 uA a unit; 44 % wider than the Z-side units, so NREF sits at their source voltage despite their DIBL from Z

* Each group is steered by its own cascode to Z. An unselected group has its
* cascode gate at its own rail and carries no current, so its units sit in
* triode with their drains at the rail. Every cascode drain stays on Z at
* every code, so the load on Z does not change with the code.

* PMOS STEERING CASCODES
XMcaspz0 Z GPZ0 P0 VDD sg13_hv_pmos w=8u l=0.4u ng=2 m=2 as=3.84p ad=1.92p ps=17.92u pd=8.96u ; narrow and two fingers, the drain couples VDD into Z
XMcaspz1 Z GPZ1 P1 VDD sg13_hv_pmos w=8u l=0.4u ng=2 m=4 as=3.84p ad=1.92p ps=17.92u pd=8.96u
XMcaspz2 Z GPZ2 P2 VDD sg13_hv_pmos w=8u l=0.4u ng=2 m=8 as=3.84p ad=1.92p ps=17.92u pd=8.96u
XMcaspz3 Z GPZ3 P3 VDD sg13_hv_pmos w=8u l=0.4u ng=2 m=16 as=3.84p ad=1.92p ps=17.92u pd=8.96u

* NMOS STEERING CASCODES
XMcasnz0 Z GNZ0 N0 VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=2 as=3.84p ad=1.92p ps=17.92u pd=8.96u ; gm/ID 9, short for a small gate charge
XMcasnz1 Z GNZ1 N1 VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=4 as=3.84p ad=1.92p ps=17.92u pd=8.96u
XMcasnz2 Z GNZ2 N2 VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=8 as=3.84p ad=1.92p ps=17.92u pd=8.96u
XMcasnz3 Z GNZ3 N3 VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=16 as=3.84p ad=1.92p ps=17.92u pd=8.96u

* OFF-GROUP LEAD
* The units of an unselected group sit in triode, and each loads the gate line
* about 25 % more than in saturation (P 168 fF against 135 fF, N 162 fF against
* 128 fF at tt), which delays the mirror by about 0.07 ns per code below 15. A
* capacitor on the reference cascode source, switched to the rail while its
* group is off, cancels it: the current it draws from the reference branch
* leads the input by C over the cascode gm. The switch is left open while the
* group is on, because the group's own drains carry some of Z's swing.
XClp0 PREF SP0 cap_cmim w=5.41u l=5.41u ; 44 fF, one code step
XClp1 PREF SP1 cap_cmim w=7.66u l=7.66u ; 88 fF
XClp2 PREF SP2 cap_cmim w=10.83u l=10.83u ; 176 fF
XClp3 PREF SP3 cap_cmim w=15.32u l=15.32u ; 352 fF
XMsp0 SP0 K0P VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; about 2 kOhm, far below 1/(2 pi f C)
XMsp1 SP1 K1P VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMsp2 SP2 K2P VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMsp3 SP3 K3P VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XCln0 NREF SN0 cap_cmim w=7.21u l=7.21u ; 78 fF, the N cascode gm is 1.8 times the P
XCln1 NREF SN1 cap_cmim w=10.2u l=10.2u ; 156 fF
XCln2 NREF SN2 cap_cmim w=14.42u l=14.42u ; 312 fF
XCln3 NREF SN3 cap_cmim w=20.4u l=20.4u ; 624 fF
XMsn0 SN0 K0N VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMsn1 SN1 K1N VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMsn2 SN2 K2N VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMsn3 SN3 K3N VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u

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
XMdpz1 GPZ1 K1P VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdnz1 GPZ1 K1P VCP VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdpz2 GPZ2 K2P VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdnz2 GPZ2 K2P VCP VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdpz3 GPZ3 K3P VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdnz3 GPZ3 K3P VCP VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* NMOS GATE DRIVERS
XMdlz0 GNZ0 K0N VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; gate load only, minimum size
XMdhz0 GNZ0 K0P VCN VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; passes VCN with 1.7 V of drive
XMdlz1 GNZ1 K1N VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMdhz1 GNZ1 K1P VCN VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMdlz2 GNZ2 K2N VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMdhz2 GNZ2 K2P VCN VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMdlz3 GNZ3 K3N VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMdhz3 GNZ3 K3P VCN VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* WIRES
XCw1 Z VSS cparasitic c=30f
XCw2 XP VDD cparasitic c=60f
XCw3 XN VSS cparasitic c=60f
XCw4 VCP VDD cparasitic c=40f
XCw5 VCN VSS cparasitic c=40f
XCw6 GPZ0 VDD cparasitic c=10f
XCw7 GPZ1 VDD cparasitic c=10f
XCw8 GPZ2 VDD cparasitic c=15f
XCw9 GNZ0 VSS cparasitic c=10f
XCw10 GNZ1 VSS cparasitic c=10f
XCw11 GNZ2 VSS cparasitic c=15f
XCw12 CANCEL VSS cparasitic c=10f
XCw13 GPZ3 VDD cparasitic c=20f
XCw14 GNZ3 VSS cparasitic c=20f
XCw15 SP0 VDD cparasitic c=5f
XCw16 SP1 VDD cparasitic c=5f
XCw17 SP2 VDD cparasitic c=5f
XCw18 SP3 VDD cparasitic c=5f
XCw19 SN0 VSS cparasitic c=5f
XCw20 SN1 VSS cparasitic c=5f
XCw21 SN2 VSS cparasitic c=5f
XCw22 SN3 VSS cparasitic c=5f
.ends alktrim_dac_steer
