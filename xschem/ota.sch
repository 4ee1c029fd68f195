v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPB l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPT l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 220 -270 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 -300 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP1 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 80 -100 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 120 -70 0 1 {name=l11 lab=D1}
C {lab_pin.sym} 120 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 320 -70 0 1 {name=l15 lab=D2}
C {lab_pin.sym} 320 -100 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN1 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l17 lab=D1}
C {lab_pin.sym} 80 100 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 120 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l21 lab=D2}
C {lab_pin.sym} 280 100 0 0 {name=l22 lab=D2}
C {lab_pin.sym} 320 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MP3 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l26 lab=PM}
C {lab_pin.sym} 520 -270 0 1 {name=l27 lab=PM}
C {lab_pin.sym} 520 -300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MN4C l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l29 lab=PM}
C {lab_pin.sym} 480 -100 0 0 {name=l30 lab=VCN}
C {lab_pin.sym} 520 -70 0 1 {name=l31 lab=X4}
C {lab_pin.sym} 520 -100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN4 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l33 lab=X4}
C {lab_pin.sym} 480 100 0 0 {name=l34 lab=D2}
C {lab_pin.sym} 520 130 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MP5 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 680 -300 0 0 {name=l38 lab=PM}
C {lab_pin.sym} 720 -270 0 1 {name=l39 lab=OUT}
C {lab_pin.sym} 720 -300 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MN3C l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 680 -100 0 0 {name=l42 lab=VCN}
C {lab_pin.sym} 720 -70 0 1 {name=l43 lab=X3}
C {lab_pin.sym} 720 -100 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN3 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l45 lab=X3}
C {lab_pin.sym} 680 100 0 0 {name=l46 lab=D1}
C {lab_pin.sym} 720 130 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPN l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l50 lab=IB}
C {lab_pin.sym} 920 -270 0 1 {name=l51 lab=VCN}
C {lab_pin.sym} 920 -300 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNN l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l53 lab=VCN}
C {lab_pin.sym} 880 100 0 0 {name=l54 lab=VCN}
C {lab_pin.sym} 920 130 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 300 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l57 lab=TAIL}
C {lab_pin.sym} 1100 330 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1180 300 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1180 270 0 0 {name=l59 lab=D1}
C {lab_pin.sym} 1180 330 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 300 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 270 0 0 {name=l61 lab=D2}
C {lab_pin.sym} 1260 330 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1340 300 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1340 270 0 0 {name=l63 lab=X4}
C {lab_pin.sym} 1340 330 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1420 300 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l65 lab=PM}
C {lab_pin.sym} 1420 330 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 300 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l67 lab=X3}
C {lab_pin.sym} 1500 330 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1580 300 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1580 270 0 0 {name=l69 lab=VCN}
C {lab_pin.sym} 1580 330 0 0 {name=l70 lab=VSS}
T {ib diode, long} -60 -360 0 0 0.2 0.2 {}
T {tail 1:1, long} 220 -360 0 0 0.2 0.2 {}
T {pmos pair, weak inv.} 60 -170 0 0 0.2 0.2 {}
T {diode loads} 60 170 0 0 0.2 0.2 {}
T {simple long pmos mirror:} 480 -370 0 0 0.2 0.2 {}
T {top swing to vdd-0.1} 480 -350 0 0 0.2 0.2 {}
T {nmos cascodes} 540 -160 0 0 0.2 0.2 {}
T {mirror outputs} 660 170 0 0 0.2 0.2 {}
T {cascode bias at half the tail current} 880 -360 0 0 0.2 0.2 {}
T {narrow: x3/x4 at ~4 vt} 880 170 0 0 0.2 0.2 {}
T {wire load estimates} 1100 360 0 0 0.2 0.2 {}
