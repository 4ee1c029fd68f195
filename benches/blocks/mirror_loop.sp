* mirror_loop: closed-loop response of the mirror's local nd-ng loop in the whole converter
* an ac current into nd, read at the sink gate ng: ng/i = (1/gm_mnd) T/(1 + T), so the peak of
* |ng/i| over its low-frequency value is the loop's peaking (1.25 dB at a damping of 0.5)

.include ../fixture.inc

vdd vdd 0 {vdd}
vvin vin_s 0 {vin}

* the timing node held mid-window, so the comparator holds one state
vhold xdut.vc 0 0.5
iinj 0 xdut.xcore.xmirror.nd dc 0 ac 1

.control
save v(xdut.xcore.xmirror.ng)
ac dec 40 100 100meg
let z = abs(v(xdut.xcore.xmirror.ng))
let z0 = z[0]
let zmax = vecmax(z)
if z0 > 0
  let pk = 20*log10(zmax/z0)
  echo "peaking_db = $&pk"
  let z0m = z0*1e-6
  echo "ng_per_i_mohm = $&z0m"
end
.endc

.end
