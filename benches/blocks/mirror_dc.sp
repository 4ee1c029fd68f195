* mirror_dc: ICH/I_T and IDIS/I_T of the mirror in the whole converter, over the input range and VC
* i_t is the follower's current, ich the charging cascode's, idis the two unit sinks'

.include ../fixture.inc
.param vin=0.2

vdd vdd 0 {vdd}
vvin vin_s 0 {vin}

* the timing node held, so the comparator holds one state
vhold xdut.vc 0 0.4

.control
set noaskquit
save v(vin_s) v(xdut.xcore.xmirror.nd) v(xdut.xcore.xmirror.ng) v(xdut.xcore.idis) v(xdut.xcore.id) @n.xdut.xcore.xvtoi.xmf.nsg13_lv_nmos[ids] @n.xdut.xcore.xmirror.xmpoc.nsg13_lv_pmos[ids] @n.xdut.xcore.xmirror.xmns1.nsg13_lv_nmos[ids] @n.xdut.xcore.xmirror.xmns2.nsg13_lv_nmos[ids]
* sweep points: index 0 = 25 mV, 7 = 200 mV, 15 = 400 mV; vc low (0.4 V) and high (0.8 V)
foreach vcv 0.4 0.8
  alter vhold dc = $vcv
  dc vvin 0.025 0.4 0.025
  if length(v(vin_s)) = 16
    let it = abs(@n.xdut.xcore.xvtoi.xmf.nsg13_lv_nmos[ids])
    let rch = abs(@n.xdut.xcore.xmirror.xmpoc.nsg13_lv_pmos[ids])/it
    let rdis = abs(@n.xdut.xcore.xmirror.xmns1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xmirror.xmns2.nsg13_lv_nmos[ids])/it
    set side = lo
    if $vcv > 0.5
      set side = hi
    end
    foreach k 0 7 15
      let mv = 25*($k + 1)
      let q = rch[$k]
      echo "ich_it_vc$side$&mv = $&q"
      let q = rdis[$k]
      echo "idis_it_vc$side$&mv = $&q"
    end
    let sch = 100*(vecmax(rch)-vecmin(rch))/mean(rch)
    let sdis = 100*(vecmax(rdis)-vecmin(rdis))/mean(rdis)
    echo "ich_span_pct_vc$side = $&sch"
    echo "idis_span_pct_vc$side = $&sdis"
    let q = v(xdut.xcore.xmirror.nd)[0]
    echo "nd_25mv_vc$side = $&q"
    let q = v(xdut.xcore.xmirror.nd)[15]
    echo "nd_400mv_vc$side = $&q"
    let q = v(xdut.xcore.xmirror.ng)[0]
    echo "ng_25mv_vc$side = $&q"
    let q = v(xdut.xcore.idis)[15]
    echo "idis_v_400mv_vc$side = $&q"
    let q = v(xdut.xcore.id)[15]
    echo "iin_v_400mv_vc$side = $&q"
  end
  destroy all
end
.endc

.end
