.subckt alktrim_vcm VDD VSS VCM NB NC

* REFERENCE DIVIDER
XRtop VDD DIV VSS rppd w=0.5u l=1923u ; 1 MOhm
XRbot DIV VSS VSS rppd w=0.5u l=1923u ; 1 MOhm
XCdiv DIV VSS cap_cmim w=58u l=58u ; 5 pF
XRflt DIV REF VSS rppd w=0.5u l=962u ; 500 kOhm
XCref REF VSS cap_cmim w=58u l=58u ; 5 pF

* PMOS GATE BIAS
XMfeed FEEDS NB VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u ; sink unit, 5 uA
XMfeedc PB NC FEEDS VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; cascode unit
XMpdio PB PB VDD VDD sg13_hv_pmos w=2.7u l=1u as=1.3p ad=1.3p ps=6.36u pd=6.36u ; gm/ID 5, small gate area so PB follows VDD
XMtail TAIL PB VDD VDD sg13_hv_pmos w=2.7u l=1u as=1.3p ad=1.3p ps=6.36u pd=6.36u ; 5 uA
* PB loses ripple current into the feed drain and the XMtop overlap, and XMtop
* multiplies its lag by 16. XCpb returns that current from VDD into the feed
* cascode source.
XCpb VDD FEEDS cap_cmim w=5.5u l=5.5u ; 45 fF

* ERROR AMPLIFIER
XMina OTAD REF TAIL TAIL sg13_hv_pmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u ; gm/ID 18
XMinb G VCM TAIL TAIL sg13_hv_pmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u ; gm/ID 18
XMloada OTAD OTAD VSS VSS sg13_hv_nmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u ; gm/ID 8, L 4u for offset
XMloadb G OTAD VSS VSS sg13_hv_nmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u ; gm/ID 8
XDin TAIL TAIL VSS isolbox w=43u l=8u ; ddnwpsub as in tl_input, shared well of XMina and XMinb, 40u x 5u of active plus 1.5u a side
XCc G VSS cap_cmim w=58u l=58u ; 5 pF, dominant pole of the outer loop

* FLIPPED FOLLOWER
XMtop VCM PB VDD VDD sg13_hv_pmos w=44u l=1u as=21.1p ad=21.1p ps=88.96u pd=88.96u ; 81 uA, gm/ID 5 keeps its ripple current low
XMfol X G VCM VCM sg13_hv_pmos w=400u l=0.5u ng=20 as=104p ad=104p ps=400u pd=400u ; 40 uA, gm/ID 20, sets the output pole
XDfol VCM VCM VSS isolbox w=23u l=23.1u ; ddnwpsub as in tl_input, XMfol active 20u x 20.1u plus 1.5u a side
XMsink XS NB VSS VSS sg13_hv_nmos w=80u l=2u as=38.4p ad=38.4p ps=160.96u pd=160.96u ; eight sink units
XMsinkc X NC XS VSS sg13_hv_nmos w=160u l=1u as=76.8p ad=76.8p ps=320.96u pd=320.96u ; eight cascode units, high gain at X
XMshunt VCM X VSS VSS sg13_hv_nmos w=60u l=0.5u as=28.8p ad=28.8p ps=120.96u pd=120.96u ; 35 uA idle, gm/ID 18, sources the 10 uA peak
* The zero of XRz and XCx sits near the output pole and lifts the inner
* loop phase margin at the fast corner.
XRz X XZ VSS rppd w=1u l=12u ; 3.3 kOhm
XCx XZ VSS cap_cmim w=26u l=26u ; 1 pF

* WIRES
XCw1 VCM VSS cparasitic c=50f
XCw2 G VSS cparasitic c=10f
XCw3 X VSS cparasitic c=10f
XCw4 REF VSS cparasitic c=10f
.ends alktrim_vcm
