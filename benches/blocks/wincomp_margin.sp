* wincomp_margin: timing node held just inside V_H and V_L at codes 0 and 63, saturation margins

.include ../../spice/pievfc.spice

.param code=0
.include ../code.inc

vdd vdd 0 {vdd}
vvref vref_s 0 {vref}
rvref vref_s vref 10k
vvin vin_s 0 {vin}
rvin vin_s vin 10k

* timing node: mid-window, 5 mV under V_H (charging), over V_H, 5 mV over V_L (discharging)
vpos pos 0 pwl(0 0.5 20u 0.5 25u 1 42u 1 47u 0)
voff off 0 pwl(0 0 20u 0 25u -5m 40u -5m 42u 30m 44u 30m 47u 5m)
bvc vcf 0 v={v(xc.vlr)+(v(xc.vhr)-v(xc.vlr))*v(pos)+v(off)}
rvc vcf vc 1k

xc vdd 0 vin vref t5 t4 t3 t2 t1 t0 fo vc pievfc_core

* devices that set a current; mpic, mp3c and mndc only hold a replica's vds and are printed apart
.save @n.xc.xmirror.xmpi.nsg13_lv_pmos[vds] @n.xc.xmirror.xmpi.nsg13_lv_pmos[vdss]
.save @n.xc.xmirror.xmpo.nsg13_lv_pmos[vds] @n.xc.xmirror.xmpo.nsg13_lv_pmos[vdss]
.save @n.xc.xmirror.xmpoc.nsg13_lv_pmos[vds] @n.xc.xmirror.xmpoc.nsg13_lv_pmos[vdss]
.save @n.xc.xmirror.xmp3.nsg13_lv_pmos[vds] @n.xc.xmirror.xmp3.nsg13_lv_pmos[vdss]
.save @n.xc.xmirror.xmnd.nsg13_lv_nmos[vds] @n.xc.xmirror.xmnd.nsg13_lv_nmos[vdss]
.save @n.xc.xmirror.xmns1.nsg13_lv_nmos[vds] @n.xc.xmirror.xmns1.nsg13_lv_nmos[vdss]
.save @n.xc.xmirror.xmns2.nsg13_lv_nmos[vds] @n.xc.xmirror.xmns2.nsg13_lv_nmos[vdss]
.save @n.xc.xsteer.xmr.nsg13_lv_nmos[vds] @n.xc.xsteer.xmr.nsg13_lv_nmos[vdss]
.save @n.xc.xmirror.xmpic.nsg13_lv_pmos[vds] @n.xc.xmirror.xmpic.nsg13_lv_pmos[vdss]
.save @n.xc.xmirror.xmp3c.nsg13_lv_pmos[vds] @n.xc.xmirror.xmp3c.nsg13_lv_pmos[vdss]
.save @n.xc.xmirror.xmndc.nsg13_lv_nmos[vds] @n.xc.xmirror.xmndc.nsg13_lv_nmos[vdss]
.save v(vc) v(xc.vhr) v(xc.vlr) v(xc.vs) v(xc.vr) v(xc.idis)
.save v(xc.xwincomp.nu) v(xc.xwincomp.n1b) v(xc.xwincomp.tn) v(xc.xwincomp.tp) v(xc.xwincomp.nd) v(xc.xwincomp.n2c)

