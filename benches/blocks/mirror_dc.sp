mirror_dc: I_T mirror ratios ICH/IIN and IDIS/IIN vs I_T and VC
* vbp as thgen makes it: 125 nA into a pmos diode (bench current source)
vdd vdd 0 {vdd}
xdp vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=10u
ibp vbp 0 125n
* vbn = vr: stand-in for wincomp's vr, set so that idis = 0.2 v at 2*i_t = 1.2 ua
vlo lo 0 0.2
xdr vbn vbn lo 0 sg13_lv_nmos w=4u l=1u
ibr vdd vbn 1.2u
* steering device stand-in (vr side, discharging): source idis, drain at vc
xst dr vbn idis 0 sg13_lv_nmos w=4u l=1u
vdr dr 0 0.4
* i_t drawn out of iin as the follower does: 1 uA per volt of vit
vit vit 0 0.3
git iin 0 vit 0 1u
vc ich 0 0.4
xmir vdd 0 iin ich idis vbp vbn mirror
.control
set noaskquit
* sweep points: index 0 = 37.5 nA, 7 = 300 nA, 15 = 600 nA
foreach vcv 0.4 0.8
  alter vc dc = $vcv
  alter vdr dc = $vcv
  dc vit 0.0375 0.6 0.0375
  if length(v(vit)) = 16
    let it = v(vit)*1e-6
    let rch = i(vc)/it
    let rdis = -i(vdr)/it
    let tag = $vcv*10
    let q = rch[0]
    echo "ich_iin_37n_vc0$&tag = $&q"
    let q = rch[7]
    echo "ich_iin_300n_vc0$&tag = $&q"
    let q = rch[15]
    echo "ich_iin_600n_vc0$&tag = $&q"
    let q = rdis[0]
    echo "idis_iin_37n_vc0$&tag = $&q"
    let q = rdis[7]
    echo "idis_iin_300n_vc0$&tag = $&q"
    let q = rdis[15]
    echo "idis_iin_600n_vc0$&tag = $&q"
    let sch = 100*(vecmax(rch)-vecmin(rch))/mean(rch)
    let sdis = 100*(vecmax(rdis)-vecmin(rdis))/mean(rdis)
    echo "ich_span_pct_vc0$&tag = $&sch"
    echo "idis_span_pct_vc0$&tag = $&sdis"
    let m1 = v(xmir.yo)[0] - $vcv
    let m2 = v(vdd)[15] - v(xmir.yo)[15]
    echo "mpoc_vsd_37n_vc0$&tag = $&m1"
    echo "mpo_vsd_600n_vc0$&tag = $&m2"
    let q = v(iin)[15]
    echo "iin_v_600n = $&q"
    let q = v(xmir.xd)[0]
    echo "xd_37n = $&q"
    let q = v(xmir.xd)[15]
    echo "xd_600n = $&q"
    let q = v(xmir.nd)[0]
    echo "nd_37n = $&q"
    let q = v(xmir.nd)[15]
    echo "nd_600n = $&q"
    let q = v(xmir.ng)[0]
    echo "ng_37n = $&q"
    let q = v(idis)[0]
    echo "idis_v_37n = $&q"
    let q = v(idis)[15]
    echo "idis_v_600n = $&q"
  end
end
.endc
.end
