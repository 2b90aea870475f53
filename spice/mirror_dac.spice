.subckt mirror_dac VDD VSS XP XN Z K0 K1 K2 NB NC

* ARRAYS
Xparray VDD XP PREF P0 P1 P2 dac_parray
Xnarray VSS XN NREF N0 N1 N2 dac_narray

* CASCODES AND STEERING
Xsteer VDD VSS XP XN Z K0 K1 K2 NB NC PREF P0 P1 P2 NREF N0 N1 N2 dac_steer

* WIRES
XCw1 PREF VDD cparasitic c=20f
XCw2 P0 VDD cparasitic c=20f
XCw3 P1 VDD cparasitic c=30f
XCw4 P2 VDD cparasitic c=40f
XCw5 NREF VSS cparasitic c=20f
XCw6 N0 VSS cparasitic c=20f
XCw7 N1 VSS cparasitic c=30f
XCw8 N2 VSS cparasitic c=40f
.ends mirror_dac
