* model_tran: the whole converter free-running at code 32: 400 mV to 32 us, 200 mV to 62 us, 50 mV to 180 us
* writes the timing node, the thresholds at the comparator inputs, the steering decision (vs - vr)
* and the output, for scripts/model.py: the ramps' slopes and excursion, and the decision delays
* at both thresholds at three slopes; at ss the converter starts at about 16 us, needs two periods
* after each step to settle within 0.1%, and runs at 28.7 us a period at 50 mV

.include ../fixture.inc

vdd vdd 0 pwl(0 0 1u {vdd})
vvin vin_s 0 pwl(0 0.4 32u 0.4 32.01u 0.2 62u 0.2 62.01u 0.05)

.control
save v(xdut.vc) v(xdut.xcore.vhr) v(xdut.xcore.vlr) v(xdut.xcore.vs) v(xdut.xcore.vr) v(vin) v(fout)
tran 20n 180u
let vsr = v(xdut.xcore.vs) - v(xdut.xcore.vr)
wrdata model_tran.dat v(xdut.vc) v(xdut.xcore.vhr) v(xdut.xcore.vlr) vsr v(vin) v(fout)
.endc

.end
