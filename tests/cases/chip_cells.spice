* Cells of a chip deck that share the macro's old short block names. Each
* one would break the filter if it replaced the macro's own block.
.subckt bias VDD VSS IREF NB NC
Rnb NB VSS 1k
Rnc NC VSS 1k
.ends bias

.subckt vcm VDD VSS VCM NB NC
Rvcm VCM VSS 1k
.ends vcm

.subckt ccii VDD VSS Y X Z NB NC
Rx X VSS 1k
Rz Z VSS 1k
.ends ccii
