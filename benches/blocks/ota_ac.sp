ota_ac: open-loop gain, UGF and output range of the OTA (INP 0.2 V)
vdd vdd 0 {vdd}
ibv ib 0 250n
vinp inp 0 dc 0.2 ac 1
* dc feedback from out to inn: ideal buffer, level shift, large l; inn ac-grounded
ebuf outb 0 out 0 1
vsh outb fbk 0.4
lbig fbk inn 1e6
cbig inn 0 1
xota vdd 0 inp inn out ib ota
* load: compensation cap and follower gate as in vtoi
cl out 0 1.5p
* open-loop copy for the output range
vinp2 inp2 0 0.2
vinn2 inn2 0 0.2
xota2 vdd 0 inp2 inn2 out2 ib2 ota
ibv2 ib2 0 250n
.control
set noaskquit
foreach sh 0.05 0.40 0.70
  alter vsh dc = $sh
  let tag = ($sh + 0.2)*1000
  op
  let vo = v(out)*1000
  set vout = "$&vo"
  ac dec 20 0.1 100meg
  let a = db(v(out))
  let q = a[0]
  meas ac ugf when a=0 fall=1
  if q > 0
    echo "out_mv_$&tag = $vout"
    echo "a0_db_$&tag = $&q"
  end
  if ugf > 0
    let u = ugf/1e3
    echo "ugf_khz_$&tag = $&u"
  end
  destroy all
end
dc vinp2 0.19 0.21 0.00001
let g = deriv(v(out2))
let gdb = db(abs(g)+1e-9)
meas dc out_min min v(out2)
meas dc out_max max v(out2)
meas dc out_lo_40db find v(out2) when gdb=40 cross=1
meas dc out_hi_40db find v(out2) when gdb=40 cross=last
echo "out_min = $&out_min"
echo "out_max = $&out_max"
if out_hi_40db > out_lo_40db
  echo "out_lo_40db = $&out_lo_40db"
  echo "out_hi_40db = $&out_hi_40db"
end
op
let q = -i(vdd)*1e6/2
echo "supply_ua_each = $&q"
.endc
.end
