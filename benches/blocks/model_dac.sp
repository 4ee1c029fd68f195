* model_dac: the window V_H - V_L of the whole converter at code 0, each single bit and 63, at dc
* The trim code steps 32, 0, 1, 0, 2, 0, 4, 0, 8, 0, 16, 63, 32 in one continued sweep (the window takes
* several us to settle after a step in a transient), the timing node held below the window.
* Writes model_dac.dat for scripts/model.py.

.include ../pins.inc

vdd vdd 0 {vdd}
vvin vin_s 0 0.2
vhold xdut.vc 0 0.3

* trim pins from a sequence index: each change a linear ramp of the pins over one index unit; the pins
* follow v(vdd), so that the operating point's source stepping scales them with the supply
vidx idx 0 0
bt5 t5 0 v = v(vdd) * pwl(v(idx), 0, 1, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0, 8, 0, 9, 0, 10, 0, 11, 1, 12, 1)
bt4 t4 0 v = v(vdd) * pwl(v(idx), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0, 8, 0, 9, 0, 10, 1, 11, 1, 12, 0)
bt3 t3 0 v = v(vdd) * pwl(v(idx), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0, 8, 1, 9, 0, 10, 0, 11, 1, 12, 0)
bt2 t2 0 v = v(vdd) * pwl(v(idx), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 1, 7, 0, 8, 0, 9, 0, 10, 0, 11, 1, 12, 0)
bt1 t1 0 v = v(vdd) * pwl(v(idx), 0, 0, 1, 0, 2, 0, 3, 0, 4, 1, 5, 0, 6, 0, 7, 0, 8, 0, 9, 0, 10, 0, 11, 1, 12, 0)
bt0 t0 0 v = v(vdd) * pwl(v(idx), 0, 0, 1, 0, 2, 1, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0, 8, 0, 9, 0, 10, 0, 11, 1, 12, 0)

.control
set noaskquit
save v(xdut.xcore.vhr) v(xdut.xcore.vlr) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
dc vidx 0 12 0.05
let win = v(xdut.xcore.vhr) - v(xdut.xcore.vlr)
let pins = 32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0)
wrdata model_dac.dat win v(xdut.xcore.vlr) pins
.endc

.end
