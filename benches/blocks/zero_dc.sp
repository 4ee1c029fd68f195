* zero_dc: the timing currents at 0 V and at 25 mV input, code 32, the timing node held mid-window
* Held as in model_dc: charging, the hold steps up from 30% of the window under V_L (one comparator state
* there) to 10 and 50%; discharging, V_H is pulled 50 mV under V_L, so that discharging is the only state,
* and the hold steps down 90 and 50%. The hold is the inner sweep and the input the outer; the discharge
* starts at 400 mV, as a fresh discharging operating point at 25 mV is not always found.
* The hold source reads I_CH while charging and -I_DN (IDIS - I_CH) while discharging.
* Writes zero_up.dat and zero_dn.dat (node, hold current, VS - VR, V_H, V_L, input). scripts/vfcmeas.py zero
* prints each current at 0 V in percent of its value at 25 mV, and the larger of the two as the row's
* figure: the converter runs on while both the charge and the discharge move VC, so both must stop.

.include ../fixture.inc

* as model_dc: fresh operating points of the charging sweep need more iterations at ff, 70 C
.option itl1=1000 itl2=500

vdd vdd 0 {vdd}
vvin vin_s 0 0.025
vhold xdut.vc 0 0.3

* the pull on V_H: conductance v(gf) (0 while charging), target v(vft)
vgf gf 0 0
vft vft 0 0.4
bpull xdut.xcore.vhr 0 i = v(gf) * (v(xdut.xcore.vhr) - v(vft))

.control
set noaskquit
save v(xdut.vc) i(vhold) v(xdut.xcore.vs) v(xdut.xcore.vr) v(xdut.xcore.vlr) v(xdut.xcore.vhr) v(vin)
op
let vl = v(xdut.xcore.vlr)
let w = v(xdut.xcore.vhr) - v(xdut.xcore.vlr)
let a = vl - 0.3*w
let b = vl + 0.52*w
let c = vl + 0.9*w
let d = vl + 0.48*w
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
dc vhold $a $b $s vvin 0.025 -0.0125 -0.025
let vsr = v(xdut.xcore.vs) - v(xdut.xcore.vr)
let ihold = i(vhold)
wrdata zero_up.dat v(xdut.vc) ihold vsr v(xdut.xcore.vhr) v(xdut.xcore.vlr) v(vin)
destroy all
alter vgf dc = 0.1
alter vft dc = $t
dc vhold $c $d $ms vvin 0.4 -0.0125 -0.025
let vsr = v(xdut.xcore.vs) - v(xdut.xcore.vr)
let ihold = i(vhold)
wrdata zero_dn.dat v(xdut.vc) ihold vsr v(xdut.xcore.vhr) v(xdut.xcore.vlr) v(vin)
.endc

.end
