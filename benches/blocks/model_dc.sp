* model_dc: the timing currents of the whole converter at code 32, the timing node held
* Each state is one dc sweep of an index that moves the hold (in units of the window above v_l) and the
* input by small steps, so that every point continues from the last. Charging: from -30% of the window
* above v_l (below it the comparator has one state) to 50% at 25 mV, the input up to 200 mV, the hold to
* 10 and 90% and back, the input up to 400 mV. Discharging: V_H pulled through 10 Ohm to 50 mV under v_l
* (the string takes V_L down with it), so that VC lies above both thresholds and discharging is the
* comparator's only state (a fresh operating point inside the window in that state does not always
* converge); from 90% to 50% at 400 mV, the input down to 200 mV, the hold to 90 and 10% and back, the
* input down to 25 mV. The thresholds only reach the input pairs' gates, and the NMOS pair is off while
* discharging, so the pull does not touch the timing currents. The hold source reads I_CH while charging
* and -(IDIS - I_CH) while discharging. A two-dimensional sweep, with the hold back at its start for each
* input, took about four times as many iterations.
* A second vtoi, its follower off, gives R_T at 200 mV.
* Writes model_dc_up.dat, model_dc_dn.dat and prints "mdc r_t R", "mdc v_l V", "mdc window V".

.include ../fixture.inc

* more DC iterations than ngspice's defaults (100 for an operating point, 50 for a sweep point): at ff,
* 70 C on the extracted core a fresh operating point of the charging sweep did not converge within them
* (make sweep CORNER=ff)
.option itl1=1000 itl2=500

vdd vdd 0 {vdd}

* the index: whole values are the points scripts/model.py reads (DC_UP, DC_DN), halves lie between; the
* input is scaled by v(sc), a source that an operating point's source stepping scales as it does the
* supply (a behavioural source alone is not scaled, and at ss the first discharging point then found none)
vidx idx 0 0
vvl vl 0 0.45
vw w 0 0.2
vsel sel 0 0
vsc sc 0 1
bvin vin_s 0 v = v(sc) * (v(sel) < 0.5 ?
+ pwl(v(idx), 0,0.025, 1,0.025, 8,0.2, 11,0.2, 19,0.4) :
+ pwl(v(idx), 0,0.4, 1,0.4, 9,0.2, 12,0.2, 19,0.025))
bhs hs 0 v = v(vl) + v(w) * (v(sel) < 0.5 ?
+ pwl(v(idx), 0,-0.3, 1,0.5, 8,0.5, 9,0.1, 10,0.9, 11,0.5, 19,0.5) :
+ pwl(v(idx), 0,0.9, 1,0.5, 9,0.5, 10,0.9, 11,0.1, 12,0.5, 19,0.5))
vhold xdut.vc hs 0

* the pull on V_H: conductance v(gf) (0 while charging), target v(vft)
vgf gf 0 0
vft vft 0 0.4
bpull xdut.xcore.vhr 0 i = v(gf) * (v(xdut.xcore.vhr) - v(vft))

vgrt grt 0 0
vfbrt fbrt 0 0.2
xrt vdd 0 0 grt fbrt vdd vdd vtoi

.control
set noaskquit
save v(xdut.vc) i(vhold) v(xdut.xcore.vs) v(xdut.xcore.vr) v(xdut.xcore.vlr) v(xdut.xcore.vhr) v(vin) v(xdut.xcore.fbv) v(fbrt) i(vfbrt)
op
let q = -v(fbrt)/i(vfbrt)
echo "mdc r_t $&q"
let vl = v(xdut.xcore.vlr)
let w = v(xdut.xcore.vhr) - v(xdut.xcore.vlr)
echo "mdc v_l $&vl"
echo "mdc window $&w"
let t = vl - 0.05
set vl = "$&vl"
set w = "$&w"
set t = "$&t"
destroy all
alter vvl dc = $vl
alter vw dc = $w
dc vidx 0 19 0.5
let vsr = v(xdut.xcore.vs) - v(xdut.xcore.vr)
let verr = v(vin) - v(xdut.xcore.fbv)
let ihold = i(vhold)
wrdata model_dc_up.dat v(xdut.vc) ihold vsr verr v(xdut.xcore.vhr) v(xdut.xcore.vlr) v(vin)
destroy all
alter vsel dc = 1
alter vgf dc = 0.1
alter vft dc = $t
dc vidx 0 19 0.5
let vsr = v(xdut.xcore.vs) - v(xdut.xcore.vr)
let verr = v(vin) - v(xdut.xcore.fbv)
let ihold = i(vhold)
wrdata model_dc_dn.dat v(xdut.vc) ihold vsr verr v(xdut.xcore.vhr) v(xdut.xcore.vlr) v(vin)
.endc

.end
