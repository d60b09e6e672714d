v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row decoder, rows 0-15 and canary row 16} -600 -1000 0 0 0.25 0.25 {}
T {row 4k + j: WWL = NOR(PWBj, QBk), RWL = NOR(PRBj, QBk)} -600 -930 0 0 0.2 0.2 {}
C {ipin.sym} -600 -700 0 0 {name=p1 lab=A3}
C {ipin.sym} -600 -660 0 0 {name=p2 lab=A2}
C {ipin.sym} -600 -620 0 0 {name=p3 lab=A1}
C {ipin.sym} -600 -580 0 0 {name=p4 lab=A0}
C {ipin.sym} -600 -540 0 0 {name=p5 lab=CSEL}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=WE}
C {ipin.sym} -600 -460 0 0 {name=p7 lab=RE}
C {ipin.sym} -600 -420 0 0 {name=p8 lab=CLK}
C {ipin.sym} -600 -380 0 0 {name=p9 lab=RET}
C {opin.sym} 4200 -700 0 0 {name=p10 lab=WWL16}
C {opin.sym} 4200 -680 0 0 {name=p11 lab=WWL15}
C {opin.sym} 4200 -660 0 0 {name=p12 lab=WWL14}
C {opin.sym} 4200 -640 0 0 {name=p13 lab=WWL13}
C {opin.sym} 4200 -620 0 0 {name=p14 lab=WWL12}
C {opin.sym} 4200 -600 0 0 {name=p15 lab=WWL11}
C {opin.sym} 4200 -580 0 0 {name=p16 lab=WWL10}
C {opin.sym} 4200 -560 0 0 {name=p17 lab=WWL9}
C {opin.sym} 4200 -540 0 0 {name=p18 lab=WWL8}
C {opin.sym} 4200 -520 0 0 {name=p19 lab=WWL7}
C {opin.sym} 4200 -500 0 0 {name=p20 lab=WWL6}
C {opin.sym} 4200 -480 0 0 {name=p21 lab=WWL5}
C {opin.sym} 4200 -460 0 0 {name=p22 lab=WWL4}
C {opin.sym} 4200 -440 0 0 {name=p23 lab=WWL3}
C {opin.sym} 4200 -420 0 0 {name=p24 lab=WWL2}
C {opin.sym} 4200 -400 0 0 {name=p25 lab=WWL1}
C {opin.sym} 4200 -380 0 0 {name=p26 lab=WWL0}
C {opin.sym} 4200 -340 0 0 {name=p27 lab=RWL16}
C {opin.sym} 4200 -320 0 0 {name=p28 lab=RWL15}
C {opin.sym} 4200 -300 0 0 {name=p29 lab=RWL14}
C {opin.sym} 4200 -280 0 0 {name=p30 lab=RWL13}
C {opin.sym} 4200 -260 0 0 {name=p31 lab=RWL12}
C {opin.sym} 4200 -240 0 0 {name=p32 lab=RWL11}
C {opin.sym} 4200 -220 0 0 {name=p33 lab=RWL10}
C {opin.sym} 4200 -200 0 0 {name=p34 lab=RWL9}
C {opin.sym} 4200 -180 0 0 {name=p35 lab=RWL8}
C {opin.sym} 4200 -160 0 0 {name=p36 lab=RWL7}
C {opin.sym} 4200 -140 0 0 {name=p37 lab=RWL6}
C {opin.sym} 4200 -120 0 0 {name=p38 lab=RWL5}
C {opin.sym} 4200 -100 0 0 {name=p39 lab=RWL4}
C {opin.sym} 4200 -80 0 0 {name=p40 lab=RWL3}
C {opin.sym} 4200 -60 0 0 {name=p41 lab=RWL2}
C {opin.sym} 4200 -40 0 0 {name=p42 lab=RWL1}
C {opin.sym} 4200 -20 0 0 {name=p43 lab=RWL0}
C {iopin.sym} 4200 40 0 0 {name=p44 lab=VDD}
C {iopin.sym} 4200 80 0 0 {name=p45 lab=VSS}
T {INPUT INVERTERS} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MIAP[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=A3,A2,A1,A0}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=A3B,A2B,A1B,A0B}
T {MIAP 0.6/0.13: two NAND3 each, about 3 fF} 60 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MIAN[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l5 lab=A3,A2,A1,A0}
C {lab_pin.sym} 20 -190 0 1 {name=l6 lab=A3B,A2B,A1B,A0B}
C {lab_pin.sym} 20 -160 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=VSS}
T {MIAN 0.3/0.13: half the PMOS width} 60 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MICP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=CSEL}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=CSELB}
T {MICP 1/0.13: CSELB, about 8 fF} 60 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MICN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l13 lab=CSEL}
C {lab_pin.sym} 20 110 0 1 {name=l14 lab=CSELB}
C {lab_pin.sym} 20 140 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 170 0 1 {name=l16 lab=VSS}
T {MICN 0.5/0.13: half the PMOS width} 60 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MIRP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l17 lab=RET}
C {lab_pin.sym} 20 270 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l20 lab=RETB}
T {MIRP 0.6/0.13: RETB, static in a cycle} 60 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MIRN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l21 lab=RET}
C {lab_pin.sym} 20 410 0 1 {name=l22 lab=RETB}
C {lab_pin.sym} 20 440 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 470 0 1 {name=l24 lab=VSS}
T {MIRN 0.3/0.13: half the PMOS width} 60 420 0 0 0.15 0.15 {}
T {ENABLES ([1] write, [0] read)} 700 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MEPC[1:0] l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l25 lab=CLK,CLK}
C {lab_pin.sym} 720 -330 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 720 -300 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 720 -270 0 1 {name=l28 lab=ENWB,ENRB}
T {MEPC 1.2/0.13: fast rise closes the word lines} 760 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=MEPE[1:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -160 0 0 {name=l29 lab=WE,RE}
C {lab_pin.sym} 720 -190 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 720 -160 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 720 -130 0 1 {name=l32 lab=ENWB,ENRB}
T {MEPE 0.6/0.13: NAND3 pull-up (WE or RE)} 760 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -20 0 0 {name=MEPR[1:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -20 0 0 {name=l33 lab=RETB,RETB}
C {lab_pin.sym} 720 -50 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 720 -20 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 720 10 0 1 {name=l36 lab=ENWB,ENRB}
T {MEPR 0.6/0.13: NAND3 pull-up (RETB)} 760 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 140 0 0 {name=MENC[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 140 0 0 {name=l37 lab=CLK,CLK}
C {lab_pin.sym} 720 110 0 1 {name=l38 lab=ENWB,ENRB}
C {lab_pin.sym} 720 140 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 170 0 1 {name=l40 lab=EW1,ER1}
T {MENC 1/0.13: three in series; CLK last, next to the output} 760 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 0 {name=MENE[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 240 0 0 {name=l41 lab=WE,RE}
C {lab_pin.sym} 720 210 0 1 {name=l42 lab=EW1,ER1}
C {lab_pin.sym} 720 240 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 720 270 0 1 {name=l44 lab=EW2,ER2}
T {MENE 1/0.13: NAND3 pull-down (WE or RE)} 760 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=MENR[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 340 0 0 {name=l45 lab=RETB,RETB}
C {lab_pin.sym} 720 310 0 1 {name=l46 lab=EW2,ER2}
C {lab_pin.sym} 720 340 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 720 370 0 1 {name=l48 lab=VSS}
T {MENR 1/0.13: NAND3 pull-down (RETB)} 760 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MEIP[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l49 lab=ENWB,ENRB}
C {lab_pin.sym} 1320 -330 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1320 -300 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1320 -270 0 1 {name=l52 lab=ENW,ENR}
T {MEIP 2/0.13: ENW/ENR, about 12 fF} 1360 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -160 0 0 {name=MEIN[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -160 0 0 {name=l53 lab=ENWB,ENRB}
C {lab_pin.sym} 1320 -190 0 1 {name=l54 lab=ENW,ENR}
C {lab_pin.sym} 1320 -160 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1320 -130 0 1 {name=l56 lab=VSS}
T {MEIN 1/0.13: half the PMOS width} 1360 -180 0 0 0.15 0.15 {}
T {PREDECODE ([11:0] PWB3..0, PRB3..0, QB3..0)} 1900 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=MPDA[11:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -300 0 0 {name=l57 lab=A1,A1,A1B,A1B,A1,A1,A1B,A1B,A3,A3,A3B,A3B}
C {lab_pin.sym} 1920 -330 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1920 -300 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1920 -270 0 1 {name=l60 lab=PWB3,PWB2,PWB1,PWB0,PRB3,PRB2,PRB1,PRB0,QB3,QB2,QB1,QB0}
T {MPDA 0.6/0.13: NAND3 pull-up, first address bit} 1960 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -160 0 0 {name=MPDB[11:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -160 0 0 {name=l61 lab=A0,A0B,A0,A0B,A0,A0B,A0,A0B,A2,A2B,A2,A2B}
C {lab_pin.sym} 1920 -190 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1920 -160 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1920 -130 0 1 {name=l64 lab=PWB3,PWB2,PWB1,PWB0,PRB3,PRB2,PRB1,PRB0,QB3,QB2,QB1,QB0}
T {MPDB 0.6/0.13: NAND3 pull-up, second address bit} 1960 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -20 0 0 {name=MPDC[11:0] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -20 0 0 {name=l65 lab=4*ENW,4*ENR,4*CSELB}
C {lab_pin.sym} 1920 -50 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1920 -20 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1920 10 0 1 {name=l68 lab=PWB3,PWB2,PWB1,PWB0,PRB3,PRB2,PRB1,PRB0,QB3,QB2,QB1,QB0}
T {MPDC 1.5/0.13: enable, fast rise closes the word lines early} 1960 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 140 0 0 {name=MPDN1[11:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 140 0 0 {name=l69 lab=4*ENW,4*ENR,4*CSELB}
C {lab_pin.sym} 1920 110 0 1 {name=l70 lab=PWB3,PWB2,PWB1,PWB0,PRB3,PRB2,PRB1,PRB0,QB3,QB2,QB1,QB0}
C {lab_pin.sym} 1920 140 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1920 170 0 1 {name=l72 lab=PD1W3,PD1W2,PD1W1,PD1W0,PD1R3,PD1R2,PD1R1,PD1R0,PD1Q3,PD1Q2,PD1Q1,PD1Q0}
T {MPDN1 1/0.13: enable next to the output; opens the word line in 60 ps} 1960 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 240 0 0 {name=MPDN2[11:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 240 0 0 {name=l73 lab=A1,A1,A1B,A1B,A1,A1,A1B,A1B,A3,A3,A3B,A3B}
C {lab_pin.sym} 1920 210 0 1 {name=l74 lab=PD1W3,PD1W2,PD1W1,PD1W0,PD1R3,PD1R2,PD1R1,PD1R0,PD1Q3,PD1Q2,PD1Q1,PD1Q0}
C {lab_pin.sym} 1920 240 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1920 270 0 1 {name=l76 lab=PD2W3,PD2W2,PD2W1,PD2W0,PD2R3,PD2R2,PD2R1,PD2R0,PD2Q3,PD2Q2,PD2Q1,PD2Q0}
T {MPDN2 1/0.13: NAND3 pull-down, first address bit} 1960 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 340 0 0 {name=MPDN3[11:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 340 0 0 {name=l77 lab=A0,A0B,A0,A0B,A0,A0B,A0,A0B,A2,A2B,A2,A2B}
C {lab_pin.sym} 1920 310 0 1 {name=l78 lab=PD2W3,PD2W2,PD2W1,PD2W0,PD2R3,PD2R2,PD2R1,PD2R0,PD2Q3,PD2Q2,PD2Q1,PD2Q0}
C {lab_pin.sym} 1920 340 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1920 370 0 1 {name=l80 lab=VSS}
T {MPDN3 1/0.13: NAND3 pull-down, second address bit} 1960 320 0 0 0.15 0.15 {}
T {WORD-LINE DRIVERS ([31:0] WWL15..0, RWL15..0)} 2900 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -300 0 0 {name=MWP1[31:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 -300 0 0 {name=l81 lab=4*QB3,4*QB2,4*QB1,4*QB0,4*QB3,4*QB2,4*QB1,4*QB0}
C {lab_pin.sym} 2920 -330 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 2920 -300 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2920 -270 0 1 {name=l84 lab=WM15,WM14,WM13,WM12,WM11,WM10,WM9,WM8,WM7,WM6,WM5,WM4,WM3,WM2,WM1,WM0,RM15,RM14,RM13,RM12,RM11,RM10,RM9,RM8,RM7,RM6,RM5,RM4,RM3,RM2,RM1,RM0}
T {MWP1 2/0.13: row address, next to VDD} 2960 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -160 0 0 {name=MWP2[31:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 -160 0 0 {name=l85 lab=4*(PWB3,PWB2,PWB1,PWB0),4*(PRB3,PRB2,PRB1,PRB0)}
C {lab_pin.sym} 2920 -190 0 1 {name=l86 lab=WM15,WM14,WM13,WM12,WM11,WM10,WM9,WM8,WM7,WM6,WM5,WM4,WM3,WM2,WM1,WM0,RM15,RM14,RM13,RM12,RM11,RM10,RM9,RM8,RM7,RM6,RM5,RM4,RM3,RM2,RM1,RM0}
C {lab_pin.sym} 2920 -160 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2920 -130 0 1 {name=l88 lab=WWL15,WWL14,WWL13,WWL12,WWL11,WWL10,WWL9,WWL8,WWL7,WWL6,WWL5,WWL4,WWL3,WWL2,WWL1,WWL0,RWL15,RWL14,RWL13,RWL12,RWL11,RWL10,RWL9,RWL8,RWL7,RWL6,RWL5,RWL4,RWL3,RWL2,RWL1,RWL0}
T {MWP2 2/0.13: clocked, WWL up in 0.30 ns at ss_cold} 2960 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=MWN1[31:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 0 0 0 {name=l89 lab=4*QB3,4*QB2,4*QB1,4*QB0,4*QB3,4*QB2,4*QB1,4*QB0}
C {lab_pin.sym} 2920 -30 0 1 {name=l90 lab=WWL15,WWL14,WWL13,WWL12,WWL11,WWL10,WWL9,WWL8,WWL7,WWL6,WWL5,WWL4,WWL3,WWL2,WWL1,WWL0,RWL15,RWL14,RWL13,RWL12,RWL11,RWL10,RWL9,RWL8,RWL7,RWL6,RWL5,RWL4,RWL3,RWL2,RWL1,RWL0}
C {lab_pin.sym} 2920 0 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2920 30 0 1 {name=l92 lab=VSS}
T {MWN1 0.5/0.13: holds the unselected word lines at 0 V} 2960 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 140 0 0 {name=MWN2[31:0] l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 140 0 0 {name=l93 lab=4*(PWB3,PWB2,PWB1,PWB0),4*(PRB3,PRB2,PRB1,PRB0)}
C {lab_pin.sym} 2920 110 0 1 {name=l94 lab=WWL15,WWL14,WWL13,WWL12,WWL11,WWL10,WWL9,WWL8,WWL7,WWL6,WWL5,WWL4,WWL3,WWL2,WWL1,WWL0,RWL15,RWL14,RWL13,RWL12,RWL11,RWL10,RWL9,RWL8,RWL7,RWL6,RWL5,RWL4,RWL3,RWL2,RWL1,RWL0}
C {lab_pin.sym} 2920 140 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2920 170 0 1 {name=l96 lab=VSS}
T {MWN2 0.8/0.13: closes the word line in 0.17 ns at ss_cold} 2960 120 0 0 0.15 0.15 {}
T {CANARY ROW ([1:0] WWL16, RWL16)} 2900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 420 0 0 {name=MCP1[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 420 0 0 {name=l97 lab=CSELB,CSELB}
C {lab_pin.sym} 2920 390 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 2920 420 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 2920 450 0 1 {name=l100 lab=WM16,RM16}
T {MCP1 2/0.13: as MWP1, for the canary row} 2960 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 560 0 0 {name=MCP2[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 560 0 0 {name=l101 lab=ENWB,ENRB}
C {lab_pin.sym} 2920 530 0 1 {name=l102 lab=WM16,RM16}
C {lab_pin.sym} 2920 560 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2920 590 0 1 {name=l104 lab=WWL16,RWL16}
T {MCP2 2/0.13: as MWP2} 2960 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 700 0 0 {name=MCN1[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 700 0 0 {name=l105 lab=CSELB,CSELB}
C {lab_pin.sym} 2920 670 0 1 {name=l106 lab=WWL16,RWL16}
C {lab_pin.sym} 2920 700 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2920 730 0 1 {name=l108 lab=VSS}
T {MCN1 0.5/0.13: as MWN1} 2960 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 840 0 0 {name=MCN2[1:0] l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 840 0 0 {name=l109 lab=ENWB,ENRB}
C {lab_pin.sym} 2920 810 0 1 {name=l110 lab=WWL16,RWL16}
C {lab_pin.sym} 2920 840 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2920 870 0 1 {name=l112 lab=VSS}
T {MCN2 0.5/0.13: as MWN2} 2960 820 0 0 0.15 0.15 {}
