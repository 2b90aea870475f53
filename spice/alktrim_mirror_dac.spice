.subckt alktrim_mirror_dac VDD VSS XP XN Z K0 K1 K2 K3 NB NC

* ARRAYS
Xparray VDD XP PREF P0 P1 P2 P3 alktrim_dac_parray
Xnarray VSS XN NREF N0 N1 N2 N3 alktrim_dac_narray

* CASCODES AND STEERING
Xsteer VDD VSS XP XN Z K0 K1 K2 K3 NB NC PREF P0 P1 P2 P3 NREF N0 N1 N2 N3 alktrim_dac_steer

.ends alktrim_mirror_dac
