v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sk_canary8t: the 8T cell of sk_cell8t skewed to lose a 1 inside the code range: a biased NMOS current sink MLK (gate LKB, from sk_lkbias) pulls Q (written to 1) toward VSS, against the weak pull-up MP1 alone. The trip is the rail at which MP1's current at V_SG = VRAIL falls below the sink's; MP1's current is exponential in the rail there, so the flip is decisive.} -400 -600 0 0 0.3 0.3 {}
T {Q takes WBL in a write (WWL high). RBL is pulled low when Q=0 (R1 gate QB, R2 gate RWL).} -400 -520 0 0 0.2 0.2 {}
T {Retention: word lines low, WBL/WBLB/RBL parked at 0 V. Holding 1 the canary draws the sink current (calibration only); holding 0 (written so before every sleep) MLK has no drain-source voltage and the canary leaks as an array cell.} -400 -490 0 0 0.2 0.2 {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=WWL}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=RWL}
C {iopin.sym} -700 -320 0 0 {name=p3 lab=WBL}
C {iopin.sym} -700 -280 0 0 {name=p4 lab=WBLB}
C {iopin.sym} -700 -240 0 0 {name=p5 lab=RBL}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=VRAIL}
C {iopin.sym} -700 -160 0 0 {name=p7 lab=VSS}
C {ipin.sym} -700 -120 0 0 {name=p8 lab=LKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VRAIL}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VRAIL}
T {MP1 0.15/1.5: the pull-up that holds the 1 against MLK; sk_lkbias's replica is this device, so the trip follows its process and temperature. L=1.5 (not the array's 1) cuts the sink current at a given trip (16 canaries at ff_hot) by 1.3x, and still flips within a third of the dwell one code below the trip at ss_cold (L=2: 435 ns, no)} 60 -330 0 0 0.15 0.15 {}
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
T {MN1A/B 2x 0.15/0.13 in series: pull-down of Q. L=0.13 leaks least here (halo: longer L leaks more); the stack halves the off current of a single device at ff_hot} 60 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l13 lab=VRAIL}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 420 -270 0 1 {name=l15 lab=QB}
C {lab_pin.sym} 420 -300 0 1 {name=l16 lab=VRAIL}
T {MP2 0.3/0.5: 4x the W/L of the array's pull-up, so that QB rises as soon as Q falls: the regeneration that ends the flip. Its gate loads Q: 0.6/0.5 flipped 1.4x slower at ss_cold, 0.15/0.5 1.1x slower. It pulls up the 0 node only while the canary holds 1} 460 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l17 lab=QB}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 420 -70 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l20 lab=VSS}
T {MN2A 0.15/0.13, single (the array cell stacks two): pull-down of QB. A falling Q on the rail's descent injects MN2's channel charge into QB; one device injects half what a stack does. Its leakage counts only while the canary holds 1} 460 120 0 0 0.15 0.15 {}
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
T {MA1A/B 2x 0.15/0.13 in series: access of Q. In retention the one facing a 0 V WBL leaks from the 1 node; the stack halves it. Still about 10x MP1 at sf_cold, 1.08 V, so writes win} -360 120 0 0 0.15 0.15 {}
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
T {MR1 0.3/0.13: read driver, gate QB. With MR2 about 40 uA at ss_cold, 1.08 V: 22 fF by 0.3 V in about 0.2 ns} 1260 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l45 lab=RBL}
C {lab_pin.sym} 1180 -100 0 0 {name=l46 lab=RWL}
C {lab_pin.sym} 1220 -70 0 1 {name=l47 lab=RM}
C {lab_pin.sym} 1220 -100 0 1 {name=l48 lab=VSS}
T {MR2 0.3/0.13: read select, gate RWL; minimum L for speed (RBL is parked at 0 V in retention, so the read stack draws no rail current)} 1260 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=MLK l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l49 lab=Q}
C {lab_pin.sym} -20 -700 0 0 {name=l50 lab=LKB}
C {lab_pin.sym} 20 -670 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 -700 0 1 {name=l52 lab=VSS}
T {MLK 0.3/2: the sink, an NMOS mirror of sk_lkbias's diode (same 0.3/2 unit), so each canary sinks 2x the replica current of MP1 at V_SG = V_SG of the bias PMOS unit (16-57 nA by corner with Q at 0.6 V). Long L: small DIBL, so the sink hardly changes between the dwell rail and VDD; 0.6 um2 of gate for matching} 60 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 -500 0 0 {name=CQB model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -530 0 0 {name=l53 lab=QB}
C {lab_pin.sym} 800 -470 0 0 {name=l54 lab=VSS}
T {CQB cap_cmim 1.8 x 1.8 um, about 5 fF from QB to VSS, above the cell in the MIM layers: holds QB at VSS against the charge that MP1's gate and MN2A's channel couple into it on the rail's descent; without it QB sat 45-90 mV below VSS at ss_cold and no canary flipped in 2 us even 90 mV below the static trip} 840 -520 0 0 0.15 0.15 {}
