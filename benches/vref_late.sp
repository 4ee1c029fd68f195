* vref_late: supply up first, the reference arrives 30 us later, 200 mV input
* also the reference's own start after vref: the follower current of thgen (mf) and its value before
* vref arrives, and the start-up branches (g injector msu3, pd pull-down msu6) at the end

.include fixture.inc
.param vin=0.2 vref_start=0 tvref=30u

vdd vdd 0 pwl(0 0 1u {vdd})
vvin vin_s 0 {vin}

.control
save v(fout) v(vref) v(xdut.xcore.fbr) v(vdd)
+ @n.xdut.xcore.xthgen.xmf.nsg13_lv_nmos[ids] @n.xdut.xcore.xthgen.xmsu3.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xthgen.xmsu6.nsg13_lv_pmos[ids]
tran 50n 100u
wrdata late.dat v(fout) v(vref) v(xdut.xcore.fbr) v(vdd)

let iref = @n.xdut.xcore.xthgen.xmf.nsg13_lv_nmos[ids]
let inject = @n.xdut.xcore.xthgen.xmsu3.nsg13_lv_nmos[ids]
let pulldown = @n.xdut.xcore.xthgen.xmsu6.nsg13_lv_pmos[ids]
let last = length(iref) - 1
let ifinal = iref[last]
let ei = abs(iref/ifinal - 1)
let m_vref = -1
let m_ref = -1
let m_pre = -1
meas tran m_vref when v(vref)=0.396 cross=1
meas tran m_ref when ei=0.01 cross=last
meas tran m_pre find iref at=29u
if m_vref > 0
  if m_ref > m_vref
    let ref_after_vref_us = (m_ref - m_vref)*1e6
    print ref_after_vref_us
  end
end
if m_pre > -1
  let i_ref_novref_na = m_pre*1e9
  print i_ref_novref_na
end
let su_end_pa = inject[last]*1e12
let supd_end_pa = pulldown[last]*1e12
print su_end_pa supd_end_pa
.endc

.end
