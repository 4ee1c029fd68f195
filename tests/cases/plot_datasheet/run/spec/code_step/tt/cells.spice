* The cells of bench code_step (synthetic)
* wincomp, extracted by Magic
.subckt wincomp VDD VSS
.ends
* ota
.subckt ota VDD VSS
.ends
