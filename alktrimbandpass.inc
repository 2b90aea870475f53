* Paths are relative to this file. ngspice tries a relative path in the working directory first,
* so a folder spice/ beside the simulation holding files of these names would be read instead.

* LEAF BLOCKS
.include spice/tl_input.spice
.include spice/dac_parray.spice
.include spice/dac_narray.spice
.include spice/dac_steer.spice
.include spice/bias.spice
.include spice/vcm.spice
.include spice/trim_bank.spice

* PARENT BLOCKS
.include spice/mirror_dac.spice
.include spice/dcccii.spice
.include spice/ccii.spice
.include spice/alktrimbandpass.spice
