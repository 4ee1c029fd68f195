* wincomp_delay: decision delays in the whole converter at 400 mV, codes 32, 0 and 63 in one run
* v_h and v_l are the threshold nets vhr and vlr at the comparator inputs

.include ../pins.inc
.param vin=0.4

vdd vdd 0 pwl(0 0 1u {vdd})
vvin vin_s 0 {vin}

* code 32 to 24 us, code 0 to 36 us, code 63 after
vt5 t5 0 pwl(0 {vdd} 24u {vdd} 24.01u 0 36u 0 36.01u {vdd})
vt4 t4 0 pwl(0 0 36u 0 36.01u {vdd})
vt3 t3 0 pwl(0 0 36u 0 36.01u {vdd})
vt2 t2 0 pwl(0 0 36u 0 36.01u {vdd})
vt1 t1 0 pwl(0 0 36u 0 36.01u {vdd})
vt0 t0 0 pwl(0 0 36u 0 36.01u {vdd})

.control
save v(xdut.vc) v(xdut.xcore.vs) v(xdut.xcore.vr) v(xdut.xcore.vhr) v(xdut.xcore.vlr)
tran 50n 50u
let vsr = v(xdut.xcore.vs) - v(xdut.xcore.vr)
let dh = v(xdut.vc) - v(xdut.xcore.vhr)
let dl = v(xdut.vc) - v(xdut.xcore.vlr)
set worst = -1
set worstcode = -1
* each code: the first whole decision pair from 6 us after the code is set
foreach code 32 0 63
  if $code = 32
    set from = 16u
  end
  if $code = 0
    set from = 30u
  end
  if $code = 63
    set from = 42u
  end
  let tch = -1
  let tsh = -1
  let tcl = -1
  let tsl = -1
  meas tran tch when dh=0 rise=1 td=$from
  if tch > 0
    meas tran tsh when vsr=0 fall=1 td=$&tch
  end
  if tsh > 0
    meas tran tcl when dl=0 fall=1 td=$&tsh
  end
  if tcl > 0
    meas tran tsl when vsr=0 rise=1 td=$&tcl
  end
  if tsl > 0
    let up = (tsh - tch)*1e9
    let dn = (tsl - tcl)*1e9
    echo "delay_up_ns_$code = $&up"
    echo "delay_dn_ns_$code = $&dn"
    if $code = 32
      let mean = (up + dn)/2
      echo "delay_ns = $&mean"
    end
    let most = max(up, dn)
    if most > $worst
      set worst = "$&most"
      set worstcode = $code
      set worstup = "$&up"
      set worstdn = "$&dn"
    end
  end
end
if $worstcode >= 0
  echo "worst_code = $worstcode"
  echo "delay_up_worst_ns = $worstup"
  echo "delay_dn_worst_ns = $worstdn"
end
.endc

.end
