v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p6 lab=A}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=G}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=FB}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=ID}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=IB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MF l=40u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=ID}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=FB}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 0 {name=MCS l=16u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 1 {name=l27 lab=G}
C {lab_pin.sym} -420 -100 0 0 {name=l28 lab=A}
C {lab_pin.sym} -380 -70 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} -380 -100 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MPL l=8u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} -420 -200 0 0 {name=l32 lab=IB}
C {lab_pin.sym} -380 -170 0 1 {name=l33 lab=G}
C {lab_pin.sym} -380 -200 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} -200 -100 0 0 {name=CC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -130 0 0 {name=l5 lab=G}
C {lab_pin.sym} -200 -70 0 0 {name=l6 lab=CZ}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=RZ w=1e-6 l=3000e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l35 lab=CZ}
C {lab_pin.sym} -200 30 0 0 {name=l36 lab=A}
C {sg13g2_pr/cap_cpara.sym} 440 250 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 440 220 0 0 {name=l37 lab=A}
C {lab_pin.sym} 440 280 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RP1 w=1e-6 l=401.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=FB}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=R1}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RP2 w=1e-6 l=401.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=R1}
C {lab_pin.sym} 300 30 0 0 {name=l10 lab=R2}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RP3 w=1e-6 l=401.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=R2}
C {lab_pin.sym} 400 30 0 0 {name=l12 lab=R3}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RP4 w=1e-6 l=401.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=R3}
C {lab_pin.sym} 500 30 0 0 {name=l14 lab=R4}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RP5 w=1e-6 l=401.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l15 lab=R4}
C {lab_pin.sym} 600 30 0 0 {name=l16 lab=R5}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RP6 w=1e-6 l=401.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l17 lab=R5}
C {lab_pin.sym} 700 30 0 0 {name=l18 lab=RH}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RH1 w=1e-6 l=31.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l19 lab=RH}
C {lab_pin.sym} 800 30 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 250 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 220 0 0 {name=l21 lab=G}
C {lab_pin.sym} 200 280 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 250 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 280 220 0 0 {name=l23 lab=FB}
C {lab_pin.sym} 280 280 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 250 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 360 220 0 0 {name=l25 lab=ID}
C {lab_pin.sym} 360 280 0 0 {name=l26 lab=VSS}
T {follower: narrow, long; g within} 40 -260 0 0 0.2 0.2 {}
T {the rows at ff/25 mv and ss/400 mv} 40 -240 0 0 0.2 0.2 {}
T {mf 2.3u: 2 and 5 mv spare (ff,} -300 -460 0 0 0.2 0.2 {}
T {slow rc, 25 mv; ss, fast rc, 400 mv)} -300 -440 0 0 0.2 0.2 {}
T {cs 0.75u/16u: a one vgs up, 0.29 v} -560 -60 0 0 0.2 0.2 {}
T {at ff hot: ota cascodes saturated} -560 -40 0 0 0.2 0.2 {}
T {load 3u/8u on ib: 180 na, gm for p2} -560 -260 0 0 0.2 0.2 {}
T {miller 2.4 pf; rz 780k: lhp zero} -160 -20 0 0 0.2 0.2 {}
T {near crossover, pm 80 deg at ff} -160 0 0 0 0.2 0.2 {}
T {r_t 667k: 6 rppd + rhigh ~7% for zero tc} 200 -80 0 0 0.2 0.2 {}
T {segments keep its distributed c} 200 -60 0 0 0.2 0.2 {}
T {wire load estimates} 200 310 0 0 0.2 0.2 {}
