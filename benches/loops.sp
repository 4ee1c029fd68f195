* loops: loop gain of the v-to-i loop and the reference loop in the whole converter
* each loop feeds its output back to its ota's inverting input at unity, so the
* closed-loop response h = fb/inp gives the loop gain t = h/(1 - h) = fb/(inp - fb)

.include fixture.inc
.param vin=0.2

vdd vdd 0 {vdd}
vvin vin_s 0 dc {vin} ac 1

* the timing node held mid-window, so the comparator has one operating point
vhold xdut.vc 0 0.5

.control
save v(vin) v(vref) v(xdut.xcore.fbv) v(xdut.xcore.fbr)
ac dec 20 10 100meg
let tv = v(xdut.xcore.fbv)/(v(vin) - v(xdut.xcore.fbv))
let vtoi_ugf_hz = -1
meas ac vtoi_ugf_hz when vdb(tv)=0 fall=1
if vtoi_ugf_hz > 0
  let phv = 180 + cph(tv)*180/pi
  meas ac vtoi_pm_deg find phv at=vtoi_ugf_hz
end
let dcv = vdb(tv)[0]
echo "vtoi_dc_gain_db = $&dcv"
alter @vvin[acmag] = 0
alter @vvref[acmag] = 1
ac dec 20 10 100meg
let tr = v(xdut.xcore.fbr)/(v(vref) - v(xdut.xcore.fbr))
let thgen_ugf_hz = -1
meas ac thgen_ugf_hz when vdb(tr)=0 fall=1
if thgen_ugf_hz > 0
  let phr = 180 + cph(tr)*180/pi
  meas ac thgen_pm_deg find phr at=thgen_ugf_hz
end
let dcr = vdb(tr)[0]
echo "thgen_dc_gain_db = $&dcr"
.endc

.end
