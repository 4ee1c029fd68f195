* wincomp_osc: the timing node oscillating in the whole converter at 400, 200 and 25 mV (i_t about 600, 300, 37.5 nA)
* each level: a partial period, one dropped, one measured at the comparator output fo; the edges
* are counted from the level's start, since a search from an edge's own time can find that edge again

.include ../fixture.inc

vdd vdd 0 pwl(0 0 1u {vdd})
vvin vin_s 0 pwl(0 0.4 32u 0.4 32.01u 0.2 58u 0.2 58.01u 0.025 250u 0.025)

.control
save v(xdut.fo) v(vdd)
tran 50n 250u
foreach level 400 200 25
  if $level = 400
    set from = 20u
  end
  if $level = 200
    set from = 32u
  end
  if $level = 25
    set from = 58u
  end
  let t0 = -1
  let t1 = -1
  let t2 = -1
  let tf = -1
  meas tran t0 when v(xdut.fo)=0.6 rise=1 td=$from
  if t0 > 0
    meas tran t1 when v(xdut.fo)=0.6 rise=2 td=$from
  end
  if t1 > 0
    meas tran t2 when v(xdut.fo)=0.6 rise=3 td=$from
  end
  if t2 > 0
    meas tran tf when v(xdut.fo)=0.6 fall=1 td=$&t1
  end
  if tf > 0
    let fk = 1e-3/(t2 - t1)
    let du = 100*(tf - t1)/(t2 - t1)
    echo "f_khz_$level = $&fk"
    echo "duty_pct_$level = $&du"
  end
end
.endc

.end
