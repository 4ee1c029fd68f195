vtoi_dc: V-to-I loop (ota + vtoi, mirror input as load) swept VIN 0..0.6 V
vdd vdd 0 {vdd}
* ota bias: thgen sinks 250 nA out of IB (bench current sink)
ibv ibv 0 250n
* vbp as thgen makes it; vbn = vr stand-in (idis 0.2 V at 1.2 uA)
xdp vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=10u
ibp vbp 0 125n
vlo lo 0 0.2
xdr vbn vbn lo 0 sg13_lv_nmos w=4u l=1u
ibr vdd vbn 1.2u
xst dr vbn idis 0 sg13_lv_nmos w=4u l=1u
vdr dr 0 0.5
vc ich 0 0.5
vin vin0 0 0.2
rin vin0 vin 10k
xota vdd 0 vin fb g ibv ota
xvtoi vdd 0 g fb id vtoi
* ammeter for i_t
vit id iin 0
xmir vdd 0 iin ich idis vbp vbn mirror
.control
set noaskquit
dc vin 0 0.6 0.005
if length(v(vin)) = 121
  let it = -i(vit)
  * sweep index = vin/5 mv: 25 mV -> 5, 200 mV -> 40, 400 mV -> 80, 600 mV -> 120
  foreach k 5 40 80
    let q = it[$k]/v(vin)[$k]*1e6
    let mv = $k*5
    echo "it_over_vin_us_$&mv = $&q"
    let q = v(g)[$k]
    echo "g_v_$&mv = $&q"
    let q = (v(vin)[$k]-v(fb)[$k])*1e3
    echo "err_mv_$&mv = $&q"
    let q = v(id)[$k]-v(fb)[$k]
    echo "follower_vds_$&mv = $&q"
    let q = v(id)[$k]-v(vin)[$k]
    echo "id_minus_vin_$&mv = $&q"
  end
  let q = v(vdd)[80]-v(g)[80]
  echo "ota_top_headroom_400 = $&q"
  * monotonic check of i_t over 0..0.6 V
  let d = it[1,120]-it[0,119]
  let q = vecmin(d)*1e9
  echo "it_min_step_na = $&q"
  let q = it[120]/it[80]
  echo "it600_over_it400 = $&q"
  * gain and bow of i_t against the 25..400 mV line
  let g1 = (it[80]-it[5])/(v(vin)[80]-v(vin)[5])
  let ln = it[5] + g1*(v(vin)-v(vin)[5])
  let dv = (it - ln)/(it[80]-it[5])*100
  let q = vecmax(abs(dv[5,80]))
  echo "it_bow_pct_fs = $&q"
end
.endc
.end
