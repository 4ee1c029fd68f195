* startup: supply ramp from 0 V over tramp, 200 mV input

.include fixture.inc
.param vin=0.2 tramp=1u

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vvin vin_s 0 {vin}

* ramp length, read back in the control block
vspan span 0 {tramp}

.control
save v(fout) v(vdd) v(xdut.xcore.fbr) v(vref) v(span)
op
let stop = v(span) + 80u
tran 50n $&stop
wrdata ramp.dat v(fout) v(vdd) v(xdut.xcore.fbr) v(vref)
.endc

.end
