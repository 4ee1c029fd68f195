* vtoi_loop: v-to-i loop gain and phase margin in the whole converter at 25 mV and 400 mV
* unity feedback to the ota's inverting input: t = fbv/(vin - fbv)

.include ../fixture.inc
.param vin=0.025

vdd vdd 0 {vdd}
vvin vin_s 0 dc {vin} ac 1

* the timing node held mid-window, so the comparator has one operating point
vhold xdut.vc 0 0.5

.control
save v(vin) v(xdut.xcore.fbv)
foreach level 0.025 0.4
  alter vvin dc = $level
  ac dec 40 1 100meg
  let t = v(xdut.xcore.fbv)/(v(vin) - v(xdut.xcore.fbv))
  let tdb = db(t)
  let tph = 180*cph(t)/pi
  let ugf = -1
  let pha = 1e9
  meas ac ugf when tdb=0 fall=1
  meas ac pha find tph when tdb=0 fall=1
  let q = tdb[0]
  let mv = $level*1000
  echo "loop_gain_db_$&mv = $&q"
  if ugf > 0
    if pha < 1e8
      let pm = 180 + pha
      let u = ugf/1e3
      echo "ugf_khz_$&mv = $&u"
      echo "pm_deg_$&mv = $&pm"
    end
  end
  destroy all
end
.endc

.end
