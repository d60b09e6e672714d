v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8T bit cell} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=WWL}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=RWL}
C {iopin.sym} -700 -320 0 0 {name=p3 lab=WBL}
C {iopin.sym} -700 -280 0 0 {name=p4 lab=WBLB}
C {iopin.sym} -700 -240 0 0 {name=p5 lab=RBL}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=VRAIL}
C {iopin.sym} -700 -160 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VRAIL}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VRAIL}
T {MP1 0.15/1: weak, so the stacked access wins at sf_cold; long L leaks least} 60 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=Q}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=N1}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=N1}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VSS}
T {MN1A/B 2x 0.15/0.13: stacked, half the off current; L=0.13 leaks least on this kit} 60 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l13 lab=VRAIL}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 420 -270 0 1 {name=l15 lab=QB}
C {lab_pin.sym} 420 -300 0 1 {name=l16 lab=VRAIL}
T {MP2 0.15/1: as MP1 (symmetric core)} 460 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l17 lab=QB}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 420 -70 0 1 {name=l19 lab=N2}
C {lab_pin.sym} 420 -100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l21 lab=N2}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 420 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l24 lab=VSS}
T {MN2A/B: as MN1A/B} 460 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 0 {name=MA1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 1 {name=l25 lab=WBL}
C {lab_pin.sym} -420 -100 0 0 {name=l26 lab=WWL}
C {lab_pin.sym} -380 -70 0 1 {name=l27 lab=A1}
C {lab_pin.sym} -380 -100 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MA1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=l29 lab=A1}
C {lab_pin.sym} -420 100 0 0 {name=l30 lab=WWL}
C {lab_pin.sym} -380 130 0 1 {name=l31 lab=Q}
C {lab_pin.sym} -380 100 0 1 {name=l32 lab=VSS}
T {MA1A/B 2x 0.15/0.13: stacked, half the leakage; 10x MP1 at sf_cold, so writes win} -360 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MA2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l33 lab=WBLB}
C {lab_pin.sym} 780 -100 0 0 {name=l34 lab=WWL}
C {lab_pin.sym} 820 -70 0 1 {name=l35 lab=A2}
C {lab_pin.sym} 820 -100 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MA2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l37 lab=A2}
C {lab_pin.sym} 780 100 0 0 {name=l38 lab=WWL}
C {lab_pin.sym} 820 130 0 1 {name=l39 lab=QB}
C {lab_pin.sym} 820 100 0 1 {name=l40 lab=VSS}
T {MA2A/B: as MA1A/B, on QB} 840 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l41 lab=RM}
C {lab_pin.sym} 1180 100 0 0 {name=l42 lab=QB}
C {lab_pin.sym} 1220 130 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l44 lab=VSS}
T {MR1 0.3/0.13: read driver, 22 fF by 0.3 V in 0.2 ns at ss_cold} 1260 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l45 lab=RBL}
C {lab_pin.sym} 1180 -100 0 0 {name=l46 lab=RWL}
C {lab_pin.sym} 1220 -70 0 1 {name=l47 lab=RM}
C {lab_pin.sym} 1220 -100 0 1 {name=l48 lab=VSS}
T {MR2 0.3/0.13: read select, minimum L for speed} 1260 -130 0 0 0.15 0.15 {}
