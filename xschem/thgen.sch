v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=G}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=FB}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=VHR}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=VLR}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=TRIM5}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=TRIM4}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=TRIM3}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=TRIM2}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=TRIM1}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=TRIM0}
C {iopin.sym} -600 -160 0 0 {name=p13 lab=IBV}
C {iopin.sym} -600 -140 0 0 {name=p14 lab=IBR}
C {iopin.sym} -600 -120 0 0 {name=p15 lab=IBC}
C {iopin.sym} -600 -80 0 0 {name=p17 lab=IBO}
C {iopin.sym} -600 -60 0 0 {name=p18 lab=VBP}
C {iopin.sym} -600 -40 0 0 {name=p19 lab=PD}
T {reference loop: vref across r19} -40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPD l=20u w=51u ng=102 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=PD}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=PD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {mirror input, 102 fingers: lsb = 1 finger, k(32) = 102/102; l=20u: dnl sigma 0.13 lsb} 70 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MF l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=PD}
C {lab_pin.sym} 20 -120 0 1 {name=l6 lab=FB}
C {lab_pin.sym} -20 -150 0 0 {name=l7 lab=G}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=VSS}
T {wide follower, weak inversion: low g for ota swing} 70 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 -150 0 0 {name=CG model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} -150 -180 0 0 {name=l9 lab=G}
C {lab_pin.sym} -150 -120 0 0 {name=l10 lab=VSS}
T {loop comp. 1.9 pf: pm > 70} -330 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 0 0 0 {name=R19_1 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=FB}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=r19_1}
T {r19: 8 units} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 90 0 0 {name=R19_2 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 60 0 0 {name=l13 lab=r19_1}
C {lab_pin.sym} 20 120 0 0 {name=l14 lab=r19_2}
C {sg13g2_pr/rppd.sym} 20 180 0 0 {name=R19_3 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 150 0 0 {name=l15 lab=r19_2}
C {lab_pin.sym} 20 210 0 0 {name=l16 lab=r19_3}
C {sg13g2_pr/rppd.sym} 20 270 0 0 {name=R19_4 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 240 0 0 {name=l17 lab=r19_3}
C {lab_pin.sym} 20 300 0 0 {name=l18 lab=r19_4}
C {sg13g2_pr/rppd.sym} 20 360 0 0 {name=R19_5 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=r19_4}
C {lab_pin.sym} 20 390 0 0 {name=l20 lab=r19_5}
C {sg13g2_pr/rppd.sym} 20 450 0 0 {name=R19_6 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 420 0 0 {name=l21 lab=r19_5}
C {lab_pin.sym} 20 480 0 0 {name=l22 lab=r19_6}
C {sg13g2_pr/rppd.sym} 20 540 0 0 {name=R19_7 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 510 0 0 {name=l23 lab=r19_6}
C {lab_pin.sym} 20 570 0 0 {name=l24 lab=r19_7}
C {sg13g2_pr/rppd.sym} 20 630 0 0 {name=R19_8 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 600 0 0 {name=l25 lab=r19_7}
C {lab_pin.sym} 20 660 0 0 {name=l26 lab=VSS}
T {start-up: level sensing} 360 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MSU1 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 420 -270 0 1 {name=l28 lab=SX}
C {lab_pin.sym} 380 -300 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l30 lab=VDD}
T {weak pull-up, 40..70 na} 470 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MSU2 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l31 lab=SX}
C {lab_pin.sym} 420 -120 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 380 -150 0 0 {name=l33 lab=NBD}
C {lab_pin.sym} 420 -150 0 1 {name=l34 lab=VSS}
T {sense: 250 na capacity when running} 470 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MSU3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l36 lab=G}
C {lab_pin.sym} 380 0 0 0 {name=l37 lab=SX}
C {lab_pin.sym} 420 0 0 1 {name=l38 lab=VSS}
T {injector into g; off once running} 470 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=MSU4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 420 180 0 1 {name=l40 lab=SXB}
C {lab_pin.sym} 380 150 0 0 {name=l41 lab=SX}
C {lab_pin.sym} 420 150 0 1 {name=l42 lab=VDD}
T {inverter} 470 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 270 0 0 {name=MSU5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 240 0 1 {name=l43 lab=SXB}
C {lab_pin.sym} 420 300 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 380 270 0 0 {name=l45 lab=SX}
C {lab_pin.sym} 420 270 0 1 {name=l46 lab=VSS}
T {long l: ff leakage} 470 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 420 0 0 {name=MSU6 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l47 lab=PD}
C {lab_pin.sym} 420 450 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 380 420 0 0 {name=l49 lab=SXB}
C {lab_pin.sym} 420 420 0 1 {name=l50 lab=VDD}
T {pulls pd down: fast slew of the big mirror gate} 470 400 0 0 0.2 0.2 {}
T {threshold string} 760 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=RS1 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -330 0 0 {name=l51 lab=VHR}
C {lab_pin.sym} 800 -270 0 0 {name=l52 lab=rth_1}
T {r_th: 4 units, dv = 0.2 v at code 32; 3 units raised gain_sigma to 0.049} 830 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -210 0 0 {name=RS2 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -240 0 0 {name=l53 lab=rth_1}
C {lab_pin.sym} 800 -180 0 0 {name=l54 lab=rth_2}
C {sg13g2_pr/rppd.sym} 800 -120 0 0 {name=RS3 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -150 0 0 {name=l55 lab=rth_2}
C {lab_pin.sym} 800 -90 0 0 {name=l56 lab=rth_3}
C {sg13g2_pr/rppd.sym} 800 -30 0 0 {name=RS4 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -60 0 0 {name=l57 lab=rth_3}
C {lab_pin.sym} 800 0 0 0 {name=l58 lab=VLR}
C {sg13g2_pr/rppd.sym} 800 60 0 0 {name=RS5 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 30 0 0 {name=l59 lab=VLR}
C {lab_pin.sym} 800 90 0 0 {name=l60 lab=ro_1}
C {sg13g2_pr/rppd.sym} 800 150 0 0 {name=RS6 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 120 0 0 {name=l61 lab=ro_1}
C {lab_pin.sym} 800 180 0 0 {name=l62 lab=ro_2}
C {sg13g2_pr/rppd.sym} 800 240 0 0 {name=RS7 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 210 0 0 {name=l63 lab=ro_2}
C {lab_pin.sym} 800 270 0 0 {name=l64 lab=ro_3}
C {sg13g2_pr/rppd.sym} 800 330 0 0 {name=RS8 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 300 0 0 {name=lrs8_1 lab=ro_3}
C {lab_pin.sym} 800 360 0 0 {name=lrs8_2 lab=ro_4}
C {sg13g2_pr/rppd.sym} 800 420 0 0 {name=RS9 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 390 0 0 {name=lrs9_1 lab=ro_4}
C {lab_pin.sym} 800 450 0 0 {name=lrs9_2 lab=ro_5}
C {sg13g2_pr/rppd.sym} 800 510 0 0 {name=RS10 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 480 0 0 {name=lrs10_1 lab=ro_5}
C {lab_pin.sym} 800 540 0 0 {name=lrs10_2 lab=ro_6}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RS11 w=1e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=lrs11_1 lab=ro_6}
C {lab_pin.sym} 800 630 0 0 {name=lrs11_2 lab=ro_7}
C {sg13g2_pr/rppd.sym} 800 690 0 0 {name=RS12 w=1e-6 l=190e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 660 0 0 {name=lrs12_1 lab=ro_7}
C {lab_pin.sym} 800 720 0 0 {name=lrs12_2 lab=VSS}
T {r_off: 7.49 units carry all 133 dac fingers: v_l fixed at 0.487 v, room for mr at 25 mv and 85 c} 830 220 0 0 0.2 0.2 {}
T {dac: fixed 70/102 and bits 1..32/102: k 0.686 .. 1.304} 1060 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MDF l=20u w=35u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1120 -270 0 1 {name=l66 lab=DF}
C {lab_pin.sym} 1080 -300 0 0 {name=l67 lab=PD}
C {lab_pin.sym} 1120 -300 0 1 {name=l68 lab=VDD}
T {fixed part 70/102 i_ref} 1170 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -150 0 0 {name=MSF l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 1 {name=l69 lab=DF}
C {lab_pin.sym} 1120 -120 0 1 {name=l70 lab=VHR}
C {lab_pin.sym} 1080 -150 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1120 -150 0 1 {name=l72 lab=VDD}
T {always-on dummy switch} 1170 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -300 0 0 {name=MD0 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -330 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1470 -270 0 1 {name=l74 lab=D0}
C {lab_pin.sym} 1430 -300 0 0 {name=l75 lab=PD}
C {lab_pin.sym} 1470 -300 0 1 {name=l76 lab=VDD}
T {bit 0: 1 finger} 1520 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -150 0 0 {name=MSA0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -180 0 1 {name=l77 lab=D0}
C {lab_pin.sym} 1470 -120 0 1 {name=l78 lab=VHR}
C {lab_pin.sym} 1430 -150 0 0 {name=l79 lab=TB0}
C {lab_pin.sym} 1470 -150 0 1 {name=l80 lab=VDD}
T {to vhr} 1520 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 0 0 0 {name=MSB0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -30 0 1 {name=l81 lab=D0}
C {lab_pin.sym} 1470 30 0 1 {name=l82 lab=VLR}
C {lab_pin.sym} 1430 0 0 0 {name=l83 lab=TRIM0}
C {lab_pin.sym} 1470 0 0 1 {name=l84 lab=VDD}
T {off current to v_l} 1520 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 150 0 0 {name=MIP0 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 120 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1470 180 0 1 {name=l86 lab=TB0}
C {lab_pin.sym} 1430 150 0 0 {name=l87 lab=TRIM0}
C {lab_pin.sym} 1470 150 0 1 {name=l88 lab=VDD}
T {inverter, long l: ff leakage} 1520 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 270 0 0 {name=MIN0 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 240 0 1 {name=l89 lab=TB0}
C {lab_pin.sym} 1470 300 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1430 270 0 0 {name=l91 lab=TRIM0}
C {lab_pin.sym} 1470 270 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MD1 l=20u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1820 -270 0 1 {name=l94 lab=D1}
C {lab_pin.sym} 1780 -300 0 0 {name=l95 lab=PD}
C {lab_pin.sym} 1820 -300 0 1 {name=l96 lab=VDD}
T {bit 1: 2 fingers} 1870 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -150 0 0 {name=MSA1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l97 lab=D1}
C {lab_pin.sym} 1820 -120 0 1 {name=l98 lab=VHR}
C {lab_pin.sym} 1780 -150 0 0 {name=l99 lab=TB1}
C {lab_pin.sym} 1820 -150 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MSB1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l101 lab=D1}
C {lab_pin.sym} 1820 30 0 1 {name=l102 lab=VLR}
C {lab_pin.sym} 1780 0 0 0 {name=l103 lab=TRIM1}
C {lab_pin.sym} 1820 0 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 150 0 0 {name=MIP1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1820 180 0 1 {name=l106 lab=TB1}
C {lab_pin.sym} 1780 150 0 0 {name=l107 lab=TRIM1}
C {lab_pin.sym} 1820 150 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 270 0 0 {name=MIN1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 240 0 1 {name=l109 lab=TB1}
C {lab_pin.sym} 1820 300 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1780 270 0 0 {name=l111 lab=TRIM1}
C {lab_pin.sym} 1820 270 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -300 0 0 {name=MD2 l=20u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 -330 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2170 -270 0 1 {name=l114 lab=D2}
C {lab_pin.sym} 2130 -300 0 0 {name=l115 lab=PD}
C {lab_pin.sym} 2170 -300 0 1 {name=l116 lab=VDD}
T {bit 2: 4 fingers} 2220 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -150 0 0 {name=MSA2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 -180 0 1 {name=l117 lab=D2}
C {lab_pin.sym} 2170 -120 0 1 {name=l118 lab=VHR}
C {lab_pin.sym} 2130 -150 0 0 {name=l119 lab=TB2}
C {lab_pin.sym} 2170 -150 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 0 0 0 {name=MSB2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 -30 0 1 {name=l121 lab=D2}
C {lab_pin.sym} 2170 30 0 1 {name=l122 lab=VLR}
C {lab_pin.sym} 2130 0 0 0 {name=l123 lab=TRIM2}
C {lab_pin.sym} 2170 0 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 150 0 0 {name=MIP2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 120 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2170 180 0 1 {name=l126 lab=TB2}
C {lab_pin.sym} 2130 150 0 0 {name=l127 lab=TRIM2}
C {lab_pin.sym} 2170 150 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 270 0 0 {name=MIN2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 240 0 1 {name=l129 lab=TB2}
C {lab_pin.sym} 2170 300 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 2130 270 0 0 {name=l131 lab=TRIM2}
C {lab_pin.sym} 2170 270 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=MD3 l=20u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 2520 -270 0 1 {name=l134 lab=D3}
C {lab_pin.sym} 2480 -300 0 0 {name=l135 lab=PD}
C {lab_pin.sym} 2520 -300 0 1 {name=l136 lab=VDD}
T {bit 3: 8 fingers} 2570 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -150 0 0 {name=MSA3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -180 0 1 {name=l137 lab=D3}
C {lab_pin.sym} 2520 -120 0 1 {name=l138 lab=VHR}
C {lab_pin.sym} 2480 -150 0 0 {name=l139 lab=TB3}
C {lab_pin.sym} 2520 -150 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MSB3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l141 lab=D3}
C {lab_pin.sym} 2520 30 0 1 {name=l142 lab=VLR}
C {lab_pin.sym} 2480 0 0 0 {name=l143 lab=TRIM3}
C {lab_pin.sym} 2520 0 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 150 0 0 {name=MIP3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 120 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 2520 180 0 1 {name=l146 lab=TB3}
C {lab_pin.sym} 2480 150 0 0 {name=l147 lab=TRIM3}
C {lab_pin.sym} 2520 150 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 270 0 0 {name=MIN3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 240 0 1 {name=l149 lab=TB3}
C {lab_pin.sym} 2520 300 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 2480 270 0 0 {name=l151 lab=TRIM3}
C {lab_pin.sym} 2520 270 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 -300 0 0 {name=MD4 l=20u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 -330 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 2870 -270 0 1 {name=l154 lab=D4}
C {lab_pin.sym} 2830 -300 0 0 {name=l155 lab=PD}
C {lab_pin.sym} 2870 -300 0 1 {name=l156 lab=VDD}
T {bit 4: 16 fingers} 2920 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 -150 0 0 {name=MSA4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 -180 0 1 {name=l157 lab=D4}
C {lab_pin.sym} 2870 -120 0 1 {name=l158 lab=VHR}
C {lab_pin.sym} 2830 -150 0 0 {name=l159 lab=TB4}
C {lab_pin.sym} 2870 -150 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 0 0 0 {name=MSB4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 -30 0 1 {name=l161 lab=D4}
C {lab_pin.sym} 2870 30 0 1 {name=l162 lab=VLR}
C {lab_pin.sym} 2830 0 0 0 {name=l163 lab=TRIM4}
C {lab_pin.sym} 2870 0 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 150 0 0 {name=MIP4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 120 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 2870 180 0 1 {name=l166 lab=TB4}
C {lab_pin.sym} 2830 150 0 0 {name=l167 lab=TRIM4}
C {lab_pin.sym} 2870 150 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 270 0 0 {name=MIN4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 240 0 1 {name=l169 lab=TB4}
C {lab_pin.sym} 2870 300 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 2830 270 0 0 {name=l171 lab=TRIM4}
C {lab_pin.sym} 2870 270 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=MD5 l=20u w=16u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 3220 -270 0 1 {name=l174 lab=D5}
C {lab_pin.sym} 3180 -300 0 0 {name=l175 lab=PD}
C {lab_pin.sym} 3220 -300 0 1 {name=l176 lab=VDD}
T {bit 5: 32 fingers} 3270 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -150 0 0 {name=MSA5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -180 0 1 {name=l177 lab=D5}
C {lab_pin.sym} 3220 -120 0 1 {name=l178 lab=VHR}
C {lab_pin.sym} 3180 -150 0 0 {name=l179 lab=TB5}
C {lab_pin.sym} 3220 -150 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MSB5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l181 lab=D5}
C {lab_pin.sym} 3220 30 0 1 {name=l182 lab=VLR}
C {lab_pin.sym} 3180 0 0 0 {name=l183 lab=TRIM5}
C {lab_pin.sym} 3220 0 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 150 0 0 {name=MIP5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 120 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 3220 180 0 1 {name=l186 lab=TB5}
C {lab_pin.sym} 3180 150 0 0 {name=l187 lab=TRIM5}
C {lab_pin.sym} 3220 150 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 270 0 0 {name=MIN5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 240 0 1 {name=l189 lab=TB5}
C {lab_pin.sym} 3220 300 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 3180 270 0 0 {name=l191 lab=TRIM5}
C {lab_pin.sym} 3220 270 0 1 {name=l192 lab=VSS}
T {bias: sinks of i_ref/2, vbp} 3610 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 -300 0 0 {name=MPB l=20u w=24.5u ng=49 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3670 -330 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 3670 -270 0 1 {name=l194 lab=NBD}
C {lab_pin.sym} 3630 -300 0 0 {name=l195 lab=PD}
C {lab_pin.sym} 3670 -300 0 1 {name=l196 lab=VDD}
T {49 of 102 fingers: 240 na, +5% dibl at pin} 3720 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 -150 0 0 {name=MNB l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 -180 0 1 {name=l197 lab=NBD}
C {lab_pin.sym} 3670 -120 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 3630 -150 0 0 {name=l199 lab=NBD}
C {lab_pin.sym} 3670 -150 0 1 {name=l200 lab=VSS}
T {unit 1u/20u: moderate inversion, low dibl} 3720 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 -150 0 0 {name=MB1 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 -180 0 1 {name=l201 lab=IBV}
C {lab_pin.sym} 3970 -120 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 3930 -150 0 0 {name=l203 lab=NBD}
C {lab_pin.sym} 3970 -150 0 1 {name=l204 lab=VSS}
T {sink i_ref/2, sat from 0.15 v} 4020 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4250 -150 0 0 {name=MB2 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4270 -180 0 1 {name=l205 lab=IBR}
C {lab_pin.sym} 4270 -120 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 4230 -150 0 0 {name=l207 lab=NBD}
C {lab_pin.sym} 4270 -150 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4550 -150 0 0 {name=MB3 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4570 -180 0 1 {name=l209 lab=IBC}
C {lab_pin.sym} 4570 -120 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 4530 -150 0 0 {name=l211 lab=NBD}
C {lab_pin.sym} 4570 -150 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5150 -150 0 0 {name=MB5 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5170 -180 0 1 {name=l217 lab=IBO}
C {lab_pin.sym} 5170 -120 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 5130 -150 0 0 {name=l219 lab=NBD}
C {lab_pin.sym} 5170 -150 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5450 -300 0 0 {name=MVP l=28u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5470 -330 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 5470 -270 0 1 {name=l222 lab=VBP}
C {lab_pin.sym} 5430 -300 0 0 {name=l223 lab=VBP}
C {lab_pin.sym} 5470 -300 0 1 {name=l224 lab=VDD}
T {vbp diode, 0.5u/28u: mpo and mpoc 50 mv past vdss at ss, 400 mv, code 63} 5520 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5450 -150 0 0 {name=MVPS l=80u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5470 -180 0 1 {name=l225 lab=VBP}
C {lab_pin.sym} 5470 -120 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 5430 -150 0 0 {name=l227 lab=NBD}
C {lab_pin.sym} 5470 -150 0 1 {name=l228 lab=VSS}
T {about 30 na; the mirror adds (i_t + i_x)/9} 5520 -170 0 0 0.2 0.2 {}
T {estimated wire loads} -40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 850 0 0 {name=CP1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 820 0 0 {name=l237 lab=G}
C {lab_pin.sym} 0 880 0 0 {name=l238 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 850 0 0 {name=CP2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 820 0 0 {name=l239 lab=FB}
C {lab_pin.sym} 100 880 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 850 0 0 {name=CP3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 820 0 0 {name=l241 lab=PD}
C {lab_pin.sym} 200 880 0 0 {name=l242 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 850 0 0 {name=CP4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 820 0 0 {name=l243 lab=SX}
C {lab_pin.sym} 300 880 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 850 0 0 {name=CP5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 820 0 0 {name=l245 lab=SXB}
C {lab_pin.sym} 400 880 0 0 {name=l246 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 850 0 0 {name=CP6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 820 0 0 {name=l247 lab=NBD}
C {lab_pin.sym} 500 880 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 850 0 0 {name=CP7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 820 0 0 {name=l249 lab=VHR}
C {lab_pin.sym} 600 880 0 0 {name=l250 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 850 0 0 {name=CP8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 820 0 0 {name=l251 lab=VLR}
C {lab_pin.sym} 700 880 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 850 0 0 {name=CP9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 820 0 0 {name=l253 lab=DF}
C {lab_pin.sym} 800 880 0 0 {name=l254 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 850 0 0 {name=CP10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 820 0 0 {name=l255 lab=D0}
C {lab_pin.sym} 900 880 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 850 0 0 {name=CP11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 820 0 0 {name=l257 lab=D1}
C {lab_pin.sym} 1000 880 0 0 {name=l258 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 850 0 0 {name=CP12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 820 0 0 {name=l259 lab=D2}
C {lab_pin.sym} 1100 880 0 0 {name=l260 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 850 0 0 {name=CP13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 820 0 0 {name=l261 lab=D3}
C {lab_pin.sym} 1200 880 0 0 {name=l262 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 850 0 0 {name=CP14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 820 0 0 {name=l263 lab=D4}
C {lab_pin.sym} 1300 880 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 850 0 0 {name=CP15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 820 0 0 {name=l265 lab=D5}
C {lab_pin.sym} 1400 880 0 0 {name=l266 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 850 0 0 {name=CP16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 820 0 0 {name=l267 lab=TB0}
C {lab_pin.sym} 1500 880 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 850 0 0 {name=CP17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 820 0 0 {name=l269 lab=TB1}
C {lab_pin.sym} 1600 880 0 0 {name=l270 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 850 0 0 {name=CP18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1700 820 0 0 {name=l271 lab=TB2}
C {lab_pin.sym} 1700 880 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 850 0 0 {name=CP19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 820 0 0 {name=l273 lab=TB3}
C {lab_pin.sym} 1800 880 0 0 {name=l274 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 850 0 0 {name=CP20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 820 0 0 {name=l275 lab=TB4}
C {lab_pin.sym} 1900 880 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 850 0 0 {name=CP21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 820 0 0 {name=l277 lab=TB5}
C {lab_pin.sym} 2000 880 0 0 {name=l278 lab=VSS}
