v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=VC}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VS}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VR}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=IDIS}
T {steering pair} -40 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IDIS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {weak inversion at 1.2 uA} 45 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MR l=1u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=VC}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=VR}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=IDIS}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
T {3.6u: idis 2 mv higher for the sinks at 400 mv, v_l - idis keeps 0.05 v past vdss at 25 mv;} 45 105 0 0 0.2 0.2 {}
T {replica MNDC (4u at I_T + I_X) in mirror: XD a little above IDIS} 45 125 0 0 0.2 0.2 {}
T {timing capacitor} 280 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CT model=cap_cmim w=53.5e-6 l=53.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=VC}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=VSS}
T {4.29 pF for dv = 0.2 v: about 164 kHz at 200 mV, tt} 365 -45 0 0 0.2 0.2 {}
