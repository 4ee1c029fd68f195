* loops: loop gain of the v-to-i loop and the reference loop, opened at each ota's inverting input

.include ../spice/pievfc.spice
.param vin=0.2 vref=0.4 code=32

vdd vdd 0 {vdd}
vvin vin_s 0 {vin}
rvin vin_s vin 10k
vvref vref_s 0 {vref}
rvref vref_s vref 10k
vt5 t5 0 {vdd}
vt0 t0 0 0

* the macro's blocks as in pievfc, with a series probe at each feedback input
vprobev innv fbv dc 0 ac 1
vprober innr fbr dc 0 ac 0
xotav vdd 0 vin innv gv ibv ota
xvtoi vdd 0 gv fbv id vtoi
xotar vdd 0 vref innr gr ibr ota
xthgen vdd 0 gr fbr vhr vlr t5 t0 t0 t0 t0 t0 ibv ibr ibc ibf ibo vbp vbn thgen
xmirror vdd 0 id vc idis vbp vbn mirror
xsteer vdd 0 vc vs vr idis steer
xwincomp vdd 0 vc vhr vlr vs vr fo ibc ibf ibo wincomp
xbuf fout fo vdd 0 sg13g2_buf_2
xw1 gv 0 cparasitic C=2f
xw2 fbv 0 cparasitic C=2f
xw3 gr 0 cparasitic C=2f
xw4 fbr 0 cparasitic C=2f
xw5 id 0 cparasitic C=2f
cload fout 0 10f

* the timing node held mid-window, so the comparator has one operating point
vhold vc 0 0.5

.control
save v(innv) v(fbv) v(innr) v(fbr)
ac dec 20 10 100meg
let tv = -v(fbv)/v(innv)
meas ac vtoi_ugf_hz when vdb(tv)=0 fall=1
let phv = 180 + cph(tv)*180/pi
meas ac vtoi_pm_deg find phv at=vtoi_ugf_hz
let dcv = vdb(tv)[0]
echo "vtoi_dc_gain_db = $&dcv"
alter vprobev ac=0
alter vprober ac=1
ac dec 20 10 100meg
let tr = -v(fbr)/v(innr)
meas ac thgen_ugf_hz when vdb(tr)=0 fall=1
let phr = 180 + cph(tr)*180/pi
meas ac thgen_pm_deg find phr at=thgen_ugf_hz
let dcr = vdb(tr)[0]
echo "thgen_dc_gain_db = $&dcr"
.endc

.end
