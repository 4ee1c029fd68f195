* model_cap: the timing node's charge against its voltage at code 32, as a ramp sees it, in each state
* A source holds VC and ramps it at about the 200 mV slope: up from 20 mV under V_L (one state) to 92%
* of the window and back to 8% while charging; then over V_H, where the comparator turns, a wait of
* tsettle for the sinks to recover from the turn, and down to 8% and back up to 92% while discharging.
* Over 10..90% of the window a pass's mean held current is I_dc - C S up and I_dc + C S down, so the
* dc currents cancel in C = (i_down - i_up) / (S_up + S_down): the charge of C_T, the steering pair,
* the mirror's output and the comparator's inputs at the ramp's own speed and state (an ac point in
* the window would need a threshold moved to hold the state, which moves the active stage's bias).
* scripts/model.py sets, after model_dc: it (I_T at 200 mV), vl and win (V_L and the window at code 32),
* slope (V/s) and tsettle. Writes model_cap.dat: VC, the held current (out of the node) and VS - VR.

.include model_core.inc

.param start={vl - 0.02} top={vl + 0.92*win} bot={vl + 0.08*win} over={vl + win + 0.03}
.param t1={(top - start)/slope} t2={t1 + (top - bot)/slope} t3={t2 + (over - bot)/slope}
.param t4={t3 + tsettle} t5={t4 + (over - bot)/slope} t6={t5 + (top - bot)/slope}

vdd vdd 0 {vdd}
iit id 0 {it}
vhold vc 0 pwl(0 {start} {t1} {top} {t2} {bot} {t3} {over} {t4} {over} {t5} {bot} {t6} {top})

.tran 10n {t6}

.control
set noaskquit
save v(vc) i(vhold) v(xc.vs) v(xc.vr)
run
let vsr = v(xc.vs) - v(xc.vr)
let ihold = i(vhold)
wrdata model_cap.dat v(vc) ihold vsr
.endc

.end
