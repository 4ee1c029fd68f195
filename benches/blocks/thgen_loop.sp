* thgen_loop: reference loop gain (ota, follower, r19) in the whole converter, code 32
* unity feedback to the ota's inverting input: t = fbr/(vref - fbr)

.include ../fixture.inc
.param vin=0.2

vdd vdd 0 {vdd}
vvin vin_s 0 {vin}

* the timing node held mid-window, so the comparator has one operating point
vhold xdut.vc 0 0.5

.control
save v(vref) v(xdut.xcore.fbr) v(xdut.xcore.gr)
alter @vvref[acmag] = 1
ac dec 40 1 1e9
let t = v(xdut.xcore.fbr)/(v(vref) - v(xdut.xcore.fbr))
let tdb = db(t)
let tph = 180/pi*cph(t)
let m_ugf = -1
let m_pha = 1e9
let m_t180 = 1e9
meas ac m_ugf when tdb=0
meas ac m_pha find tph when tdb=0
meas ac m_t180 find tdb when tph=-180
let loop_gain_db = tdb[0]
print loop_gain_db
if m_ugf > 0
  let ugf_khz = m_ugf/1e3
  print ugf_khz
end
if m_pha < 1e8
  let thgen_pm_deg = 180 + m_pha
  print thgen_pm_deg
end
if m_t180 < 1e8
  let gain_margin_db = -m_t180
  print gain_margin_db
end
.endc

.end
