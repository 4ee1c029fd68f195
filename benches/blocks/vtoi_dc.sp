vtoi_dc: V-to-I loop in the macro, VIN swept 0..0.6 V with the timing node held mid-window

.include ../../spice/pievfc.spice

vdd vdd 0 {vdd}
vvref vref_s 0 {vref}
rvref vref_s vref 10k
vin vin_s 0 0.2
rvin vin_s vin 10k
vvc vcf 0 0.55
rvc vcf vc 1k
xc vdd 0 vin vref 0 vdd 0 0 0 0 fo vc pievfc_core

.control
set noaskquit
save v(vin) v(vdd) v(xc.av) v(xc.gv) v(xc.fbv) v(xc.id) @n.xc.xvtoi.xmf.nsg13_lv_nmos[ids]
dc vin 0 0.6 0.005
if length(v(vin)) = 121
  let it = @n.xc.xvtoi.xmf.nsg13_lv_nmos[ids]
  * sweep index = vin/5 mv: 25 mV -> 5, 200 mV -> 40, 400 mV -> 80, 600 mV -> 120
  foreach k 5 40 80
    let q = it[$k]/v(vin)[$k]*1e6
    let mv = $k*5
    echo "it_over_vin_us_$&mv = $&q"
    let q = v(xc.gv)[$k]
    echo "g_v_$&mv = $&q"
    let q = v(xc.av)[$k]
    echo "a_v_$&mv = $&q"
    let q = (v(vin)[$k]-v(xc.fbv)[$k])*1e3
    echo "err_mv_$&mv = $&q"
    let q = v(xc.id)[$k]-v(xc.fbv)[$k]
    echo "follower_vds_$&mv = $&q"
    let q = v(xc.id)[$k]-v(vin)[$k]
    echo "id_minus_vin_$&mv = $&q"
  end
  * at zero input: the follower's current and gate
  let q = it[0]*1e9
  echo "it_0_na = $&q"
  let q = v(xc.gv)[0]
  echo "g_v_0 = $&q"
  let q = v(xc.fbv)[0]*1e3
  echo "fb_mv_0 = $&q"
  let q = v(vdd)[80]-v(xc.gv)[80]
  echo "ota_top_headroom_400 = $&q"

  * dc loop gain at 25 mV from the error's slope: d(vin - fb)/dvin = 1/(1 + T)
  let err = v(vin)-v(xc.fbv)
  let s = (err[6]-err[4])/(v(vin)[6]-v(vin)[4])
  if s > 0
    let q = 20*log10(1/s-1)
    echo "dc_loop_gain_db_25 = $&q"
  end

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
