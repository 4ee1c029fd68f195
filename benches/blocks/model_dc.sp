* model_dc: the timing currents of the whole converter at code 32, the timing node held
* Charging: the hold steps up from -30% of the window above v_l (below it the comparator has one state)
* to 10, 50 and 90%, continued point to point so the comparator stays charging. Discharging: the hold
* steps down 90, 50 and 10%, with V_H pulled through 10 Ohm to 50 mV under v_l (the string takes V_L
* down with it), so that VC lies above both thresholds and discharging is the comparator's only state:
* a fresh operating point inside the window in that state does not always converge, nor does a sweep
* across the comparator's flip. The thresholds only reach the input pairs' gates, and the NMOS pair is
* off while discharging, so the pull does not touch the timing currents. The hold is the inner sweep and
* the input the outer, rising from 25 mV while charging and falling from 400 mV while discharging, so the
* input moves 25 mV a step and each fresh operating point lies where the comparator has one state: with
* the input as the inner sweep, or the discharge starting at 25 mV, ngspice found no operating point at
* the first discharging hold at ss on the extracted core. The hold source reads I_CH while charging and
* -(IDIS - I_CH) while discharging.
* A second vtoi, its follower off, gives R_T at 200 mV.
* Writes model_dc_up.dat, model_dc_dn.dat and prints "mdc r_t R", "mdc v_l V", "mdc window V".

.include ../fixture.inc

* more DC iterations than ngspice's defaults (100 for an operating point, 50 for a sweep point): at ff,
* 70 C on the extracted core a fresh operating point of the charging sweep (the hold back at -30% of
* the window for the next input) did not converge within them (make sweep CORNER=ff)
.option itl1=1000 itl2=500

vdd vdd 0 {vdd}
vvin vin_s 0 0.025
vhold xdut.vc 0 0.3

* the pull on V_H: conductance v(gf) (0 while charging), target v(vft)
vgf gf 0 0
vft vft 0 0.4
bpull xdut.xcore.vhr 0 i = v(gf) * (v(xdut.xcore.vhr) - v(vft))

vgrt grt 0 0
vfbrt fbrt 0 0.2
xrt vdd 0 grt fbrt vdd vtoi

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
* steps of 40% of the window; each stop lies a twentieth of a step beyond the last hold
let a = vl - 0.3*w
let b = vl + 0.92*w
let c = vl + 0.9*w
let d = vl + 0.08*w
let s = 0.4*w
let ms = -0.4*w
let t = vl - 0.05
set a = "$&a"
set b = "$&b"
set c = "$&c"
set d = "$&d"
set s = "$&s"
set ms = "$&ms"
set t = "$&t"
destroy all
* inner: the hold; outer: the input
dc vhold $a $b $s vvin 0.025 0.4 0.025
let vsr = v(xdut.xcore.vs) - v(xdut.xcore.vr)
let verr = v(vin) - v(xdut.xcore.fbv)
let ihold = i(vhold)
wrdata model_dc_up.dat v(xdut.vc) ihold vsr verr v(xdut.xcore.vhr) v(xdut.xcore.vlr) v(vin)
destroy all
alter vgf dc = 0.1
alter vft dc = $t
dc vhold $c $d $ms vvin 0.4 0.025 -0.025
let vsr = v(xdut.xcore.vs) - v(xdut.xcore.vr)
let verr = v(vin) - v(xdut.xcore.fbv)
let ihold = i(vhold)
wrdata model_dc_dn.dat v(xdut.vc) ihold vsr verr v(xdut.xcore.vhr) v(xdut.xcore.vlr) v(vin)
.endc

.end
