* thgen_dc: reference current, window at codes 0 31 32 63, bias sinks and dnl at 31/32, in the whole converter
* the bias sinks load the real ota and wincomp bias diodes; a second macro has its ibv pin held for compliance

.include ../fixture.inc
.param vin=0.2 vsel=0

vdd vdd 0 {vdd}
vvin vin_s 0 {vin}

* the timing node held mid-window, so the comparator has one operating point
vhold xdut.vc 0 0.5

* compliance copy at code 32: ibv held at 0.6, 0.15 and vdd - 0.3 V (vsel 0 1 2)
xcopy vdd 0 vin vref vdd 0 0 0 0 0 fcopy pievfc
vhold2 xcopy.vc 0 0.5
vlo xcopy.xcore.ibv 0 {vsel==2 ? vdd-0.3 : (vsel==1 ? 0.15 : 0.6)}

.control
op
let i_ref_na = @n.xdut.xcore.xthgen.xmf.nsg13_lv_nmos[ids]*1e9
let vlr_32 = v(xdut.xcore.vlr)
let vhr_32 = v(xdut.xcore.vhr)
let dv_32 = v(xdut.xcore.vhr) - v(xdut.xcore.vlr)
set dv32 = "$&dv_32"
let ibv_na = @n.xdut.xcore.xthgen.xmb1.nsg13_lv_nmos[ids]*1e9
let ibr_na = @n.xdut.xcore.xthgen.xmb2.nsg13_lv_nmos[ids]*1e9
let ibc_na = @n.xdut.xcore.xthgen.xmb3.nsg13_lv_nmos[ids]*1e9
let ibo_na = @n.xdut.xcore.xthgen.xmb5.nsg13_lv_nmos[ids]*1e9
let ib0 = @n.xcopy.xcore.xthgen.xmb1.nsg13_lv_nmos[ids]
set ib_mid = "$&ib0"
let vbp_v = v(xdut.xcore.vbp)
let vdd_vbp_v = v(vdd) - v(xdut.xcore.vbp)
let ibv_pin_v = v(xdut.xcore.ibv)
let ibc_pin_v = v(xdut.xcore.ibc)
print i_ref_na vlr_32 vhr_32 dv_32
print ibv_na ibr_na ibc_na ibo_na vbp_v vdd_vbp_v ibv_pin_v ibc_pin_v
alterparam vsel=1
reset
op
let ib_015v_pct = (@n.xcopy.xcore.xthgen.xmb1.nsg13_lv_nmos[ids]/$ib_mid - 1)*100
print ib_015v_pct
alterparam vsel=2
reset
op
let ib_hi_pct = (@n.xcopy.xcore.xthgen.xmb1.nsg13_lv_nmos[ids]/$ib_mid - 1)*100
print ib_hi_pct
alterparam vsel=0
alterparam code=31
reset
op
let dv_31 = v(xdut.xcore.vhr) - v(xdut.xcore.vlr)
set dv31 = "$&dv_31"
print dv_31
alterparam code=0
reset
op
let vlr_0 = v(xdut.xcore.vlr)
let vhr_0 = v(xdut.xcore.vhr)
let dv_0 = v(xdut.xcore.vhr) - v(xdut.xcore.vlr)
set dv0 = "$&dv_0"
print vlr_0 vhr_0 dv_0
alterparam code=63
reset
op
let vlr_63 = v(xdut.xcore.vlr)
let vhr_63 = v(xdut.xcore.vhr)
let dv_63 = v(xdut.xcore.vhr) - v(xdut.xcore.vlr)
let k_0 = $dv0 / $dv32
let k_63 = dv_63 / $dv32
let lsb_mv = (dv_63 - $dv0)/63*1e3
let dnl_31_32 = ( $dv32 - $dv31 )*1e3/lsb_mv - 1
print vlr_63 vhr_63 dv_63 k_0 k_63 lsb_mv dnl_31_32
.endc

.end
