* wincomp_delay: steer + wincomp oscillating at the corner's 400 mV slope
.param vin=0.4 code=32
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
fbc IBC 0 vmr 0.5
fbf IBF 0 vmr 0.5
fbo IBO 0 vmr 0.5
* window string: I_TH = k*I_REF into R_OFF (1 unit) + R_TH (6 units)
fth 0 VHR vmr {kcode}
xt1 VHR t1 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xt2 t1 t2 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xt3 t2 t3 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xt4 t3 t4 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xt5 t4 t5 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xt6 t5 VLR 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xt7 VLR 0 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
* I_T = vin/R_T, R_T = 620k rppd + 47k rhigh as planned
vin nin 0 {vin}
vmt nin ni0 0
xrt1 ni0 ni1 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xrt2 ni1 ni2 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xrt3 ni2 ni3 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xrt4 ni3 ni4 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xrt5 ni4 ni5 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xrt6 ni5 ni6 0 rppd w=1e-6 l=384.3e-6 m=1 b=0
xrt7 ni6 ni7 0 rppd w=1e-6 l=76.9e-6 m=1 b=0
xrt8 ni7 0 0 rhigh w=1e-6 l=34.6e-6 m=1 b=0
fch VDD VC vmt 1
fdis IDIS 0 vmt 2
xst VDD 0 VC VS VR IDIS steer
xw VDD 0 VC VHR VLR VS VR FO IBC IBF IBO wincomp
.ic v(VC)=0
.tran 0.5n 22u
.control
run
let vsr=v(VS)-v(VR)
let dh=v(VC)-v(xw.VH)
let dl=v(VC)-v(xw.VL)
let tch=-1
let tsh=-1
let tcl=-1
let tsl=-1
meas tran tch when dh=0 rise=1 td=12u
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
  let dup=(tsh-tch)*1e9
  let ddn=(tsl-tcl)*1e9
  let dmean=(dup+ddn)/2
  meas tran vshi find vsr at=$&tch
  meas tran vslo find vsr at=$&tcl
  let itn=-i(vmt)[0]*1e9
  echo "delay_up_ns = $&dup"
  echo "delay_dn_ns = $&ddn"
  echo "delay_ns = $&dmean"
  echo "vs_swing_hi = $&vshi"
  echo "vs_swing_lo = $&vslo"
  echo "i_t_na = $&itn"
end
.endc
.end
