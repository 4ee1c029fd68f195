* ota_ac: gain of both otas in their loops in the whole converter, at 25, 200 and 400 mV input
* each ota's own gain is out/(inp - inn); the v-to-i ota has inp = fb, inn = vin and drives the second stage
* in vtoi at av; the reference ota has inn = fb; each load is the real stage and compensation

.include ../fixture.inc
.param vin=0.2

vdd vdd 0 {vdd}
vvin vin_s 0 dc {vin} ac 1

* the timing node held mid-window, so the comparator has one operating point
vhold xdut.vc 0 0.5

.control
save v(vin) v(xdut.xcore.fbv) v(xdut.xcore.av) v(vref) v(xdut.xcore.fbr) v(xdut.xcore.gr)
foreach level 0.025 0.2 0.4
  alter vvin dc = $level
  let mv = $level*1000
  op
  let q = v(xdut.xcore.av)*1000
  echo "out_mv_$&mv = $&q"
  ac dec 20 0.1 100meg
  let a = db(v(xdut.xcore.av)/(v(xdut.xcore.fbv) - v(vin)))
  let q = a[0]
  echo "a0_db_$&mv = $&q"
  let ugf = -1
  meas ac ugf when a=0 fall=1
  if ugf > 0
    let u = ugf/1e3
    echo "ugf_khz_$&mv = $&u"
  end
  destroy all
end
op
let q = v(xdut.xcore.gr)*1000
echo "ref_out_mv = $&q"
alter @vvin[acmag] = 0
alter @vvref[acmag] = 1
ac dec 20 0.1 100meg
let a = db(v(xdut.xcore.gr)/(v(vref) - v(xdut.xcore.fbr)))
let q = a[0]
echo "ref_a0_db = $&q"
let ugf = -1
meas ac ugf when a=0 fall=1
if ugf > 0
  let u = ugf/1e3
  echo "ref_ugf_khz = $&u"
end
.endc

.end
