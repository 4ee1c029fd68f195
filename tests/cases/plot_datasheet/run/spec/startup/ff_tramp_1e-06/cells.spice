* The cells of bench startup (synthetic)
* wincomp, extracted by Magic
.subckt wincomp VDD VSS
.ends
* ota
.subckt ota VDD VSS
.ends
