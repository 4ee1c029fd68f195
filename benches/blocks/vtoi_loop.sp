vtoi_loop: V-to-I loop gain and phase margin at VIN 25 mV and 400 mV
* loop broken at the ota's INN (a gate): dc closed through lbrk, ac injected through cinj
vdd vdd 0 {vdd}
ibv ibv 0 250n
xdp vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=10u
ibp vbp 0 125n
vlo lo 0 0.2
xdr vbn vbn lo 0 sg13_lv_nmos w=4u l=1u
ibr vdd vbn 1.2u
xst dr vbn idis 0 sg13_lv_nmos w=4u l=1u
vdr dr 0 0.5
vc ich 0 0.5
vin vin0 0 0.025
rin vin0 vin 10k
xota vdd 0 vin inn g ibv ota
xvtoi vdd 0 g fb id vtoi
lbrk fb inn 1e6
cinj inn ac 1
vac ac 0 dc 0 ac 1
xmir vdd 0 id ich idis vbp vbn mirror
.control
set noaskquit
foreach vv 0.025 0.4
  alter vin dc = $vv
  ac dec 40 1 100meg
  let t = -v(fb)/v(inn)
  let tdb = db(t)
  let tph = 180*cph(t)/pi
  meas ac ugf when tdb=0 fall=1
  meas ac pha find tph when tdb=0 fall=1
  let q = tdb[0]
  let mv = $vv*1000
  echo "loop_gain_db_$&mv = $&q"
  if ugf > 0
    let pm = 180 + pha
    if pm > 180
      let pm = pm - 360
    end
    let u = ugf/1e3
    echo "ugf_khz_$&mv = $&u"
    echo "pm_deg_$&mv = $&pm"
  end
  destroy all
end
.endc
.end
