* A chip cell under one of the macro's own names, which the include test
* must report.
.subckt alktrim_vcm VDD VSS VCM NB NC
Rvcm VCM VSS 1k
.ends alktrim_vcm
