* thgen_startup: reference start-up in three whole converters: supply ramps of 1 us and 100 us, and vref 40 us late
* code 32; start-up branches: g injector (msu3), pd pull-down (msu6)

.include ../pins.inc
.param vin=0.2

vdd vdd 0 pwl(0 0 1u {vdd})
vvin vin_s 0 {vin}
vt5 t5 0 pwl(0 0 1u {vdd})
vt0 t0 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0

vd2 vd2 0 pwl(0 0 100u {vdd})
x2 vd2 0 vin vref vd2 0 0 0 0 0 fout2 pievfc

* vref arrives 40 us after vdd (1 us edge), through 10 kOhm as at the pins
vd3 vd3 0 pwl(0 0 1u {vdd})
vr3 vref3_s 0 pwl(0 0 40u 0 41u {vref})
rr3 vref3_s vref3 10k
cr3 vref3 0 1p
x3 vd3 0 vin vref3 vd3 0 0 0 0 0 fout3 pievfc

.control
save v(vdd) v(vd2) v(vd3) v(vref3) v(xdut.xcore.vhr) v(x2.xcore.vhr) @n.xdut.xcore.xthgen.xmf.nsg13_lv_nmos[ids] @n.x2.xcore.xthgen.xmf.nsg13_lv_nmos[ids] @n.x3.xcore.xthgen.xmf.nsg13_lv_nmos[ids] @n.xdut.xcore.xthgen.xmsu3.nsg13_lv_nmos[ids] @n.x2.xcore.xthgen.xmsu3.nsg13_lv_nmos[ids] @n.x3.xcore.xthgen.xmsu3.nsg13_lv_nmos[ids] @n.xdut.xcore.xthgen.xmsu6.nsg13_lv_pmos[ids] @n.x2.xcore.xthgen.xmsu6.nsg13_lv_pmos[ids] @n.x3.xcore.xthgen.xmsu6.nsg13_lv_pmos[ids]
tran 50n 180u
let i1 = @n.xdut.xcore.xthgen.xmf.nsg13_lv_nmos[ids]
let i2 = @n.x2.xcore.xthgen.xmf.nsg13_lv_nmos[ids]
let i3 = @n.x3.xcore.xthgen.xmf.nsg13_lv_nmos[ids]
let s1 = @n.xdut.xcore.xthgen.xmsu3.nsg13_lv_nmos[ids]
let s2 = @n.x2.xcore.xthgen.xmsu3.nsg13_lv_nmos[ids]
let s3 = @n.x3.xcore.xthgen.xmsu3.nsg13_lv_nmos[ids]
meas tran f1 find i1 at=180u
meas tran f2 find i2 at=180u
meas tran f3 find i3 at=180u
let e1 = abs(i1/f1 - 1)
let e2 = abs(i2/f2 - 1)
let e3 = abs(i3/f3 - 1)
meas tran h1 find v(xdut.xcore.vhr) at=180u
meas tran h2 find v(x2.xcore.vhr) at=180u
let eh1 = abs(v(xdut.xcore.vhr)/h1 - 1)
let eh2 = abs(v(x2.xcore.vhr)/h2 - 1)
let m_h1 = -1
let m_h2 = -1
meas tran m_h1 when eh1=0.01 cross=last
meas tran m_h2 when eh2=0.01 cross=last
let m_c1 = -1
let m_c2 = -1
let m_s1 = -1
let m_s2 = -1
let m_s3 = -1
let m_v3 = -1
meas tran m_c1 when v(vdd)=1.08 cross=1
meas tran m_c2 when v(vd2)=1.08 cross=1
meas tran m_v3 when v(vref3)=0.396 cross=1
meas tran m_s1 when e1=0.01 cross=last
meas tran m_s2 when e2=0.01 cross=last
meas tran m_s3 when e3=0.01 cross=last
meas tran m_i3pre find i3 at=39u
meas tran m_su1max max s1
meas tran m_su1end find s1 at=180u
meas tran m_su2end find s2 at=180u
meas tran m_su3end find s3 at=180u
let p1 = @n.xdut.xcore.xthgen.xmsu6.nsg13_lv_pmos[ids]
let p2 = @n.x2.xcore.xthgen.xmsu6.nsg13_lv_pmos[ids]
let p3 = @n.x3.xcore.xthgen.xmsu6.nsg13_lv_pmos[ids]
meas tran m_pd1end find p1 at=180u
meas tran m_pd2end find p2 at=180u
meas tran m_pd3end find p3 at=180u
let i_ref_na = f1*1e9
print i_ref_na
if m_s1 > 0
  if m_c1 > 0
    let ref_1us_us = max(m_s1 - m_c1, 0)*1e6
    print ref_1us_us
  end
end
if m_s2 > 0
  if m_c2 > 0
    let ref_100us_us = max(m_s2 - m_c2, 0)*1e6
    print ref_100us_us
  end
end
if m_s3 > 40u
  if m_v3 > 0
    let ref_vref_late_us = (m_s3 - m_v3)*1e6
    print ref_vref_late_us
  end
end
if m_h1 > 0
  if m_c1 > 0
    let vhr_1us_us = max(m_h1 - m_c1, 0)*1e6
    print vhr_1us_us
  end
end
if m_h2 > 0
  if m_c2 > 0
    let vhr_100us_us = max(m_h2 - m_c2, 0)*1e6
    print vhr_100us_us
  end
end
let i_ref_novref_na = m_i3pre*1e9
let su_peak_ua = m_su1max*1e6
let su_end_1us_pa = m_su1end*1e12
let su_end_100us_pa = m_su2end*1e12
let su_end_vref_late_pa = m_su3end*1e12
let supd_end_1us_pa = m_pd1end*1e12
let supd_end_100us_pa = m_pd2end*1e12
let supd_end_vref_late_pa = m_pd3end*1e12
print i_ref_novref_na su_peak_ua su_end_1us_pa su_end_100us_pa su_end_vref_late_pa
print supd_end_1us_pa supd_end_100us_pa supd_end_vref_late_pa
.endc

.end
