thgen loop: loop gain of the reference loop (ota, follower, r19), code 32
* loop broken at the ota input inn by a series source: fb drives only a gate there
vdd VDD 0 {vdd}
vr VREFS 0 {vref}
rr VREFS VREF_i 10k
xota VDD 0 VREF_i INNX G IBR ota
vinj INNX FB dc 0 ac 1
xth VDD 0 G FB VHR VLR VDD 0 0 0 0 0 IBV IBR IBC IBF IBO VBP VBN thgen
xlv IBV IBV VDD VDD sg13_lv_pmos w=4u l=8u ng=1
xlc IBC IBC VDD VDD sg13_lv_pmos w=4u l=8u ng=1
xlf IBF IBF VDD VDD sg13_lv_pmos w=4u l=8u ng=1
xlo IBO IBO VDD VDD sg13_lv_pmos w=4u l=8u ng=1

.control
op
let g_v = v(g)
let fb_v = v(fb)
print g_v fb_v
ac dec 40 1 1e9
let t = -v(fb)/v(innx)
let tdb = db(t)
let tph = 180/pi*cph(t)
let m_ugf = -1
let m_pha = 1e9
let m_t0 = 1e9
let m_t180 = 1e9
meas ac m_ugf when tdb=0
meas ac m_pha find tph when tdb=0
meas ac m_t0 find tdb at=1
meas ac m_t180 find tdb when tph=-180
if m_ugf > 0
  let ugf_khz = m_ugf/1e3
  print ugf_khz
end
if m_pha < 1e8
  let thgen_pm_deg = 180 + m_pha
  print thgen_pm_deg
end
if m_t0 < 1e8
  let loop_gain_db = m_t0
  print loop_gain_db
end
if m_t180 < 1e8
  let gain_margin_db = -m_t180
  print gain_margin_db
end
.endc
.end