.control
set sat_worst = 1
set head_worst = 1
foreach cd 0 63
  alterparam code=$cd
  reset
  tran 100n 62u
  let vsr = v(xc.vs)-v(xc.vr)
  let vsr_chg = -1
  meas tran vsr_chg find vsr at=39u
  let vsr_dis = -1
  meas tran vsr_dis find vsr at=59u
  let vh = -1
  meas tran vh find v(xc.vhr) at=39u
  let vl = -1
  meas tran vl find v(xc.vlr) at=59u
  let idis_dis = -1
  meas tran idis_dis find v(xc.idis) at=59u
  let idis_chg = -1
  meas tran idis_chg find v(xc.idis) at=39u
  let vds = v(xc.xwincomp.nu)-v(xc.xwincomp.tn)
  let npair_vds = -1
  meas tran npair_vds find vds at=39u
  let vds = v(xc.xwincomp.tp)-v(xc.xwincomp.nd)
  let ppair_vds = -1
  meas tran ppair_vds find vds at=59u
  echo "vs_vr_chg_code$cd = $&vsr_chg"
  echo "vs_vr_dis_code$cd = $&vsr_dis"
  echo "v_h_code$cd = $&vh"
  echo "v_l_code$cd = $&vl"
  echo "idis_dis_code$cd = $&idis_dis"
  echo "idis_chg_code$cd = $&idis_chg"
  echo "npair_vds_at_vh_code$cd = $&npair_vds"
  echo "ppair_vds_at_vl_code$cd = $&ppair_vds"
  let head = vl - idis_dis
  if head < $head_worst
    set head_worst = "$&head"
  end

  * margin = |vds| - vdss, at v_h (39 us) and at v_l (59 us); a failed measure reads -1
  foreach d mpi mpo mpoc mp3
    let m = abs(@n.xc.xmirror.x{$d}.nsg13_lv_pmos[vds]) - @n.xc.xmirror.x{$d}.nsg13_lv_pmos[vdss]
    let m_top = -1
    let m_bot = -1
    meas tran m_top find m at=39u
    meas tran m_bot find m at=59u
    echo "margin_{$d}_top_code{$cd} = $&m_top"
    echo "margin_{$d}_bot_code{$cd} = $&m_bot"
    if m_top < $sat_worst
      set sat_worst = "$&m_top"
    end
    if m_bot < $sat_worst
      set sat_worst = "$&m_bot"
    end
  end
  foreach d mnd mns1 mns2
    let m = abs(@n.xc.xmirror.x{$d}.nsg13_lv_nmos[vds]) - @n.xc.xmirror.x{$d}.nsg13_lv_nmos[vdss]
    let m_top = -1
    let m_bot = -1
    meas tran m_top find m at=39u
    meas tran m_bot find m at=59u
    echo "margin_{$d}_top_code{$cd} = $&m_top"
    echo "margin_{$d}_bot_code{$cd} = $&m_bot"
    if m_top < $sat_worst
      set sat_worst = "$&m_top"
    end
    if m_bot < $sat_worst
      set sat_worst = "$&m_bot"
    end
  end
  * replica and input cascodes: printed, not judged
  foreach d mpic mp3c
    let m = abs(@n.xc.xmirror.x{$d}.nsg13_lv_pmos[vds]) - @n.xc.xmirror.x{$d}.nsg13_lv_pmos[vdss]
    let m_top = -1
    let m_bot = -1
    meas tran m_top find m at=39u
    meas tran m_bot find m at=59u
    echo "margin_{$d}_top_code{$cd} = $&m_top"
    echo "margin_{$d}_bot_code{$cd} = $&m_bot"
  end
  foreach d mndc
    let m = abs(@n.xc.xmirror.x{$d}.nsg13_lv_nmos[vds]) - @n.xc.xmirror.x{$d}.nsg13_lv_nmos[vdss]
    let m_top = -1
    let m_bot = -1
    meas tran m_top find m at=39u
    meas tran m_bot find m at=59u
    echo "margin_{$d}_top_code{$cd} = $&m_top"
    echo "margin_{$d}_bot_code{$cd} = $&m_bot"
  end

  * the steering device works only while discharging
  let m = abs(@n.xc.xsteer.xmr.nsg13_lv_nmos[vds]) - @n.xc.xsteer.xmr.nsg13_lv_nmos[vdss]
  let m_bot = -1
  meas tran m_bot find m at=59u
  echo "margin_mr_bot_code{$cd} = $&m_bot"
  if m_bot < $sat_worst
    set sat_worst = "$&m_bot"
  end
end
echo "vl_idis_margin_v = $head_worst"
echo "sat_margin_v = $sat_worst"
.endc

.end
