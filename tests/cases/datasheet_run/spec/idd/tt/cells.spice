* dac_parray, extracted by Magic
.subckt dac_parray VDD G DREF D0 D1 D2
.ends
