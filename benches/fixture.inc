* reference, trim pins, the macro and its output load

.include ../spice/pievfc.spice

.param vref=0.4 code=32 vref_start={vref} tvref=1n
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

vvref vref_s 0 pwl(0 {vref_start} {tvref} {vref_start} {tvref+1u} {vref})
rvref vref_s vref 10k
rvin vin_s vin 10k

* source capacitance at the pins
cvref vref 0 1p
cvin vin 0 1p
vt5 t5 0 {b5*vdd}
vt4 t4 0 {b4*vdd}
vt3 t3 0 {b3*vdd}
vt2 t2 0 {b2*vdd}
vt1 t1 0 {b1*vdd}
vt0 t0 0 {b0*vdd}

xdut vdd 0 vin vref t5 t4 t3 t2 t1 t0 fout pievfc

* a flip-flop clock pin and 10 fF, on their own supply
vload vddl 0 {vdd}
xff q qn fout qn vddl vddl 0 sg13g2_dfrbp_1
cload fout 0 10f
