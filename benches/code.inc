* trim pins t5..t0 from the parameter code, MSB first, through the digital block's drivers
* (inverting: dn is the complement of the bit)

.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

vd5 dn5 0 {(1-b5)*vdd}
vd4 dn4 0 {(1-b4)*vdd}
vd3 dn3 0 {(1-b3)*vdd}
vd2 dn2 0 {(1-b2)*vdd}
vd1 dn1 0 {(1-b1)*vdd}
vd0 dn0 0 {(1-b0)*vdd}

.include trim_drive.inc
