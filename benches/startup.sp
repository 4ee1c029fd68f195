* startup: supply ramp from 0 V over tramp, 200 mV input
* also the reference's own start: the follower current of thgen (mf) and the start-up branches
* (g injector msu3, pd pull-down msu6), which must be off once the loop runs

.include fixture.inc
.param vin=0.2 tramp=1u

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vvin vin_s 0 {vin}

* ramp length, read back in the control block
vspan span 0 {tramp}

.control
save v(fout) v(vdd) v(xdut.xcore.fbr) v(vref) v(span)
+ @n.xdut.xcore.xthgen.xmf.nsg13_lv_nmos[ids] @n.xdut.xcore.xthgen.xmsu3.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xthgen.xmsu6.nsg13_lv_pmos[ids]
op
let stop = v(span) + 70u
tran 50n $&stop
wrdata ramp.dat v(fout) v(vdd) v(xdut.xcore.fbr) v(vref)

* the reference up: the last time the follower current is 1% from its final value; vhr is not
* judged so, since each decision of the running converter kicks it by about 1%
let iref = @n.xdut.xcore.xthgen.xmf.nsg13_lv_nmos[ids]
let inject = @n.xdut.xcore.xthgen.xmsu3.nsg13_lv_nmos[ids]
let pulldown = @n.xdut.xcore.xthgen.xmsu6.nsg13_lv_pmos[ids]
let last = length(iref) - 1
let ifinal = iref[last]
let ei = abs(iref/ifinal - 1)
let m_cross = -1
let m_ref = -1
meas tran m_cross when v(vdd)=1.08 cross=1
meas tran m_ref when ei=0.01 cross=last
* a reference already settled when vdd crosses 1.08 V reads 0
if m_cross > 0
  if m_ref > 0
    let ref_up_us = (m_ref - m_cross)*1e6
    if ref_up_us < 0
      let ref_up_us = 0
    end
    print ref_up_us
  end
end
let i_ref_na = ifinal*1e9
let su_peak_ua = vecmax(inject)*1e6
let su_end_pa = inject[last]*1e12
let supd_end_pa = pulldown[last]*1e12
print i_ref_na su_peak_ua su_end_pa supd_end_pa
.endc

.end
