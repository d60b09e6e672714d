v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -500 0 0 {name=p1 lab=VRAIL}
C {ipin.sym} -900 -460 0 0 {name=p2 lab=CODE3}
C {ipin.sym} -900 -420 0 0 {name=p3 lab=CODE2}
C {ipin.sym} -900 -380 0 0 {name=p4 lab=CODE1}
C {ipin.sym} -900 -340 0 0 {name=p5 lab=CODE0}
C {opin.sym} -900 -300 0 0 {name=p6 lab=TAP}
C {iopin.sym} -900 -260 0 0 {name=p7 lab=VDD}
C {iopin.sym} -900 -220 0 0 {name=p8 lab=VSS}
T {rhigh string, 0.5 um wide, 4.1 Mohm at tt} -900 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -600 -520 0 0 {name=R0 w=0.5e-6 l=134.70e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -550 0 0 {name=l1 lab=VRAIL}
C {lab_pin.sym} -600 -490 0 0 {name=l2 lab=T1}
T {R0 134.70u: tap 0 to tap 1} -580 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -600 -420 0 0 {name=R1 w=0.5e-6 l=108.61e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -450 0 0 {name=l3 lab=T1}
C {lab_pin.sym} -600 -390 0 0 {name=l4 lab=T2}
T {R1 108.61u: tap 1 to tap 2} -580 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -600 -320 0 0 {name=R2 w=0.5e-6 l=89.42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -350 0 0 {name=l5 lab=T2}
C {lab_pin.sym} -600 -290 0 0 {name=l6 lab=T3}
T {R2 89.42u: tap 2 to tap 3} -580 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -600 -220 0 0 {name=R3 w=0.5e-6 l=74.91e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -250 0 0 {name=l7 lab=T3}
C {lab_pin.sym} -600 -190 0 0 {name=l8 lab=T4}
T {R3 74.91u: tap 3 to tap 4} -580 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -600 -120 0 0 {name=R4 w=0.5e-6 l=63.65e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -150 0 0 {name=l9 lab=T4}
C {lab_pin.sym} -600 -90 0 0 {name=l10 lab=T5}
T {R4 63.65u: tap 4 to tap 5} -580 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -600 -20 0 0 {name=R5 w=0.5e-6 l=54.76e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -50 0 0 {name=l11 lab=T5}
C {lab_pin.sym} -600 10 0 0 {name=l12 lab=T6}
T {R5 54.76u: tap 5 to tap 6} -580 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -600 80 0 0 {name=R6 w=0.5e-6 l=47.60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 50 0 0 {name=l13 lab=T6}
C {lab_pin.sym} -600 110 0 0 {name=l14 lab=T7}
T {R6 47.60u: tap 6 to tap 7} -580 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -600 180 0 0 {name=R7 w=0.5e-6 l=41.76e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 150 0 0 {name=l15 lab=T7}
C {lab_pin.sym} -600 210 0 0 {name=l16 lab=T8}
T {R7 41.76u: tap 7 to tap 8} -580 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 -520 0 0 {name=R8 w=0.5e-6 l=36.93e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -550 0 0 {name=l17 lab=T8}
C {lab_pin.sym} -300 -490 0 0 {name=l18 lab=T9}
T {R8 36.93u: tap 8 to tap 9} -280 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 -420 0 0 {name=R9 w=0.5e-6 l=32.89e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -450 0 0 {name=l19 lab=T9}
C {lab_pin.sym} -300 -390 0 0 {name=l20 lab=T10}
T {R9 32.89u: tap 9 to tap 10} -280 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 -320 0 0 {name=R10 w=0.5e-6 l=29.47e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -350 0 0 {name=l21 lab=T10}
C {lab_pin.sym} -300 -290 0 0 {name=l22 lab=T11}
T {R10 29.47u: tap 10 to tap 11} -280 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 -220 0 0 {name=R11 w=0.5e-6 l=26.56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -250 0 0 {name=l23 lab=T11}
C {lab_pin.sym} -300 -190 0 0 {name=l24 lab=T12}
T {R11 26.56u: tap 11 to tap 12} -280 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 -120 0 0 {name=R12 w=0.5e-6 l=24.06e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -150 0 0 {name=l25 lab=T12}
C {lab_pin.sym} -300 -90 0 0 {name=l26 lab=T13}
T {R12 24.06u: tap 12 to tap 13} -280 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 -20 0 0 {name=R13 w=0.5e-6 l=21.90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -50 0 0 {name=l27 lab=T13}
C {lab_pin.sym} -300 10 0 0 {name=l28 lab=T14}
T {R13 21.90u: tap 13 to tap 14} -280 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 80 0 0 {name=R14 w=0.5e-6 l=20.01e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 50 0 0 {name=l29 lab=T14}
C {lab_pin.sym} -300 110 0 0 {name=l30 lab=T15}
T {R14 20.01u: tap 14 to tap 15} -280 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 180 0 0 {name=RB w=0.5e-6 l=449.26e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 150 0 0 {name=l31 lab=T15}
C {lab_pin.sym} -300 210 0 0 {name=l32 lab=VSS}
T {RB 449.26u: below tap 15} -280 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MIP[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l33 lab=CODE3,CODE2,CODE1,CODE0}
C {lab_pin.sym} 20 -530 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 20 -500 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 -470 0 1 {name=l36 lab=C3B,C2B,C1B,C0B}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MIN[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l37 lab=CODE3,CODE2,CODE1,CODE0}
C {lab_pin.sym} 20 -430 0 1 {name=l38 lab=C3B,C2B,C1B,C0B}
C {lab_pin.sym} 20 -400 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 -370 0 1 {name=l40 lab=VSS}
T {MIP/MIN: CiB = !CODEi} 60 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MS0[15:0] l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l41 lab=CODE0,C0B,CODE0,C0B,CODE0,C0B,CODE0,C0B,CODE0,C0B,CODE0,C0B,CODE0,C0B,CODE0,C0B}
C {lab_pin.sym} 20 -230 0 1 {name=l42 lab=A7,A7,A6,A6,A5,A5,A4,A4,A3,A3,A2,A2,A1,A1,A0,A0}
C {lab_pin.sym} 20 -200 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 -170 0 1 {name=l44 lab=T15,T14,T13,T12,T11,T10,T9,T8,T7,T6,T5,T4,T3,T2,T1,VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MS1[7:0] l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l45 lab=CODE1,C1B,CODE1,C1B,CODE1,C1B,CODE1,C1B}
C {lab_pin.sym} 20 -90 0 1 {name=l46 lab=B3,B3,B2,B2,B1,B1,B0,B0}
C {lab_pin.sym} 20 -60 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l48 lab=A7,A6,A5,A4,A3,A2,A1,A0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MS2[3:0] l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l49 lab=CODE2,C2B,CODE2,C2B}
C {lab_pin.sym} 20 50 0 1 {name=l50 lab=E1,E1,E0,E0}
C {lab_pin.sym} 20 80 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 110 0 1 {name=l52 lab=B3,B2,B1,B0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MS3[1:0] l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l53 lab=CODE3,C3B}
C {lab_pin.sym} 20 190 0 1 {name=l54 lab=TAP,TAP}
C {lab_pin.sym} 20 220 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l56 lab=E1,E0}
T {MS0-MS3 0.3u/0.5u: tap tree, CODE3 last; L=0.5u for little leakage into the taps} 60 180 0 0 0.2 0.2 {}
