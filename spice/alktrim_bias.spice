.subckt alktrim_bias VDD VSS IREF NB NC

* REFERENCE DIODE
* The 10 uA from IREF meets two cascoded sink units, so each copy of NB
* carries 5 uA at the same 0.2 V of VDS as the units in the other blocks.
* The pin lands on the diode, and the strap to the gate line carries no DC
* current. Keep the strap out of the pin's path, because a pin held only by
* the current source behind it gives a singular matrix in the first
* operating-point pass.
XRstrap IREF NB VSS rppd w=2u l=2u ; diode to the gate line
XMref1 REFMID IREF VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u ; sink unit, gm/ID 11
XMref2 REFMID IREF VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u ; sink unit, gm/ID 11
XMrefc1 IREF NC REFMID VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; cascode unit, gm/ID 18
XMrefc2 IREF NC REFMID VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; cascode unit, gm/ID 18
XMbypass IREF IREF REFMID VSS sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; off in operation, carries IREF while NC is low

* CASCODE GATE FEED
* XMfeedup carries the feed while NC is still low, to avoid a zero-current
* state. It is off in operation, like XMbypass.
XMfeed_0 FEEDMID NB VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u ; two sink units, 10 uA
XMfeed_1 FEEDMID NB VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMfeedc_0 PFEED NC FEEDMID VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; keeps PFEED ripple off NB
XMfeedc_1 PFEED NC FEEDMID VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMfeedup PFEED NB FEEDMID VSS sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; start-up path
XMpdio PFEED PFEED VDD VDD sg13_hv_pmos w=30u l=3u as=14.4p ad=14.4p ps=60.96u pd=60.96u ; gm/ID 7, L 3u for ro
XMpout NC PFEED VDD VDD sg13_hv_pmos w=30u l=3u as=14.4p ad=14.4p ps=60.96u pd=60.96u ; mirror of the diode

* CASCODE GATE DIODE
* Replica of two cascode units, sources lifted by the sink VDS target
XMncd1 NC NC NCSRC VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; cascode unit replica
XMncd2 NC NC NCSRC VSS sg13_hv_nmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; cascode unit replica
XRvds NCSRC VSS VSS rppd w=1u l=75u ; 20 kOhm, sink VDS 0.185 to 0.215 V

* DECOUPLING
XCnb NB VSS cap_cmim w=36u l=36u ; 1.9 pF
XCnc NC VSS cap_cmim w=82u l=82u ; 10 pF, holds NC against the feeds of every block

* WIRES
XCw1 NB VSS cparasitic c=80f
XCw2 NC VSS cparasitic c=80f
XCw3 IREF VSS cparasitic c=20f
.ends alktrim_bias
