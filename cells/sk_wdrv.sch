v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write driver: WBL = D, WBLB = !D while CLK, WE and !RET} -340 -620 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=WE}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=CLK}
C {ipin.sym} -300 20 0 0 {name=p4 lab=RET}
C {opin.sym} 1900 -100 0 0 {name=p5 lab=WBL}
C {opin.sym} 1900 -60 0 0 {name=p6 lab=WBLB}
C {iopin.sym} 1900 -400 0 0 {name=p7 lab=VDD}
C {iopin.sym} 1900 300 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MEP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -220 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -250 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -220 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -190 0 1 {name=l4 lab=ENB}
T {MEP1 0.3/0.13: small, CLK is the shared LCLK} 60 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -220 0 0 {name=MEP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -220 0 0 {name=l5 lab=WE}
C {lab_pin.sym} 320 -250 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 320 -220 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -190 0 1 {name=l8 lab=ENB}
T {MEP2 0.3/0.13: NAND pull-up (WE)} 360 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MEN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} 20 -10 0 1 {name=l10 lab=ENB}
C {lab_pin.sym} 20 20 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l12 lab=E1}
T {MEN1 0.4/0.13: ENB falls in one gate delay} 60 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MEN2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l13 lab=WE}
C {lab_pin.sym} 20 90 0 1 {name=l14 lab=E1}
C {lab_pin.sym} 20 120 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=VSS}
T {MEN2 0.4/0.13: NAND pull-down (WE)} 60 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -220 0 0 {name=MDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -220 0 0 {name=l17 lab=D}
C {lab_pin.sym} 620 -250 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 620 -220 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 -190 0 1 {name=l20 lab=DB}
T {MDP 0.5/0.13: data inverter, about 3 fF} 660 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=MDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 20 0 0 {name=l21 lab=D}
C {lab_pin.sym} 620 -10 0 1 {name=l22 lab=DB}
C {lab_pin.sym} 620 20 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 50 0 1 {name=l24 lab=VSS}
T {MDN 0.3/0.13: data inverter pull-down} 660 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -420 0 0 {name=MPR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -420 0 0 {name=l25 lab=RET}
C {lab_pin.sym} 1020 -450 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1020 -420 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1020 -390 0 1 {name=l28 lab=T1}
T {MPR 2/0.13: off under RET; three in series raise a bitline in 0.26 ns at ss_cold} 1060 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -320 0 0 {name=MPE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -320 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 1020 -350 0 1 {name=l30 lab=T1}
C {lab_pin.sym} 1020 -320 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1020 -290 0 1 {name=l32 lab=T}
T {MPE 2/0.13: shared pull-up, on only while CLK and WE} 1060 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -220 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -220 0 0 {name=l33 lab=DB}
C {lab_pin.sym} 1020 -250 0 1 {name=l34 lab=T}
C {lab_pin.sym} 1020 -220 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1020 -190 0 1 {name=l36 lab=WBL}
T {MPB 2/0.13: WBL pull-up when D = 1} 1060 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -220 0 0 {name=MPBB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -220 0 0 {name=l37 lab=D}
C {lab_pin.sym} 1420 -250 0 1 {name=l38 lab=T}
C {lab_pin.sym} 1420 -220 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1420 -190 0 1 {name=l40 lab=WBLB}
T {MPBB 2/0.13: WBLB pull-up when D = 0} 1460 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 20 0 0 {name=MNB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 20 0 0 {name=l41 lab=DB}
C {lab_pin.sym} 1020 -10 0 1 {name=l42 lab=WBL}
C {lab_pin.sym} 1020 20 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 50 0 1 {name=l44 lab=VSS}
T {MNB1 0.6/0.13: holds WBL at 0 V while writing a 0} 1060 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=MNB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 120 0 0 {name=l45 lab=ENB}
C {lab_pin.sym} 1020 90 0 1 {name=l46 lab=WBL}
C {lab_pin.sym} 1020 120 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 150 0 1 {name=l48 lab=VSS}
T {MNB2 0.6/0.13: parks WBL after a write (ENB high)} 1060 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 220 0 0 {name=l49 lab=RET}
C {lab_pin.sym} 1020 190 0 1 {name=l50 lab=WBL}
C {lab_pin.sym} 1020 220 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 250 0 1 {name=l52 lab=VSS}
T {MNB3 0.3/0.13: parks WBL under RET whatever CLK and WE do} 1060 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 20 0 0 {name=MNBB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 20 0 0 {name=l53 lab=D}
C {lab_pin.sym} 1420 -10 0 1 {name=l54 lab=WBLB}
C {lab_pin.sym} 1420 20 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 50 0 1 {name=l56 lab=VSS}
T {MNBB1 0.6/0.13: holds WBLB at 0 V while writing a 1} 1460 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MNBB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 120 0 0 {name=l57 lab=ENB}
C {lab_pin.sym} 1420 90 0 1 {name=l58 lab=WBLB}
C {lab_pin.sym} 1420 120 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 150 0 1 {name=l60 lab=VSS}
T {MNBB2 0.6/0.13: parks WBLB after a write} 1460 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 220 0 0 {name=MNBB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 220 0 0 {name=l61 lab=RET}
C {lab_pin.sym} 1420 190 0 1 {name=l62 lab=WBLB}
C {lab_pin.sym} 1420 220 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 250 0 1 {name=l64 lab=VSS}
T {MNBB3 0.3/0.13: parks WBLB under RET} 1460 200 0 0 0.15 0.15 {}
