* model_timing: the timing core free-running at code 32 on a bench current at the mirror input
* it is I_T as model_dc measured it at one input ((vin - verr) / r_t), so the real mirror charges VC at
* I_CH and sinks 2 I_T at IDIS, and its output and sinks load VC and IDIS as in the converter. VC starts
* 20 mV under V_L (one state) and turns at V_H, V_L and V_H: the cycle from the first discharge ramp's mid
* has each turn after the other one, as in the converter. (Over V_H, in the other state, the operating
* point did not converge at ss.) scripts/model.py sets it, vl (V_L), tstep and tstop for each input level.
* Writes model_timing.dat: VC, the thresholds at the comparator's inputs, VS - VR and the output.

.include model_core.inc

vdd vdd 0 {vdd}
iit id 0 {it}
.ic v(vc)={vl - 0.02}

.tran {tstep} {tstop}

.control
set noaskquit
save v(vc) v(xc.vhr) v(xc.vlr) v(xc.vs) v(xc.vr) v(fout)
run
let vsr = v(xc.vs) - v(xc.vr)
wrdata model_timing.dat v(vc) v(xc.vhr) v(xc.vlr) vsr v(fout)
.endc

.end
