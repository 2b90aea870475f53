.subckt alktrim_dac_narray VSS G DREF D0 D1 D2 D3

* Every unit is 28 um x 1.4 um in two fingers of 14 um, 39 um^2 of gate like
* the PMOS unit. With the larger A_VT of the NMOS that gives about 1.1 % of
* current sigma a unit at -40 C. 45 uA a unit puts it at gm/ID 8, under the
* 0.35 V of VDS that the wide-swing cascodes leave. Two fingers keep the
* extracted view at two devices a unit, because Magic extracts every finger.
* Junctions are the strips that the PCell draws: sources are the two 0.34 um
* end strips, the drain the 0.38 um middle strip, each perimeter taken all
* round.

* REFERENCE
XMref1 DREF G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u ; diode side, 2 units
XMref2 DREF G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u

* BIT 0
XMbit0_1 D0 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u ; K = 1, equal to the reference
XMbit0_2 D0 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u

* BIT 1
XMbit1_1 D1 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u ; K = 2
XMbit1_2 D1 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit1_3 D1 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit1_4 D1 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u

* BIT 2
XMbit2_1 D2 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u ; K = 4
XMbit2_2 D2 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit2_3 D2 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit2_4 D2 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit2_5 D2 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit2_6 D2 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit2_7 D2 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit2_8 D2 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u

* BIT 3
XMbit3_1 D3 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u ; K = 8
XMbit3_2 D3 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit3_3 D3 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit3_4 D3 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit3_5 D3 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit3_6 D3 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit3_7 D3 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit3_8 D3 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit3_9 D3 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit3_10 D3 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit3_11 D3 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit3_12 D3 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit3_13 D3 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit3_14 D3 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit3_15 D3 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMbit3_16 D3 G VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u

* DUMMIES
* The 40-unit edge ring of the 18 x 4 grid, every terminal on VSS, so each
* active unit has a unit on all four sides.
XMdummy1 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u ; same unit as the active ones
XMdummy2 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy3 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy4 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy5 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy6 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy7 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy8 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy9 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy10 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy11 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy12 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy13 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy14 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy15 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy16 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy17 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy18 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy19 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy20 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy21 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy22 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy23 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy24 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy25 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy26 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy27 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy28 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy29 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy30 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy31 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy32 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy33 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy34 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy35 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy36 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy37 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy38 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy39 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMdummy40 VSS VSS VSS VSS sg13_hv_nmos w=28u l=1.4u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u

.ends alktrim_dac_narray
