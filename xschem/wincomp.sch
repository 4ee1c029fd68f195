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
C {lab_pin.sym} 20 350 0 1 {name=l5 lab=IBO}
C {lab_pin.sym} -20 320 0 0 {name=l6 lab=IBO}
C {lab_pin.sym} 20 290 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 320 0 1 {name=l8 lab=VDD}
T {bias switch} 280 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPSB l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l9 lab=NBS}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=IBC}
C {lab_pin.sym} 340 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 160 0 0 {name=MNSB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 130 0 1 {name=l13 lab=NBS}
C {lab_pin.sym} 300 160 0 0 {name=l14 lab=NBS}
C {lab_pin.sym} 340 190 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 340 160 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 320 0 0 {name=MSWT1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 1 {name=l17 lab=SW}
C {lab_pin.sym} 300 320 0 0 {name=l18 lab=NBS}
C {lab_pin.sym} 340 350 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 340 320 0 1 {name=l20 lab=VSS}
T {tail 3 x 250 nA: sets t_d; 2u/2u units saturated down to VR = 0.49 V (ss)} 365 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=MSWT2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 450 0 1 {name=l21 lab=SW}
C {lab_pin.sym} 300 480 0 0 {name=l22 lab=NBS}
C {lab_pin.sym} 340 510 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 340 480 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 640 0 0 {name=MSWT1_D1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 610 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 300 640 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 340 670 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 340 640 0 1 {name=l28 lab=VSS}
T {dummies, tied to their row's well} 365 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=MSWT1_D2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 300 800 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 340 830 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 340 800 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 960 0 0 {name=MS1_1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 930 0 1 {name=l33 lab=NS1}
C {lab_pin.sym} 300 960 0 0 {name=l34 lab=VS}
C {lab_pin.sym} 340 990 0 1 {name=l35 lab=SW}
C {lab_pin.sym} 340 960 0 1 {name=l36 lab=VSS}
T {on when VS high} 365 915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1120 0 0 {name=MS1_2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1090 0 1 {name=l37 lab=NS1}
C {lab_pin.sym} 300 1120 0 0 {name=l38 lab=VS}
C {lab_pin.sym} 340 1150 0 1 {name=l39 lab=SW}
C {lab_pin.sym} 340 1120 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1280 0 0 {name=MS1_D1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1250 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 300 1280 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 340 1310 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 340 1280 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1440 0 0 {name=MS1_D2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1410 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 300 1440 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 340 1470 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 340 1440 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1600 0 0 {name=MS2_1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1570 0 1 {name=l49 lab=PBP}
C {lab_pin.sym} 300 1600 0 0 {name=l50 lab=VR}
C {lab_pin.sym} 340 1630 0 1 {name=l51 lab=SW}
C {lab_pin.sym} 340 1600 0 1 {name=l52 lab=VSS}
T {on when VS low} 365 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1760 0 0 {name=MS2_2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1730 0 1 {name=l53 lab=PBP}
C {lab_pin.sym} 300 1760 0 0 {name=l54 lab=VR}
C {lab_pin.sym} 340 1790 0 1 {name=l55 lab=SW}
C {lab_pin.sym} 340 1760 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1920 0 0 {name=MP1D_1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1950 0 1 {name=l57 lab=NS1}
C {lab_pin.sym} 300 1920 0 0 {name=l58 lab=NS1}
C {lab_pin.sym} 340 1890 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 340 1920 0 1 {name=l60 lab=VDD}
T {wide: MS1 drain headroom} 365 1875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2080 0 0 {name=MP1D_2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2110 0 1 {name=l61 lab=NS1}
C {lab_pin.sym} 300 2080 0 0 {name=l62 lab=NS1}
C {lab_pin.sym} 340 2050 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 340 2080 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2240 0 0 {name=MP1D_D1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2270 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 300 2240 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 340 2210 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 340 2240 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2400 0 0 {name=MP1D_D2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2430 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 300 2400 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 340 2370 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 340 2400 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2560 0 0 {name=MP1M_1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2590 0 1 {name=l73 lab=NS2}
C {lab_pin.sym} 300 2560 0 0 {name=l74 lab=NS1}
C {lab_pin.sym} 340 2530 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 340 2560 0 1 {name=l76 lab=VDD}
T {fold to nmos tail} 365 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2720 0 0 {name=MP1M_2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2750 0 1 {name=l77 lab=NS2}
C {lab_pin.sym} 300 2720 0 0 {name=l78 lab=NS1}
C {lab_pin.sym} 340 2690 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 340 2720 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2880 0 0 {name=MN2D l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2850 0 1 {name=l81 lab=NS2}
C {lab_pin.sym} 300 2880 0 0 {name=l82 lab=NS2}
C {lab_pin.sym} 340 2910 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 340 2880 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3040 0 0 {name=MPPD l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3070 0 1 {name=l85 lab=PBP}
C {lab_pin.sym} 300 3040 0 0 {name=l86 lab=PBP}
C {lab_pin.sym} 340 3010 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 340 3040 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 480 0 0 {name=MSWT3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 450 0 1 {name=l89 lab=SW}
C {lab_pin.sym} 140 480 0 0 {name=l90 lab=NBS}
C {lab_pin.sym} 180 510 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 180 480 0 1 {name=l92 lab=VSS}
T {input stages} 600 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MTN l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l93 lab=TN}
C {lab_pin.sym} 620 0 0 0 {name=l94 lab=NS2}
C {lab_pin.sym} 660 30 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l96 lab=VSS}
T {nmos tail, charging} 685 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 160 0 0 {name=M1A_1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 130 0 1 {name=l97 lab=NU}
C {lab_pin.sym} 620 160 0 0 {name=l98 lab=VHR}
C {lab_pin.sym} 660 190 0 1 {name=l99 lab=TN}
C {lab_pin.sym} 660 160 0 1 {name=l100 lab=VSS}
T {decides at V_H} 685 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 320 0 0 {name=M1A_2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 1 {name=l101 lab=NU}
C {lab_pin.sym} 620 320 0 0 {name=l102 lab=VHR}
C {lab_pin.sym} 660 350 0 1 {name=l103 lab=TN}
C {lab_pin.sym} 660 320 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 480 0 0 {name=M1A_D1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 620 480 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 660 510 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 660 480 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 640 0 0 {name=M1A_D2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 610 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 620 640 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 660 670 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 660 640 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=M1B_1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l113 lab=N1B}
C {lab_pin.sym} 620 800 0 0 {name=l114 lab=VC}
C {lab_pin.sym} 660 830 0 1 {name=l115 lab=TN}
C {lab_pin.sym} 660 800 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 960 0 0 {name=M1B_2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 1 {name=l117 lab=N1B}
C {lab_pin.sym} 620 960 0 0 {name=l118 lab=VC}
C {lab_pin.sym} 660 990 0 1 {name=l119 lab=TN}
C {lab_pin.sym} 660 960 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1120 0 0 {name=MTP l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1150 0 1 {name=l121 lab=TP}
C {lab_pin.sym} 620 1120 0 0 {name=l122 lab=PBP}
C {lab_pin.sym} 660 1090 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 660 1120 0 1 {name=l124 lab=VDD}
T {pmos tail 1.5x, discharging: balances the edges (extracted)} 685 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1280 0 0 {name=M2C_1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1310 0 1 {name=l125 lab=N2C}
C {lab_pin.sym} 620 1280 0 0 {name=l126 lab=VC}
C {lab_pin.sym} 660 1250 0 1 {name=l127 lab=TP}
C {lab_pin.sym} 660 1280 0 1 {name=l128 lab=TP}
T {decides at V_L} 685 1235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1440 0 0 {name=M2C_2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1470 0 1 {name=l129 lab=N2C}
C {lab_pin.sym} 620 1440 0 0 {name=l130 lab=VC}
C {lab_pin.sym} 660 1410 0 1 {name=l131 lab=TP}
C {lab_pin.sym} 660 1440 0 1 {name=l132 lab=TP}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1600 0 0 {name=M2C_D1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1630 0 1 {name=l133 lab=TP}
C {lab_pin.sym} 620 1600 0 0 {name=l134 lab=TP}
C {lab_pin.sym} 660 1570 0 1 {name=l135 lab=TP}
C {lab_pin.sym} 660 1600 0 1 {name=l136 lab=TP}
T {dummies in the pair's own well} 685 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1760 0 0 {name=M2C_D2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1790 0 1 {name=l137 lab=TP}
C {lab_pin.sym} 620 1760 0 0 {name=l138 lab=TP}
C {lab_pin.sym} 660 1730 0 1 {name=l139 lab=TP}
C {lab_pin.sym} 660 1760 0 1 {name=l140 lab=TP}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1920 0 0 {name=M2D_1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1950 0 1 {name=l141 lab=ND}
C {lab_pin.sym} 620 1920 0 0 {name=l142 lab=VLR}
C {lab_pin.sym} 660 1890 0 1 {name=l143 lab=TP}
C {lab_pin.sym} 660 1920 0 1 {name=l144 lab=TP}
T {own well: headroom} 685 1875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2080 0 0 {name=M2D_2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2110 0 1 {name=l145 lab=ND}
C {lab_pin.sym} 620 2080 0 0 {name=l146 lab=VLR}
C {lab_pin.sym} 660 2050 0 1 {name=l147 lab=TP}
C {lab_pin.sym} 660 2080 0 1 {name=l148 lab=TP}
T {up path (pmos mirrors)} 920 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPU l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l149 lab=NU}
C {lab_pin.sym} 940 0 0 0 {name=l150 lab=NU}
C {lab_pin.sym} 980 -30 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l152 lab=VDD}
T {short L: low C on Y} 1005 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 160 0 0 {name=MPU_D1 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 940 160 0 0 {name=l154 lab=VDD}
C {lab_pin.sym} 980 130 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 980 160 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 320 0 0 {name=MPU_D2 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 350 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 940 320 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 980 290 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 980 320 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 480 0 0 {name=MPUK12 l=0.5u w=0.9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 510 0 1 {name=l161 lab=Y}
C {lab_pin.sym} 940 480 0 0 {name=l162 lab=NU}
C {lab_pin.sym} 980 450 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 980 480 0 1 {name=l164 lab=VDD}
T {x4 into Y: two ng=2 pairs} 1005 435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 640 0 0 {name=MPUK34 l=0.5u w=0.9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 670 0 1 {name=l165 lab=Y}
C {lab_pin.sym} 940 640 0 0 {name=l166 lab=NU}
C {lab_pin.sym} 980 610 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 980 640 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=MPB_1 l=1u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 830 0 1 {name=l169 lab=N1B}
C {lab_pin.sym} 940 800 0 0 {name=l170 lab=N1B}
C {lab_pin.sym} 980 770 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 980 800 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 960 0 0 {name=MPB_2 l=1u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 990 0 1 {name=l173 lab=N1B}
C {lab_pin.sym} 940 960 0 0 {name=l174 lab=N1B}
C {lab_pin.sym} 980 930 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 980 960 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1120 0 0 {name=MPB_D1 l=1u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1150 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 940 1120 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 980 1090 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 980 1120 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1280 0 0 {name=MPB_D2 l=1u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1310 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 940 1280 0 0 {name=l182 lab=VDD}
C {lab_pin.sym} 980 1250 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 980 1280 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1440 0 0 {name=MPBM_1 l=1u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1470 0 1 {name=l185 lab=ND}
C {lab_pin.sym} 940 1440 0 0 {name=l186 lab=N1B}
C {lab_pin.sym} 980 1410 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 980 1440 0 1 {name=l188 lab=VDD}
T {I_b folded to down: sets the V_H trip offset, 4x area} 1005 1395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1600 0 0 {name=MPBM_2 l=1u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1630 0 1 {name=l189 lab=ND}
C {lab_pin.sym} 940 1600 0 0 {name=l190 lab=N1B}
C {lab_pin.sym} 980 1570 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 980 1600 0 1 {name=l192 lab=VDD}
T {down path (cascoded nmos)} 1240 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MNC_1 l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l193 lab=NCM}
C {lab_pin.sym} 1260 0 0 0 {name=l194 lab=N2C}
C {lab_pin.sym} 1300 30 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l196 lab=VSS}
T {cascodes: nmos DIBL} 1325 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 160 0 0 {name=MNC_2 l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 130 0 1 {name=l197 lab=NCM}
C {lab_pin.sym} 1260 160 0 0 {name=l198 lab=N2C}
C {lab_pin.sym} 1300 190 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1300 160 0 1 {name=l200 lab=VSS}
T {is +30% over 0.35 V} 1325 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 320 0 0 {name=MNC_D1 l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 290 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 1260 320 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 1300 350 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1300 320 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 480 0 0 {name=MNC_D2 l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 1260 480 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1300 510 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1300 480 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 640 0 0 {name=MNCC_1 l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 610 0 1 {name=l209 lab=N2C}
C {lab_pin.sym} 1260 640 0 0 {name=l210 lab=VBC}
C {lab_pin.sym} 1300 670 0 1 {name=l211 lab=NCM}
C {lab_pin.sym} 1300 640 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 800 0 0 {name=MNCC_2 l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l213 lab=N2C}
C {lab_pin.sym} 1260 800 0 0 {name=l214 lab=VBC}
C {lab_pin.sym} 1300 830 0 1 {name=l215 lab=NCM}
C {lab_pin.sym} 1300 800 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 960 0 0 {name=MNCC_D1 l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 930 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 1260 960 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 1300 990 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1300 960 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1120 0 0 {name=MNCC_D2 l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1090 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 1260 1120 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 1300 1150 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1300 1120 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1280 0 0 {name=MNCM_1 l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1250 0 1 {name=l225 lab=NUM}
C {lab_pin.sym} 1260 1280 0 0 {name=l226 lab=N2C}
C {lab_pin.sym} 1300 1310 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1300 1280 0 1 {name=l228 lab=VSS}
T {I_c folded to up: sets the V_L trip offset, 4x area} 1325 1235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1440 0 0 {name=MNCM_2 l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1410 0 1 {name=l229 lab=NUM}
C {lab_pin.sym} 1260 1440 0 0 {name=l230 lab=N2C}
C {lab_pin.sym} 1300 1470 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1300 1440 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1600 0 0 {name=MNCMC_1 l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 1 {name=l233 lab=NU}
C {lab_pin.sym} 1260 1600 0 0 {name=l234 lab=VBC}
C {lab_pin.sym} 1300 1630 0 1 {name=l235 lab=NUM}
C {lab_pin.sym} 1300 1600 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1760 0 0 {name=MNCMC_2 l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1730 0 1 {name=l237 lab=NU}
C {lab_pin.sym} 1260 1760 0 0 {name=l238 lab=VBC}
C {lab_pin.sym} 1300 1790 0 1 {name=l239 lab=NUM}
C {lab_pin.sym} 1300 1760 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1920 0 0 {name=MND l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1890 0 1 {name=l241 lab=NDM}
C {lab_pin.sym} 1260 1920 0 0 {name=l242 lab=ND}
C {lab_pin.sym} 1300 1950 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 1300 1920 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2080 0 0 {name=MND_D1 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2050 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 1260 2080 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 1300 2110 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 1300 2080 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2240 0 0 {name=MND_D2 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2210 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 1260 2240 0 0 {name=l250 lab=VSS}
C {lab_pin.sym} 1300 2270 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 1300 2240 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2400 0 0 {name=MNDC l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 1 {name=l253 lab=ND}
C {lab_pin.sym} 1260 2400 0 0 {name=l254 lab=VBC}
C {lab_pin.sym} 1300 2430 0 1 {name=l255 lab=NDM}
C {lab_pin.sym} 1300 2400 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2560 0 0 {name=MNDC_D1 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2530 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 1260 2560 0 0 {name=l258 lab=VSS}
C {lab_pin.sym} 1300 2590 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 1300 2560 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2720 0 0 {name=MNDC_D2 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2690 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 1260 2720 0 0 {name=l262 lab=VSS}
C {lab_pin.sym} 1300 2750 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1300 2720 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2880 0 0 {name=MPCB l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2910 0 1 {name=l265 lab=VBC}
C {lab_pin.sym} 1260 2880 0 0 {name=l266 lab=IBC}
C {lab_pin.sym} 1300 2850 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 1300 2880 0 1 {name=l268 lab=VDD}
T {cascode bias} 1325 2835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3040 0 0 {name=MNCB l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3010 0 1 {name=l269 lab=VBC}
C {lab_pin.sym} 1260 3040 0 0 {name=l270 lab=VBC}
C {lab_pin.sym} 1300 3070 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 1300 3040 0 1 {name=l272 lab=VSS}
T {0.15u/10u: keeps the fold mirrors 50 mV past vdss at ss} 1325 2995 0 0 0.2 0.2 {}
T {down x4 into Y} 1560 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNDK12 l=0.5u w=0.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l273 lab=YM}
C {lab_pin.sym} 1580 0 0 0 {name=l274 lab=ND}
C {lab_pin.sym} 1620 30 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 160 0 0 {name=MNDK34 l=0.5u w=0.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l277 lab=YM}
C {lab_pin.sym} 1580 160 0 0 {name=l278 lab=ND}
C {lab_pin.sym} 1620 190 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1620 160 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=MNDKC12 l=0.5u w=0.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l281 lab=Y}
C {lab_pin.sym} 1580 320 0 0 {name=l282 lab=VBC}
C {lab_pin.sym} 1620 350 0 1 {name=l283 lab=YM}
C {lab_pin.sym} 1620 320 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MNDKC34 l=0.5u w=0.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l285 lab=Y}
C {lab_pin.sym} 1580 480 0 0 {name=l286 lab=VBC}
C {lab_pin.sym} 1620 510 0 1 {name=l287 lab=YM}
C {lab_pin.sym} 1620 480 0 1 {name=l288 lab=VSS}
T {decision, FO, VS} 1880 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MI1P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 30 0 1 {name=l289 lab=YB}
C {lab_pin.sym} 1900 0 0 0 {name=l290 lab=Y}
C {lab_pin.sym} 1940 -30 0 1 {name=l291 lab=VDD}
C {lab_pin.sym} 1940 0 0 1 {name=l292 lab=VDD}
T {small: Y load} 1965 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 160 0 0 {name=MI1N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 130 0 1 {name=l293 lab=YB}
C {lab_pin.sym} 1900 160 0 0 {name=l294 lab=Y}
C {lab_pin.sym} 1940 190 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 1940 160 0 1 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 320 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 350 0 1 {name=l297 lab=FO}
C {lab_pin.sym} 1900 320 0 0 {name=l298 lab=YB}
C {lab_pin.sym} 1940 290 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 1940 320 0 1 {name=l300 lab=VDD}
T {FO high while charging} 1965 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 480 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 450 0 1 {name=l301 lab=FO}
C {lab_pin.sym} 1900 480 0 0 {name=l302 lab=YB}
C {lab_pin.sym} 1940 510 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 1940 480 0 1 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 640 0 0 {name=MOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 670 0 1 {name=l305 lab=VS}
C {lab_pin.sym} 1900 640 0 0 {name=l306 lab=YB}
C {lab_pin.sym} 1940 610 0 1 {name=l307 lab=LH}
C {lab_pin.sym} 1940 640 0 1 {name=l308 lab=LH}
T {VS = LH or V0:} 1965 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 800 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 770 0 1 {name=l309 lab=VS}
C {lab_pin.sym} 1900 800 0 0 {name=l310 lab=YB}
C {lab_pin.sym} 1940 830 0 1 {name=l311 lab=V0}
C {lab_pin.sym} 1940 800 0 1 {name=l312 lab=VSS}
T {swing from the ladder} 1965 755 0 0 0.2 0.2 {}
T {swing ladder: I_REF in 6+6 rppd units} 2200 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MPL1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 30 0 1 {name=l313 lab=LH}
C {lab_pin.sym} 2220 0 0 0 {name=l314 lab=IBO}
C {lab_pin.sym} 2260 -30 0 1 {name=l315 lab=VDD}
C {lab_pin.sym} 2260 0 0 1 {name=l316 lab=VDD}
T {I_C = 2*IBO = I_REF} 2285 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 160 0 0 {name=MPL2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 190 0 1 {name=l317 lab=LH}
C {lab_pin.sym} 2220 160 0 0 {name=l318 lab=IBO}
C {lab_pin.sym} 2260 130 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} 2260 160 0 1 {name=l320 lab=VDD}
T {units as the pin diode} 2285 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 320 0 0 {name=MPL3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 350 0 1 {name=l321 lab=LH}
C {lab_pin.sym} 2220 320 0 0 {name=l322 lab=IBO}
C {lab_pin.sym} 2260 290 0 1 {name=l323 lab=VDD}
C {lab_pin.sym} 2260 320 0 1 {name=l324 lab=VDD}
T {+5%: covers clm at 1.08 V} 2285 275 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 480 0 0 {name=R1 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2240 450 0 0 {name=l325 lab=LH}
C {lab_pin.sym} 2240 510 0 0 {name=l326 lab=R1B}
T {100k units, matched to R19} 2285 435 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 640 0 0 {name=R2 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2240 610 0 0 {name=l327 lab=R1B}
C {lab_pin.sym} 2240 670 0 0 {name=l328 lab=R2B}
C {sg13g2_pr/rppd.sym} 2240 800 0 0 {name=R3 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2240 770 0 0 {name=l329 lab=R2B}
C {lab_pin.sym} 2240 830 0 0 {name=l330 lab=R3B}
C {sg13g2_pr/rppd.sym} 2240 960 0 0 {name=R4 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2240 930 0 0 {name=l331 lab=R3B}
C {lab_pin.sym} 2240 990 0 0 {name=l332 lab=R4B}
C {sg13g2_pr/rppd.sym} 2240 1120 0 0 {name=R5 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2240 1090 0 0 {name=l333 lab=R4B}
C {lab_pin.sym} 2240 1150 0 0 {name=l334 lab=R5B}
C {sg13g2_pr/rppd.sym} 2240 1280 0 0 {name=R6 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2240 1250 0 0 {name=l335 lab=R5B}
C {lab_pin.sym} 2240 1310 0 0 {name=l336 lab=VR}
T {LH - VR = I_REF*600k = 0.3 V} 2285 1235 0 0 0.2 0.2 {}
T {} 2520 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2560 0 0 0 {name=R7 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2560 -30 0 0 {name=l337 lab=VR}
C {lab_pin.sym} 2560 30 0 0 {name=l338 lab=R7B}
T {VR - V0 = 0.3 V} 2605 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2560 160 0 0 {name=R8 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2560 130 0 0 {name=l339 lab=R7B}
C {lab_pin.sym} 2560 190 0 0 {name=l340 lab=R8B}
C {sg13g2_pr/rppd.sym} 2560 320 0 0 {name=R9 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2560 290 0 0 {name=l341 lab=R8B}
C {lab_pin.sym} 2560 350 0 0 {name=l342 lab=R9B}
C {sg13g2_pr/rppd.sym} 2560 480 0 0 {name=R10 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2560 450 0 0 {name=l343 lab=R9B}
C {lab_pin.sym} 2560 510 0 0 {name=l344 lab=R10B}
C {sg13g2_pr/rppd.sym} 2560 640 0 0 {name=R11 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2560 610 0 0 {name=l345 lab=R10B}
C {lab_pin.sym} 2560 670 0 0 {name=l346 lab=R11B}
C {sg13g2_pr/rppd.sym} 2560 800 0 0 {name=R12 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2560 770 0 0 {name=l347 lab=R11B}
C {lab_pin.sym} 2560 830 0 0 {name=l348 lab=V0}
C {sg13g2_pr/rppd.sym} 2560 960 0 0 {name=RD1 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2560 930 0 0 {name=l349 lab=VSS}
C {lab_pin.sym} 2560 990 0 0 {name=l350 lab=VSS}
T {dummy at each end, on VSS} 2605 915 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2560 1120 0 0 {name=RD2 w=1e-6 l=63.775e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2560 1090 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 2560 1150 0 0 {name=l352 lab=VSS}
T {V0: steering replica} 2840 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 0 0 0 {name=MN0A_1 l=1u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l353 lab=V0}
C {lab_pin.sym} 2860 0 0 0 {name=l354 lab=V0}
C {lab_pin.sym} 2900 30 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 2900 0 0 1 {name=l356 lab=VSS}
T {2 x 18u/1u at I_REF, 4.5u fingers:} 2925 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 160 0 0 {name=MN0A_2 l=1u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 130 0 1 {name=l357 lab=V0}
C {lab_pin.sym} 2860 160 0 0 {name=l358 lab=V0}
C {lab_pin.sym} 2900 190 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 2900 160 0 1 {name=l360 lab=VSS}
T {low vgs puts IDIS 50 mV past} 2925 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 320 0 0 {name=MN0B_1 l=1u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 290 0 1 {name=l361 lab=V0}
C {lab_pin.sym} 2860 320 0 0 {name=l362 lab=V0}
C {lab_pin.sym} 2900 350 0 1 {name=l363 lab=VSS}
C {lab_pin.sym} 2900 320 0 1 {name=l364 lab=VSS}
T {the sinks' vdss at ff, 400 mV} 2925 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 480 0 0 {name=MN0B_2 l=1u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 450 0 1 {name=l365 lab=V0}
C {lab_pin.sym} 2860 480 0 0 {name=l366 lab=V0}
C {lab_pin.sym} 2900 510 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 2900 480 0 1 {name=l368 lab=VSS}
T {decision keeper} 3060 -320 0 0 0.3 0.3 {}
T {holds Y through the bias handover:} 3060 -290 0 0 0.2 0.2 {}
T {about 37 nA; weaker left glitches under mismatch} 3060 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=MKPS l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l369 lab=VDD}
C {lab_pin.sym} 3080 0 0 0 {name=l370 lab=IBC}
C {lab_pin.sym} 3120 30 0 1 {name=l371 lab=KP}
C {lab_pin.sym} 3120 0 0 1 {name=l372 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 160 0 0 {name=MKP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 130 0 1 {name=l373 lab=KP}
C {lab_pin.sym} 3080 160 0 0 {name=l374 lab=YB}
C {lab_pin.sym} 3120 190 0 1 {name=l375 lab=Y}
C {lab_pin.sym} 3120 160 0 1 {name=l376 lab=VDD}
T {minimum size: little load on Y and YB} 3145 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 320 0 0 {name=MKN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 290 0 1 {name=l377 lab=Y}
C {lab_pin.sym} 3080 320 0 0 {name=l378 lab=YB}
C {lab_pin.sym} 3120 350 0 1 {name=l379 lab=KN}
C {lab_pin.sym} 3120 320 0 1 {name=l380 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 480 0 0 {name=MKNS l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 450 0 1 {name=l381 lab=KN}
C {lab_pin.sym} 3080 480 0 0 {name=l382 lab=NBS}
C {lab_pin.sym} 3120 510 0 1 {name=l383 lab=VSS}
C {lab_pin.sym} 3120 480 0 1 {name=l384 lab=VSS}
T {wire load estimates, 1 fF a net: lvs_ignore} 3360 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3400 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3400 -30 0 0 {name=l385 lab=NBS}
C {lab_pin.sym} 3400 30 0 0 {name=l386 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3480 0 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3480 -30 0 0 {name=l387 lab=SW}
C {lab_pin.sym} 3480 30 0 0 {name=l388 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3560 0 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3560 -30 0 0 {name=l389 lab=NS1}
C {lab_pin.sym} 3560 30 0 0 {name=l390 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3640 0 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3640 -30 0 0 {name=l391 lab=NS2}
C {lab_pin.sym} 3640 30 0 0 {name=l392 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3720 0 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3720 -30 0 0 {name=l393 lab=PBP}
C {lab_pin.sym} 3720 30 0 0 {name=l394 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3800 0 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3800 -30 0 0 {name=l395 lab=TN}
C {lab_pin.sym} 3800 30 0 0 {name=l396 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3880 0 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3880 -30 0 0 {name=l397 lab=TP}
C {lab_pin.sym} 3880 30 0 0 {name=l398 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3960 0 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3960 -30 0 0 {name=l399 lab=NU}
C {lab_pin.sym} 3960 30 0 0 {name=l400 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4040 0 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 4040 -30 0 0 {name=l401 lab=N1B}
C {lab_pin.sym} 4040 30 0 0 {name=l402 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4120 0 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 4120 -30 0 0 {name=l403 lab=N2C}
C {lab_pin.sym} 4120 30 0 0 {name=l404 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4200 0 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 4200 -30 0 0 {name=l405 lab=ND}
C {lab_pin.sym} 4200 30 0 0 {name=l406 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3400 160 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3400 130 0 0 {name=l407 lab=NCM}
C {lab_pin.sym} 3400 190 0 0 {name=l408 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3480 160 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3480 130 0 0 {name=l409 lab=NUM}
C {lab_pin.sym} 3480 190 0 0 {name=l410 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3560 160 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3560 130 0 0 {name=l411 lab=NDM}
C {lab_pin.sym} 3560 190 0 0 {name=l412 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3640 160 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3640 130 0 0 {name=l413 lab=VBC}
C {lab_pin.sym} 3640 190 0 0 {name=l414 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3720 160 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3720 130 0 0 {name=l415 lab=YM}
C {lab_pin.sym} 3720 190 0 0 {name=l416 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3800 160 0 0 {name=C17 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3800 130 0 0 {name=l417 lab=Y}
C {lab_pin.sym} 3800 190 0 0 {name=l418 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3880 160 0 0 {name=C18 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3880 130 0 0 {name=l419 lab=YB}
C {lab_pin.sym} 3880 190 0 0 {name=l420 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3960 160 0 0 {name=C19 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3960 130 0 0 {name=l421 lab=LH}
C {lab_pin.sym} 3960 190 0 0 {name=l422 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4040 160 0 0 {name=C20 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 4040 130 0 0 {name=l423 lab=V0}
C {lab_pin.sym} 4040 190 0 0 {name=l424 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4120 160 0 0 {name=C21 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 4120 130 0 0 {name=l425 lab=KP}
C {lab_pin.sym} 4120 190 0 0 {name=l426 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4200 160 0 0 {name=C22 model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 4200 130 0 0 {name=l427 lab=KN}
C {lab_pin.sym} 4200 190 0 0 {name=l428 lab=VSS}
