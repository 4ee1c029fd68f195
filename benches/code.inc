* trim pins t5..t0 from the parameter code, MSB first, through the digital block's drivers

.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

vd5 d5 0 {b5*vdd}
vd4 d4 0 {b4*vdd}
vd3 d3 0 {b3*vdd}
vd2 d2 0 {b2*vdd}
vd1 d1 0 {b1*vdd}
vd0 d0 0 {b0*vdd}

.include trim_drive.inc
