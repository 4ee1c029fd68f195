v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=IIN}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ICH}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=IDIS}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VBP}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VBN}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPI l=12u w=48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IIN}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=YI}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPIC l=4u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=YI}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=IIN}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPO l=12u w=48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=IIN}
C {lab_pin.sym} 220 -270 0 1 {name=l11 lab=YO}
C {lab_pin.sym} 220 -300 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MPOC l=4u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l13 lab=YO}
C {lab_pin.sym} 180 -150 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 220 -120 0 1 {name=l15 lab=ICH}
C {lab_pin.sym} 220 -150 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP3 l=12u w=48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l18 lab=IIN}
C {lab_pin.sym} 420 -270 0 1 {name=l19 lab=Y3}
C {lab_pin.sym} 420 -300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP3C l=4u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l21 lab=Y3}
C {lab_pin.sym} 380 -150 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 420 -120 0 1 {name=l23 lab=ND}
C {lab_pin.sym} 420 -150 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=MNDC l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l25 lab=ND}
C {lab_pin.sym} 380 50 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 420 80 0 1 {name=l27 lab=XD}
C {lab_pin.sym} 420 50 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MND l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=XD}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=NG}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=MNF l=30u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 20 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 180 50 0 0 {name=l34 lab=ND}
C {lab_pin.sym} 220 80 0 1 {name=l35 lab=NG}
C {lab_pin.sym} 220 50 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNK l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l37 lab=NG}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=NG}
C {lab_pin.sym} 220 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 -40 0 0 {name=CF model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -70 0 0 {name=l41 lab=ND}
C {lab_pin.sym} 100 -10 0 0 {name=l42 lab=NG}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNS1 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l43 lab=IDIS}
C {lab_pin.sym} 580 200 0 0 {name=l44 lab=NG}
C {lab_pin.sym} 620 230 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNS2 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l47 lab=IDIS}
C {lab_pin.sym} 780 200 0 0 {name=l48 lab=NG}
C {lab_pin.sym} 820 230 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l51 lab=IIN}
C {lab_pin.sym} 1000 330 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 300 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1080 270 0 0 {name=l53 lab=YI}
C {lab_pin.sym} 1080 330 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1160 300 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1160 270 0 0 {name=l55 lab=YO}
C {lab_pin.sym} 1160 330 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 300 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1240 270 0 0 {name=l57 lab=Y3}
C {lab_pin.sym} 1240 330 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1320 300 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l59 lab=ND}
C {lab_pin.sym} 1320 330 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 300 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l61 lab=XD}
C {lab_pin.sym} 1400 330 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1480 300 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1480 270 0 0 {name=l63 lab=NG}
C {lab_pin.sym} 1480 330 0 0 {name=l64 lab=VSS}
T {i_t mirror: matched units, lv cascode on vbp} -60 -370 0 0 0.2 0.2 {}
T {input vsg keeps iin >= vin + 0.1} -60 -350 0 0 0.2 0.2 {}
T {48u/12u and 32u/4u, weak inversion; 72u/12u raised vsg (wide-device vt) and cost the follower its vds} -60 -90 0 0 0.2 0.2 {}
T {vbp from thgen's diode, lowered by mnv as i_t grows} -60 -70 0 0 0.2 0.2 {}
T {replica of steer mr: 4u at i_t + i_x against 3.6u at 2 i_t:} 440 0 0 0 0.2 0.2 {}
T {xd slightly above idis, mnd saturated} 440 20 0 0 0.2 0.2 {}
T {level shift: mndc saturated at 25 mv, ff; nd low enough for mp3c at ss, 400 mv} 100 -10 0 0 0.2 0.2 {}
T {follower bias (i_t + i_x)/2} 100 270 0 0 0.2 0.2 {}
T {bypasses follower pole} 20 -60 0 0 0.2 0.2 {}
T {two unit sinks 8u/8u: vdss 0.145 v at ff,} 560 270 0 0 0.2 0.2 {}
T {mr cascodes them, idis 0.17 .. 0.28 v} 560 290 0 0 0.2 0.2 {}
T {wire load estimates} 1000 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 50 0 0 {name=MNV l=8u w=0.875u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 20 0 1 {name=l200 lab=VBP}
C {lab_pin.sym} 980 50 0 0 {name=l201 lab=NG}
C {lab_pin.sym} 1020 80 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 1020 50 0 1 {name=l203 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=MXD l=20u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 1180 -150 0 0 {name=l205 lab=PD}
C {lab_pin.sym} 1220 -120 0 1 {name=l206 lab=XD}
C {lab_pin.sym} 1220 -150 0 1 {name=l207 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MXS l=20u w=8.5u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 1380 -150 0 0 {name=l209 lab=PD}
C {lab_pin.sym} 1420 -120 0 1 {name=l210 lab=IDIS}
C {lab_pin.sym} 1420 -150 0 1 {name=l211 lab=VDD}
T {copy of i_t + i_x into vbp's diode: the cascodes' gate} 960 100 0 0 0.2 0.2 {}
T {falls as i_t grows, so mpoc keeps its margin at 25 mv, 85 c} 960 120 0 0 0.2 0.2 {}
T {floor i_x, 8 pd fingers (39 nA): mnd and the sinks carry} 1160 -230 0 0 0.2 0.2 {}
T {i_t + i_x, so ng stays above the sinks' vgs = 0 leakage} 1160 -210 0 0 0.2 0.2 {}
T {at 25 mv, ff; 17 fingers give 2 i_x back to idis and one more, so at zero input no net current leaves vc} 1160 -190 0 0 0.2 0.2 {}
