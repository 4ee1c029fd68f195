* reference, input, the macro and its output load; the trim pins t5..t0 are the bench's
* only the level above the leaf cells: signoff supplies the cells, the drawn ones extracted

.include ../spice/pievfc.spice

.param vref=0.4 vref_start={vref} tvref=1n

vvref vref_s 0 pwl(0 {vref_start} {tvref} {vref_start} {tvref+1u} {vref})
rvref vref_s vref 10k
rvin vin_s vin 10k

* source capacitance at the pins
cvref vref 0 1p
cvin vin 0 1p

xdut vdd 0 vin vref t5 t4 t3 t2 t1 t0 fout pievfc

* a flip-flop clock pin and 10 fF, on their own supply
vload vddl 0 {vdd}
xff q qn fout qn vddl vddl 0 sg13g2_dfrbp_1
cload fout 0 10f
