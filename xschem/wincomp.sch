v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=VC}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VHR}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VLR}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VS}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=VR}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=FO}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=IBC}
C {iopin.sym} -300 0 0 0 {name=p11 lab=IBO}
T {bias pins} -40 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=IBC}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBC}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {pin diodes, 250 nA} 45 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPO l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=IBO}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=IBO}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VDD}
T {bias switch} 280 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPSB l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l33 lab=NBS}
C {lab_pin.sym} 300 0 0 0 {name=l34 lab=IBC}
C {lab_pin.sym} 340 -30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 160 0 0 {name=MNSB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 130 0 1 {name=l37 lab=NBS}
C {lab_pin.sym} 300 160 0 0 {name=l38 lab=NBS}
C {lab_pin.sym} 340 190 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 340 160 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 320 0 0 {name=MSWT1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 1 {name=l41 lab=SW}
C {lab_pin.sym} 300 320 0 0 {name=l42 lab=NBS}
C {lab_pin.sym} 340 350 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 340 320 0 1 {name=l44 lab=VSS}
T {tail 3 x 250 nA: sets t_d; 2u/2u units saturated down to VR = 0.49 V (ss)} 365 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=MSWT2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 450 0 1 {name=l45 lab=SW}
C {lab_pin.sym} 300 480 0 0 {name=l46 lab=NBS}
C {lab_pin.sym} 340 510 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 340 480 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 480 0 0 {name=MSWT3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 450 0 1 {name=l305 lab=SW}
C {lab_pin.sym} 140 480 0 0 {name=l306 lab=NBS}
C {lab_pin.sym} 180 510 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 180 480 0 1 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 640 0 0 {name=MS1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 610 0 1 {name=l49 lab=NS1}
C {lab_pin.sym} 300 640 0 0 {name=l50 lab=VS}
C {lab_pin.sym} 340 670 0 1 {name=l51 lab=SW}
C {lab_pin.sym} 340 640 0 1 {name=l52 lab=VSS}
T {on when VS high} 365 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=MS2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 1 {name=l53 lab=PBP}
C {lab_pin.sym} 300 800 0 0 {name=l54 lab=VR}
C {lab_pin.sym} 340 830 0 1 {name=l55 lab=SW}
C {lab_pin.sym} 340 800 0 1 {name=l56 lab=VSS}
T {on when VS low} 365 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 960 0 0 {name=MP1D l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 990 0 1 {name=l57 lab=NS1}
C {lab_pin.sym} 300 960 0 0 {name=l58 lab=NS1}
C {lab_pin.sym} 340 930 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 340 960 0 1 {name=l60 lab=VDD}
T {wide: MS1 drain headroom} 365 915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1120 0 0 {name=MP1M l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1150 0 1 {name=l61 lab=NS2}
C {lab_pin.sym} 300 1120 0 0 {name=l62 lab=NS1}
C {lab_pin.sym} 340 1090 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 340 1120 0 1 {name=l64 lab=VDD}
T {fold to nmos tail} 365 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1280 0 0 {name=MN2D l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1250 0 1 {name=l65 lab=NS2}
C {lab_pin.sym} 300 1280 0 0 {name=l66 lab=NS2}
C {lab_pin.sym} 340 1310 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 340 1280 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1440 0 0 {name=MPPD l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1470 0 1 {name=l69 lab=PBP}
C {lab_pin.sym} 300 1440 0 0 {name=l70 lab=PBP}
C {lab_pin.sym} 340 1410 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 340 1440 0 1 {name=l72 lab=VDD}
T {input stages} 600 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MTN l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l79 lab=TN}
C {lab_pin.sym} 620 0 0 0 {name=l80 lab=NS2}
C {lab_pin.sym} 660 30 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l82 lab=VSS}
T {nmos tail, charging} 685 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 160 0 0 {name=M1A l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 130 0 1 {name=l83 lab=NU}
C {lab_pin.sym} 620 160 0 0 {name=l84 lab=VHR}
C {lab_pin.sym} 660 190 0 1 {name=l85 lab=TN}
C {lab_pin.sym} 660 160 0 1 {name=l86 lab=VSS}
T {decides at V_H} 685 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 320 0 0 {name=M1B l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 1 {name=l87 lab=N1B}
C {lab_pin.sym} 620 320 0 0 {name=l88 lab=VC}
C {lab_pin.sym} 660 350 0 1 {name=l89 lab=TN}
C {lab_pin.sym} 660 320 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 480 0 0 {name=MTP l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 510 0 1 {name=l91 lab=TP}
C {lab_pin.sym} 620 480 0 0 {name=l92 lab=PBP}
C {lab_pin.sym} 660 450 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 660 480 0 1 {name=l94 lab=VDD}
T {pmos tail 1.5x, discharging: balances the edges (extracted)} 685 435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 640 0 0 {name=M2C l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 670 0 1 {name=l95 lab=N2C}
C {lab_pin.sym} 620 640 0 0 {name=l96 lab=VC}
C {lab_pin.sym} 660 610 0 1 {name=l97 lab=TP}
C {lab_pin.sym} 660 640 0 1 {name=l98 lab=TP}
T {decides at V_L} 685 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=M2D l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 830 0 1 {name=l99 lab=ND}
C {lab_pin.sym} 620 800 0 0 {name=l100 lab=VLR}
C {lab_pin.sym} 660 770 0 1 {name=l101 lab=TP}
C {lab_pin.sym} 660 800 0 1 {name=l102 lab=TP}
T {own well: headroom} 685 755 0 0 0.2 0.2 {}
T {up path (pmos mirrors)} 920 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPU l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l107 lab=NU}
C {lab_pin.sym} 940 0 0 0 {name=l108 lab=NU}
C {lab_pin.sym} 980 -30 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l110 lab=VDD}
T {short L: low C on Y} 1005 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 160 0 0 {name=MPUK1 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l111 lab=Y}
C {lab_pin.sym} 940 160 0 0 {name=l112 lab=NU}
C {lab_pin.sym} 980 130 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 980 160 0 1 {name=l114 lab=VDD}
T {x4 into Y} 1005 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 320 0 0 {name=MPUK2 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 350 0 1 {name=l115 lab=Y}
C {lab_pin.sym} 940 320 0 0 {name=l116 lab=NU}
C {lab_pin.sym} 980 290 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 980 320 0 1 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 480 0 0 {name=MPUK3 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 510 0 1 {name=l119 lab=Y}
C {lab_pin.sym} 940 480 0 0 {name=l120 lab=NU}
C {lab_pin.sym} 980 450 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 980 480 0 1 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 640 0 0 {name=MPUK4 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 670 0 1 {name=l123 lab=Y}
C {lab_pin.sym} 940 640 0 0 {name=l124 lab=NU}
C {lab_pin.sym} 980 610 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 980 640 0 1 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=MPB l=1u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 830 0 1 {name=l127 lab=N1B}
C {lab_pin.sym} 940 800 0 0 {name=l128 lab=N1B}
C {lab_pin.sym} 980 770 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 980 800 0 1 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 960 0 0 {name=MPBM l=1u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 990 0 1 {name=l131 lab=ND}
C {lab_pin.sym} 940 960 0 0 {name=l132 lab=N1B}
C {lab_pin.sym} 980 930 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 980 960 0 1 {name=l134 lab=VDD}
T {I_b folded to down: sets the V_H trip offset, 4x area} 1005 915 0 0 0.2 0.2 {}
T {down path (cascoded nmos)} 1240 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MNC l=1u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l141 lab=NCM}
C {lab_pin.sym} 1260 0 0 0 {name=l142 lab=N2C}
C {lab_pin.sym} 1300 30 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l144 lab=VSS}
T {cascodes: nmos DIBL} 1325 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 160 0 0 {name=MNCC l=1u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 130 0 1 {name=l145 lab=N2C}
C {lab_pin.sym} 1260 160 0 0 {name=l146 lab=VBC}
C {lab_pin.sym} 1300 190 0 1 {name=l147 lab=NCM}
C {lab_pin.sym} 1300 160 0 1 {name=l148 lab=VSS}
T {is +30% over 0.35 V} 1325 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 320 0 0 {name=MNCM l=1u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 290 0 1 {name=l149 lab=NUM}
C {lab_pin.sym} 1260 320 0 0 {name=l150 lab=N2C}
C {lab_pin.sym} 1300 350 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1300 320 0 1 {name=l152 lab=VSS}
T {I_c folded to up: sets the V_L trip offset, 4x area} 1325 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 480 0 0 {name=MNCMC l=1u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 1 {name=l153 lab=NU}
C {lab_pin.sym} 1260 480 0 0 {name=l154 lab=VBC}
C {lab_pin.sym} 1300 510 0 1 {name=l155 lab=NUM}
C {lab_pin.sym} 1300 480 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 640 0 0 {name=MND l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 610 0 1 {name=l157 lab=NDM}
C {lab_pin.sym} 1260 640 0 0 {name=l158 lab=ND}
C {lab_pin.sym} 1300 670 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1300 640 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 800 0 0 {name=MNDC l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l161 lab=ND}
C {lab_pin.sym} 1260 800 0 0 {name=l162 lab=VBC}
C {lab_pin.sym} 1300 830 0 1 {name=l163 lab=NDM}
C {lab_pin.sym} 1300 800 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 960 0 0 {name=MPCB l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 990 0 1 {name=l165 lab=VBC}
C {lab_pin.sym} 1260 960 0 0 {name=l166 lab=IBC}
C {lab_pin.sym} 1300 930 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 1300 960 0 1 {name=l168 lab=VDD}
T {cascode bias} 1325 915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1120 0 0 {name=MNCB l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1090 0 1 {name=l169 lab=VBC}
C {lab_pin.sym} 1260 1120 0 0 {name=l170 lab=VBC}
C {lab_pin.sym} 1300 1150 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 1300 1120 0 1 {name=l172 lab=VSS}
T {0.15u/10u: keeps the fold mirrors 50 mV past vdss at ss} 1325 1075 0 0 0.2 0.2 {}
T {down x4 into Y} 1560 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNDK1 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l179 lab=YM}
C {lab_pin.sym} 1580 0 0 0 {name=l180 lab=ND}
C {lab_pin.sym} 1620 30 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 160 0 0 {name=MNDK2 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l183 lab=YM}
C {lab_pin.sym} 1580 160 0 0 {name=l184 lab=ND}
C {lab_pin.sym} 1620 190 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1620 160 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=MNDK3 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l187 lab=YM}
C {lab_pin.sym} 1580 320 0 0 {name=l188 lab=ND}
C {lab_pin.sym} 1620 350 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 1620 320 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MNDK4 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l191 lab=YM}
C {lab_pin.sym} 1580 480 0 0 {name=l192 lab=ND}
C {lab_pin.sym} 1620 510 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1620 480 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 640 0 0 {name=MNDKC1 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 610 0 1 {name=l195 lab=Y}
C {lab_pin.sym} 1580 640 0 0 {name=l196 lab=VBC}
C {lab_pin.sym} 1620 670 0 1 {name=l197 lab=YM}
C {lab_pin.sym} 1620 640 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MNDKC2 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l199 lab=Y}
C {lab_pin.sym} 1580 800 0 0 {name=l200 lab=VBC}
C {lab_pin.sym} 1620 830 0 1 {name=l201 lab=YM}
C {lab_pin.sym} 1620 800 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=MNDKC3 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l203 lab=Y}
C {lab_pin.sym} 1580 960 0 0 {name=l204 lab=VBC}
C {lab_pin.sym} 1620 990 0 1 {name=l205 lab=YM}
C {lab_pin.sym} 1620 960 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1120 0 0 {name=MNDKC4 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1090 0 1 {name=l207 lab=Y}
C {lab_pin.sym} 1580 1120 0 0 {name=l208 lab=VBC}
C {lab_pin.sym} 1620 1150 0 1 {name=l209 lab=YM}
C {lab_pin.sym} 1620 1120 0 1 {name=l210 lab=VSS}
T {decision, FO, VS} 1880 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MI1P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 30 0 1 {name=l211 lab=YB}
C {lab_pin.sym} 1900 0 0 0 {name=l212 lab=Y}
C {lab_pin.sym} 1940 -30 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1940 0 0 1 {name=l214 lab=VDD}
T {small: Y load} 1965 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 160 0 0 {name=MI1N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 130 0 1 {name=l215 lab=YB}
C {lab_pin.sym} 1900 160 0 0 {name=l216 lab=Y}
C {lab_pin.sym} 1940 190 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 1940 160 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 320 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 350 0 1 {name=l219 lab=FO}
C {lab_pin.sym} 1900 320 0 0 {name=l220 lab=YB}
C {lab_pin.sym} 1940 290 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 1940 320 0 1 {name=l222 lab=VDD}
T {FO high while charging} 1965 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 480 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 450 0 1 {name=l223 lab=FO}
C {lab_pin.sym} 1900 480 0 0 {name=l224 lab=YB}
C {lab_pin.sym} 1940 510 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 1940 480 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 640 0 0 {name=MOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 670 0 1 {name=l227 lab=VS}
C {lab_pin.sym} 1900 640 0 0 {name=l228 lab=YB}
C {lab_pin.sym} 1940 610 0 1 {name=l229 lab=LH}
C {lab_pin.sym} 1940 640 0 1 {name=l230 lab=LH}
T {VS = LH or V0:} 1965 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 800 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 770 0 1 {name=l231 lab=VS}
C {lab_pin.sym} 1900 800 0 0 {name=l232 lab=YB}
C {lab_pin.sym} 1940 830 0 1 {name=l233 lab=V0}
C {lab_pin.sym} 1940 800 0 1 {name=l234 lab=VSS}
T {swing from the ladder} 1965 755 0 0 0.2 0.2 {}
T {swing ladder: I_REF in 6+6 rppd units} 2200 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MPL1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 30 0 1 {name=l241 lab=LH}
C {lab_pin.sym} 2220 0 0 0 {name=l242 lab=IBO}
C {lab_pin.sym} 2260 -30 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 2260 0 0 1 {name=l244 lab=VDD}
T {I_C = 2*IBO = I_REF} 2285 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 160 0 0 {name=MPL2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 190 0 1 {name=l245 lab=LH}
C {lab_pin.sym} 2220 160 0 0 {name=l246 lab=IBO}
C {lab_pin.sym} 2260 130 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 2260 160 0 1 {name=l248 lab=VDD}
T {units as the pin diode} 2285 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 320 0 0 {name=MPL3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 350 0 1 {name=l249 lab=LH}
C {lab_pin.sym} 2220 320 0 0 {name=l250 lab=IBO}
C {lab_pin.sym} 2260 290 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 2260 320 0 1 {name=l252 lab=VDD}
T {+5%: covers clm at 1.08 V} 2285 275 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 480 0 0 {name=R1 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2240 450 0 0 {name=l253 lab=LH}
C {lab_pin.sym} 2240 510 0 0 {name=l254 lab=R1B}
T {100k units, matched to R19} 2285 435 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 640 0 0 {name=R2 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2240 610 0 0 {name=l255 lab=R1B}
C {lab_pin.sym} 2240 670 0 0 {name=l256 lab=R2B}
C {sg13g2_pr/rppd.sym} 2240 800 0 0 {name=R3 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2240 770 0 0 {name=l257 lab=R2B}
C {lab_pin.sym} 2240 830 0 0 {name=l258 lab=R3B}
C {sg13g2_pr/rppd.sym} 2240 960 0 0 {name=R4 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2240 930 0 0 {name=l259 lab=R3B}
C {lab_pin.sym} 2240 990 0 0 {name=l260 lab=R4B}
C {sg13g2_pr/rppd.sym} 2240 1120 0 0 {name=R5 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2240 1090 0 0 {name=l261 lab=R4B}
C {lab_pin.sym} 2240 1150 0 0 {name=l262 lab=R5B}
C {sg13g2_pr/rppd.sym} 2240 1280 0 0 {name=R6 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2240 1250 0 0 {name=l263 lab=R5B}
C {lab_pin.sym} 2240 1310 0 0 {name=l264 lab=VR}
T {LH - VR = I_REF*600k = 0.3 V} 2285 1235 0 0 0.2 0.2 {}
T {} 2520 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2560 0 0 0 {name=R7 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2560 -30 0 0 {name=l265 lab=VR}
C {lab_pin.sym} 2560 30 0 0 {name=l266 lab=R7B}
T {VR - V0 = 0.3 V} 2605 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2560 160 0 0 {name=R8 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2560 130 0 0 {name=l267 lab=R7B}
C {lab_pin.sym} 2560 190 0 0 {name=l268 lab=R8B}
C {sg13g2_pr/rppd.sym} 2560 320 0 0 {name=R9 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2560 290 0 0 {name=l269 lab=R8B}
C {lab_pin.sym} 2560 350 0 0 {name=l270 lab=R9B}
C {sg13g2_pr/rppd.sym} 2560 480 0 0 {name=R10 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2560 450 0 0 {name=l271 lab=R9B}
C {lab_pin.sym} 2560 510 0 0 {name=l272 lab=R10B}
C {sg13g2_pr/rppd.sym} 2560 640 0 0 {name=R11 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2560 610 0 0 {name=l273 lab=R10B}
C {lab_pin.sym} 2560 670 0 0 {name=l274 lab=R11B}
C {sg13g2_pr/rppd.sym} 2560 800 0 0 {name=R12 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2560 770 0 0 {name=l275 lab=R11B}
C {lab_pin.sym} 2560 830 0 0 {name=l276 lab=V0}
T {V0: steering replica} 2840 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 0 0 0 {name=MN0A l=1u w=18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l277 lab=V0}
C {lab_pin.sym} 2860 0 0 0 {name=l278 lab=V0}
C {lab_pin.sym} 2900 30 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 2900 0 0 1 {name=l280 lab=VSS}
T {2 x 18u/1u at I_REF: low vgs puts} 2925 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 160 0 0 {name=MN0B l=1u w=18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 130 0 1 {name=l281 lab=V0}
C {lab_pin.sym} 2860 160 0 0 {name=l282 lab=V0}
C {lab_pin.sym} 2900 190 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 2900 160 0 1 {name=l284 lab=VSS}
T {IDIS 50 mV past the sinks' vdss at ff, 400 mV} 2925 115 0 0 0.2 0.2 {}
T {decision keeper} 3060 -320 0 0 0.3 0.3 {}
T {holds Y through the bias handover:} 3060 -290 0 0 0.2 0.2 {}
T {about 37 nA; weaker left glitches under mismatch} 3060 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=MKPS l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 3080 0 0 0 {name=l286 lab=IBC}
C {lab_pin.sym} 3120 30 0 1 {name=l287 lab=KP}
C {lab_pin.sym} 3120 0 0 1 {name=l288 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 160 0 0 {name=MKP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 130 0 1 {name=l289 lab=KP}
C {lab_pin.sym} 3080 160 0 0 {name=l290 lab=YB}
C {lab_pin.sym} 3120 190 0 1 {name=l291 lab=Y}
C {lab_pin.sym} 3120 160 0 1 {name=l292 lab=VDD}
T {minimum size: little load on Y and YB} 3145 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 320 0 0 {name=MKN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 290 0 1 {name=l293 lab=Y}
C {lab_pin.sym} 3080 320 0 0 {name=l294 lab=YB}
C {lab_pin.sym} 3120 350 0 1 {name=l295 lab=KN}
C {lab_pin.sym} 3120 320 0 1 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 480 0 0 {name=MKNS l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 450 0 1 {name=l297 lab=KN}
C {lab_pin.sym} 3080 480 0 0 {name=l298 lab=NBS}
C {lab_pin.sym} 3120 510 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 3120 480 0 1 {name=l300 lab=VSS}
