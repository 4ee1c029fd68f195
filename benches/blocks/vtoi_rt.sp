vtoi_rt: R_T of vtoi at -20, 27 and 85 C (follower off; names carry T + 100)
vdd vdd 0 {vdd}
vg g 0 0
vfb fb 0 0.4
xvtoi vdd 0 0 g fb vdd vdd vtoi
.control
set noaskquit
foreach t -20 27 85
  set temp = $t
  op
  let r = 0.4/(-i(vfb))/1e3
  if r > 0
    let tt = $t + 100
    echo "rt_kohm_at_$&tt = $&r"
  end
end
.endc
.end
