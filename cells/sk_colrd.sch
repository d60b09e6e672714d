v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column read: precharge, skewed sense and output latch} -340 -760 0 0 0.25 0.25 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=RBL}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=CLK}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=RE}
C {ipin.sym} -300 20 0 0 {name=p4 lab=RET}
C {opin.sym} 1900 -100 0 0 {name=p5 lab=Q}
C {iopin.sym} 1900 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} 1900 300 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MI1P l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -220 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -250 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -220 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -190 0 1 {name=l4 lab=CLKB}
T {MI1P 0.4/0.13: CLKB, drives MPS1 only} 60 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 -10 0 1 {name=l6 lab=CLKB}
C {lab_pin.sym} 20 20 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
T {MI1N 0.3/0.13: CLKB falls ahead of RWL} 60 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -320 0 0 {name=MPC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -320 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} 420 -350 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -320 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -290 0 1 {name=l12 lab=PC}
T {MPC1 1/0.13: precharge, RBL up in 0.37 ns at ss_cold} 460 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -220 0 0 {name=MPC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -220 0 0 {name=l13 lab=RET}
C {lab_pin.sym} 420 -250 0 1 {name=l14 lab=PC}
C {lab_pin.sym} 420 -220 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 420 -190 0 1 {name=l16 lab=RBL}
T {MPC2 1/0.13: precharge off under RET} 460 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=MNK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 20 0 0 {name=l17 lab=RET}
C {lab_pin.sym} 420 -10 0 1 {name=l18 lab=RBL}
C {lab_pin.sym} 420 20 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l20 lab=VSS}
T {MNK 0.3/0.13: parks RBL at 0 V under RET} 460 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -320 0 0 {name=MPS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -320 0 0 {name=l21 lab=CLKB}
C {lab_pin.sym} 920 -350 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 920 -320 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 920 -290 0 1 {name=l24 lab=S1}
T {MPS1 1/0.13: sense PMOS enable, on while CLK is high} 960 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -220 0 0 {name=MPS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -220 0 0 {name=l25 lab=RBL}
C {lab_pin.sym} 920 -250 0 1 {name=l26 lab=S1}
C {lab_pin.sym} 920 -220 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 920 -190 0 1 {name=l28 lab=M}
T {MPS2 1/0.13: sense input, skewed high trip} 960 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 20 0 0 {name=MNS1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 20 0 0 {name=l29 lab=RBL}
C {lab_pin.sym} 920 -10 0 1 {name=l30 lab=M}
C {lab_pin.sym} 920 20 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 50 0 1 {name=l32 lab=S2}
T {MNS1 0.4/0.13: sense input for a 1} 960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MNS2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 120 0 0 {name=l33 lab=RE}
C {lab_pin.sym} 920 90 0 1 {name=l34 lab=S2}
C {lab_pin.sym} 920 120 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 920 150 0 1 {name=l36 lab=VSS}
T {MNS2 0.4/0.13: sense enable, beats the keeper 8:1} 960 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -220 0 0 {name=MOP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 -220 0 0 {name=l37 lab=M}
C {lab_pin.sym} 1370 -250 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1370 -220 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1370 -190 0 1 {name=l40 lab=Q}
T {MOP 1.2/0.13: Q driver, 11.5 fF in 0.1 ns at ss_cold} 1410 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 20 0 0 {name=MON l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 20 0 0 {name=l41 lab=M}
C {lab_pin.sym} 1370 -10 0 1 {name=l42 lab=Q}
C {lab_pin.sym} 1370 20 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1370 50 0 1 {name=l44 lab=VSS}
T {MON 0.6/0.13: half of MOP for equal edges} 1410 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -220 0 0 {name=MKP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 -220 0 0 {name=l45 lab=Q}
C {lab_pin.sym} 1670 -250 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1670 -220 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1670 -190 0 1 {name=l48 lab=M}
T {MKP 0.15/0.5: weak keeper, M high} 1710 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 20 0 0 {name=MKN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 20 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 1670 -10 0 1 {name=l50 lab=M}
C {lab_pin.sym} 1670 20 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1670 50 0 1 {name=l52 lab=VSS}
T {MKN 0.15/0.5: weak keeper, M low} 1710 0 0 0 0.15 0.15 {}
