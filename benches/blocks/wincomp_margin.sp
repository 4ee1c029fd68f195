* wincomp_margin: static states at codes 0 and 63, VS-VR and saturation margins
.param vin=0.4 code=0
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
* VC forced: from 0 V to mid-window (charging), above V_H, back to mid-window (discharging)
vwa wa 0 pwl(0 0 2u 0 4u 1 10u 1 12u 0 14u 0 16u 1)
vwb wb 0 pwl(0 0 10u 0 12u 1 14u 1 16u 0)
bvc VCF 0 v=v(wa)*(v(xw.VH)+v(xw.VL))/2+v(wb)*(v(xw.VH)+0.15)
rvc VCF VC 1k
fch VDD VC vmt 1
fdis IDIS 0 vmt 2
xst VDD 0 VC VS VR IDIS steer
xw VDD 0 VC VHR VLR VS VR FO IBC IBF IBO wincomp
.tran 5n 22u
.control
set worst = 1
foreach cd 0 63
  alterparam code=$cd
  reset
  run
  let vsr=v(VS)-v(VR)
  meas tran vsr_chg find vsr at=9u
  meas tran vsr_dis find vsr at=21u
  meas tran vh find v(xw.VH) at=9u
  meas tran vl find v(xw.VL) at=9u
  meas tran idis_dis find v(IDIS) at=21u
  echo "vs_vr_chg_code$cd = $&vsr_chg"
  echo "vs_vr_dis_code$cd = $&vsr_dis"
  echo "v_h_code$cd = $&vh"
  echo "v_l_code$cd = $&vl"
  echo "idis_dis_code$cd = $&idis_dis"
  let margin = vl - idis_dis
  if margin < $worst
    set worst = "$&margin"
  end
end
echo "vl_idis_margin_v = $worst"
.endc
.end
