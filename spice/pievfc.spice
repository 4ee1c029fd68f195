* pievfc: voltage-to-frequency converter macro

* core with the timing node as a port, so block benches can hold it
.subckt pievfc_core VDD VSS VIN VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FO VC

* input v-to-i loop
xotav VDD VSS FBV VIN AV IBV ota
xvtoi VDD VSS AV GV FBV ID IBV vtoi

* reference loop, thresholds and biases
xotar VDD VSS VREF FBR GR IBR ota
xthgen VDD VSS GR FBR VHR VLR TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBV IBR IBC IBO VBP PDR thgen

* timing node
xmirror VDD VSS ID VC IDIS VBP VR PDR mirror
xsteer VDD VSS VC VS VR IDIS steer
xwincomp VDD VSS VC VHR VLR VS VR FO IBC IBO wincomp

* wire loads between blocks
xw1 GV VSS cparasitic C=2f
xw2 FBV VSS cparasitic C=2f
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
xw19 AV VSS cparasitic C=2f

.ends pievfc_core

.subckt pievfc VDD VSS VIN VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FOUT
xcore VDD VSS VIN VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FO VC pievfc_core
xbuf FOUT FO VDD VSS sg13g2_buf_2
.ends pievfc
