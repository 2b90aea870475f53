.subckt alktrim_dac_parray VDD G DREF D0 D1 D2 D3

* Every unit is 50 um x 0.8 um in two fingers of 25 um, 40 um^2 of gate, so
* the ratio sigma holds at -40 C where gm/ID rises to about 9.8. 45 uA a unit
* puts it at gm/ID 8 and about 0.25 V of VDSAT, under the 0.35 V that the
* wide-swing cascodes leave. Two fingers keep the extracted view at two
* devices a unit, because Magic extracts every finger. Junctions are the
* strips that the PCell draws: sources are the two 0.34 um end strips, the
* drain the 0.38 um middle strip, each perimeter taken all round.

* REFERENCE
XMref1 DREF G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u ; diode side, 2 units
XMref2 DREF G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u

* BIT 0
XMbit0_1 D0 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u ; K = 1, equal to the reference
XMbit0_2 D0 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u

* BIT 1
XMbit1_1 D1 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u ; K = 2
XMbit1_2 D1 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit1_3 D1 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit1_4 D1 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u

* BIT 2
XMbit2_1 D2 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u ; K = 4
XMbit2_2 D2 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit2_3 D2 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit2_4 D2 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit2_5 D2 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit2_6 D2 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit2_7 D2 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit2_8 D2 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u

* BIT 3
XMbit3_1 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u ; K = 8
XMbit3_2 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit3_3 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit3_4 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit3_5 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit3_6 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit3_7 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit3_8 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit3_9 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit3_10 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit3_11 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit3_12 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit3_13 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit3_14 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit3_15 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMbit3_16 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u

* DUMMIES
* The 40-unit edge ring of the 18 x 4 grid, every terminal on VDD, so each
* active unit has a unit on all four sides.
XMdummy1 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u ; same unit as the active ones
XMdummy2 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy3 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy4 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy5 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy6 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy7 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy8 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy9 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy10 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy11 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy12 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy13 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy14 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy15 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy16 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy17 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy18 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy19 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy20 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy21 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy22 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy23 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy24 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy25 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy26 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy27 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy28 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy29 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy30 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy31 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy32 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy33 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy34 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy35 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy36 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy37 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy38 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy39 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u
XMdummy40 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=2 as=17p ad=9.5p ps=101.36u pd=50.76u

.ends alktrim_dac_parray
