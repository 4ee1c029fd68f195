* wincomp_osc: steer + wincomp oscillating with ideal I_T = 37.5n, 300n, 600n
.param code=32
.param kcode={0.7+0.6*code/64}
vdd VDD 0 {vdd}
* i_ref = vref/R19 in an 8-unit rppd string; biases are its halves, as thgen makes them
vref nref 0 {vref}
vmr nref nr0 0
xr19a nr0 nr1 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xr19b nr1 nr2 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xr19c nr2 nr3 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xr19d nr3 nr4 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xr19e nr4 nr5 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xr19f nr5 nr6 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xr19g nr6 nr7 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xr19h nr7 0 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
* window string: I_TH = k*I_REF into R_OFF (1 unit) + R_TH (6 units)
fth 0 VHR vmr {kcode}
xt1 VHR t1 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xt2 t1 t2 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xt3 t2 t3 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xt4 t3 t4 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xt5 t4 t5 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xt6 t5 VLR 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xt7 VLR 0 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
fbc1 IBC1 0 vmr 0.5
fbf1 IBF1 0 vmr 0.5
fbo1 IBO1 0 vmr 0.5
ich1 VDD VC1 37.5n
idis1 IDIS1 0 {2*37.5n}
xst1 VDD 0 VC1 VS1 VR1 IDIS1 steer
xw1 VDD 0 VC1 VHR VLR VS1 VR1 FO1 IBC1 IBF1 IBO1 wincomp
fbc2 IBC2 0 vmr 0.5
fbf2 IBF2 0 vmr 0.5
fbo2 IBO2 0 vmr 0.5
ich2 VDD VC2 300n
idis2 IDIS2 0 {2*300n}
xst2 VDD 0 VC2 VS2 VR2 IDIS2 steer
xw2 VDD 0 VC2 VHR VLR VS2 VR2 FO2 IBC2 IBF2 IBO2 wincomp
fbc3 IBC3 0 vmr 0.5
fbf3 IBF3 0 vmr 0.5
fbo3 IBO3 0 vmr 0.5
ich3 VDD VC3 600n
idis3 IDIS3 0 {2*600n}
xst3 VDD 0 VC3 VS3 VR3 IDIS3 steer
xw3 VDD 0 VC3 VHR VLR VS3 VR3 FO3 IBC3 IBF3 IBO3 wincomp
.ic v(VC1)=0.45 v(VC2)=0.45 v(VC3)=0.45
.tran 2n 140u
.control
run
let k = 1
foreach tag 37n5 300n 600n
  let t1=-1
  let t2=-1
  let tf=-1
  meas tran t1 when v(FO$&k)=0.5 rise=1 td=5u
  if t1 > 0
    meas tran t2 when v(FO$&k)=0.5 rise=1 td=$&t1
  end
  if t2 > 0
    meas tran tf when v(FO$&k)=0.5 fall=1 td=$&t1
  end
  if tf > 0
    let fk=1e-3/(t2-t1)
    let du=100*(tf-t1)/(t2-t1)
    echo "f_khz_$tag = $&fk"
    echo "duty_pct_$tag = $&du"
  end
  let k = k + 1
end
.endc
.end
