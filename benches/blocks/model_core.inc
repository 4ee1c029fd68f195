* the timing core of pievfc_core (spice/pievfc.spice) in its pins, without the V-to-I: the input ota and
* vtoi are left out, so the mirror input id is a node for a bench current in place of the follower's drain
* ibv, the input ota's bias pin, keeps only its wire load: its sink in thgen shares nothing but a gate

.subckt timing_core VDD VSS VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FO VC ID

* reference loop, thresholds and biases
xotar VDD VSS VREF FBR GR IBR ota
xthgen VDD VSS GR FBR VHR VLR TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBV IBR IBC IBO VBP PDR thgen

* timing node
xmirror VDD VSS ID VC IDIS VBP VR PDR mirror
xsteer VDD VSS VC VS VR IDIS steer
xwincomp VDD VSS VC VHR VLR VS VR FO IBC IBO wincomp

* wire loads between blocks
xw3 GR VSS cparasitic C=2f
xw4 FBR VSS cparasitic C=2f
xw5 ID VSS cparasitic C=2f
xw6 VC VSS cparasitic C=2f
xw7 IDIS VSS cparasitic C=2f
xw8 VS VSS cparasitic C=2f
xw9 VR VSS cparasitic C=2f
xw10 VHR VSS cparasitic C=2f
xw11 VLR VSS cparasitic C=2f
xw12 FO VSS cparasitic C=2f
xw13 IBV VSS cparasitic C=2f
xw14 IBR VSS cparasitic C=2f
xw15 IBC VSS cparasitic C=2f
xw17 IBO VSS cparasitic C=2f
xw18 VBP VSS cparasitic C=2f
xw20 PDR VSS cparasitic C=2f

.ends timing_core

* reference through 10 kOhm and 1 pF, trim code 32 and the output buffer with 10 fF, as in ../pins.inc; the
* flip-flop on fout is left out: behind the buffer it moves the period by 0.2 ppm (tt, 200 mV) and costs a
* third of the run's time
.param code=32
.include ../code.inc

vvref vref_s 0 {vref}
rvref vref_s vref 10k
cvref vref 0 1p

xc vdd 0 vref t5 t4 t3 t2 t1 t0 fo vc id timing_core
xbuf fout fo vdd 0 sg13g2_buf_2
cload fout 0 10f
