thgen dc: reference current, window at codes 0 31 32 63, bias sinks, dnl at 31/32
* reference ota in the loop, vref through 10k, bias pins into pmos diodes
.subckt refl VDD VREFS T5 T4 T3 T2 T1 T0 VHR VLR IBV IBC IBF IBO IBV_lo IBC_hi
rr VREFS VREF_i 10k
xota VDD 0 VREF_i FB G IBRA ota
vibr IBR IBRA 0
vown VDD VDDT 0
xth VDDT 0 G FB VHR VLR T5 T4 T3 T2 T1 T0 IBV IBR IBC IBF IBO VBP VBN thgen
.ends
.subckt rxd VDD IB
xd IB IB VDD VDD sg13_lv_pmos w=4u l=8u ng=1
.ends

.param code=32
vdd VDD 0 {vdd}
vr VREFS 0 {vref}
* one copy stepped through codes 0 31 32 63 by alterparam (keeps its mismatch draw)
vt5 T5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt4 T4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 T3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 T2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 T0 0 {vdd*(code-2*floor(code/2))}
xc VDD VREFS T5 T4 T3 T2 T1 T0 h l a b c d 0 0 refl
* bias pins through ammeters
vav a ad 0
vac b bd 0
vaf c cd 0
vao d dd 0
xr0 VDD ad rxd
xr1 VDD bd rxd
xr2 VDD cd rxd
xr3 VDD dd rxd
* compliance copy at code 32: ibv pin held at 0.6, 0.15, vdd-0.3 v (vsel 0 1 2)
.param vsel=0
xcc VDD VREFS VDD 0 0 0 0 0 hc lc ac bc cc dc 0 0 refl
vlo ac 0 {vsel==2 ? vdd-0.3 : (vsel==1 ? 0.15 : 0.6)}
xr4 VDD bc rxd
xr5 VDD cc rxd
xr6 VDD dc rxd

.control
op
let i_ref_na = @n.xc.xth.xmf.nsg13_lv_nmos[ids]*1e9
let vlr_32 = v(l)
let vhr_32 = v(h)
let dv_32 = v(h)-v(l)
set dv32 = "$&dv_32"
let ibv_na = -i(vav)*1e9
let ibr_na = -i(v.xc.vibr)*1e9
let ibc_na = -i(vac)*1e9
let ibf_na = -i(vaf)*1e9
let ibo_na = -i(vao)*1e9
set ib_mid = "$&i(vlo)"
let vbp_v = v(xc.vbp)
let vbn_v = v(xc.vbn)
let vdd_vbp_v = v(vdd) - v(xc.vbp)
let i_own_ua = i(v.xc.vown)*1e6
let g_v = v(xc.g)
let pd_v = v(xc.xth.pd)
let su_sx_mv = v(xc.xth.sx)*1e3
let su_pa = @n.xc.xth.xmsu3.nsg13_lv_nmos[ids]*1e12
let supd_pa = @n.xc.xth.xmsu6.nsg13_lv_pmos[ids]*1e12
print i_ref_na vlr_32 vhr_32 dv_32
print ibv_na ibr_na ibc_na ibf_na ibo_na vbp_v vbn_v vdd_vbp_v
print i_own_ua g_v pd_v su_sx_mv su_pa supd_pa
alterparam vsel=1
reset
op
let ib_015v_pct = (i(vlo)/$ib_mid - 1)*100
print ib_015v_pct
alterparam vsel=2
reset
op
let ib_hi_pct = (i(vlo)/$ib_mid - 1)*100
print ib_hi_pct
alterparam vsel=0
alterparam code=31
reset
op
let dv_31 = v(h)-v(l)
set dv31 = "$&dv_31"
print dv_31
alterparam code=0
reset
op
let vlr_0 = v(l)
let vhr_0 = v(h)
let dv_0 = v(h)-v(l)
set dv0 = "$&dv_0"
let off_leak_pa = (@n.xc.xth.xmsa0.nsg13_lv_pmos[ids]+@n.xc.xth.xmsa1.nsg13_lv_pmos[ids]+@n.xc.xth.xmsa2.nsg13_lv_pmos[ids]+@n.xc.xth.xmsa3.nsg13_lv_pmos[ids]+@n.xc.xth.xmsa4.nsg13_lv_pmos[ids]+@n.xc.xth.xmsa5.nsg13_lv_pmos[ids])*1e12
print vlr_0 vhr_0 dv_0 off_leak_pa
alterparam code=63
reset
op
let vlr_63 = v(l)
let vhr_63 = v(h)
let dv_63 = v(h)-v(l)
let k_0 = $dv0 / $dv32
let k_63 = dv_63 / $dv32
let lsb_mv = (dv_63 - $dv0)/63*1e3
let dnl_31_32 = ( $dv32 - $dv31 )*1e3/lsb_mv - 1
print vlr_63 vhr_63 dv_63 k_0 k_63 lsb_mv dnl_31_32
.endc
.end
