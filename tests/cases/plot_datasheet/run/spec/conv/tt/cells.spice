* The cells of bench conv (synthetic)
* wincomp, extracted by Magic
.subckt wincomp VDD VSS
.ends
* ota
.subckt ota VDD VSS
.ends
