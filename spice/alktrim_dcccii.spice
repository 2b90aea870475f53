.subckt alktrim_dcccii VDD VSS Y X Z K0 K1 K2 K3 NB NC
Xinput VDD VSS Y X XP XN NB NC alktrim_tl_input
Xmirror VDD VSS XP XN Z K0 K1 K2 K3 NB NC alktrim_mirror_dac
.ends alktrim_dcccii
