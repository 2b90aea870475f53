.subckt alktrim_dac_parray VDD G DREF D0 D1 D2 D3

* Every unit is 50 um x 0.8 um in eight fingers of 6.25 um, 40 um^2 of gate,
* so the ratio sigma holds at -40 C where gm/ID rises to about 9.8. 45 uA a
* unit puts it at gm/ID 8 and about 0.25 V of VDSAT, under the 0.35 V that the
* wide-swing cascodes leave. Junctions are the strips that the PCell draws:
* sources are the two 0.34 um end strips and three 0.38 um inner strips,
* drains four 0.38 um inner strips, each perimeter taken all round.

* REFERENCE
XMref1 DREF G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u ; diode side, 2 units
XMref2 DREF G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u

* BIT 0
XMbit0_1 D0 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u ; K = 1, equal to the reference
XMbit0_2 D0 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u

* BIT 1
XMbit1_1 D1 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u ; K = 2
XMbit1_2 D1 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit1_3 D1 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit1_4 D1 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u

* BIT 2
XMbit2_1 D2 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u ; K = 4
XMbit2_2 D2 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit2_3 D2 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit2_4 D2 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit2_5 D2 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit2_6 D2 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit2_7 D2 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit2_8 D2 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u

* BIT 3
XMbit3_1 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u ; K = 8
XMbit3_2 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit3_3 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit3_4 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit3_5 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit3_6 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit3_7 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit3_8 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit3_9 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit3_10 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit3_11 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit3_12 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit3_13 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit3_14 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit3_15 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMbit3_16 D3 G VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u

* DUMMIES
* The 28-unit edge ring and the four corners of the inner block, every
* terminal on VDD, so each active unit has a unit on all four sides.
XMdummy1 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u ; same unit as the active ones
XMdummy2 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy3 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy4 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy5 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy6 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy7 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy8 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy9 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy10 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy11 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy12 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy13 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy14 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy15 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy16 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy17 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy18 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy19 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy20 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy21 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy22 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy23 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy24 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy25 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy26 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy27 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy28 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy29 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy30 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy31 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u
XMdummy32 VDD VDD VDD VDD sg13_hv_pmos w=50u l=0.8u ng=8 as=11.375p ad=9.5p ps=66.14u pd=53.04u

.ends alktrim_dac_parray
