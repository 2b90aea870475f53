.subckt vcm VDD VSS VCM NB NC
.ends
