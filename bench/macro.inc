* LEAF BLOCKS
.include ../spice/alktrim_tl_input.spice
.include ../spice/alktrim_dac_parray.spice
.include ../spice/alktrim_dac_narray.spice
.include ../spice/alktrim_dac_steer.spice
.include ../spice/alktrim_bias.spice
.include ../spice/alktrim_vcm.spice
.include ../spice/alktrim_rc_network.spice

* PARENT BLOCKS
.include ../spice/alktrim_mirror_dac.spice
.include ../spice/alktrim_dcccii.spice
.include ../spice/alktrim_ccii.spice
.include ../spice/alktrimbandpass.spice
