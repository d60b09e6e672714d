v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=REG_EN}
C {opin.sym} -700 -360 0 0 {name=p2 lab=IBP}
C {opin.sym} -700 -320 0 0 {name=p3 lab=IBN}
C {iopin.sym} -700 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -700 -240 0 0 {name=p5 lab=VSS}
T {threshold-referenced bias, I = V_GS(M1)/R_B} -700 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -60 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -60 0 0 {name=l1 lab=REG_EN}
C {lab_pin.sym} -480 -90 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -480 -60 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -480 -30 0 1 {name=l4 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 60 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 60 0 0 {name=l5 lab=REG_EN}
C {lab_pin.sym} -480 30 0 1 {name=l6 lab=ENB}
C {lab_pin.sym} -480 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -480 90 0 1 {name=l8 lab=VSS}
T {MPI/MNI: ENB = !REG_EN} -560 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=MPEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -200 0 0 {name=l9 lab=REG_EN}
C {lab_pin.sym} -280 -230 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -280 -200 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -280 -170 0 1 {name=l12 lab=IBP}
T {MPEN: PMOS units off while REG_EN is low} -300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=MNEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 200 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} -280 170 0 1 {name=l14 lab=NB}
C {lab_pin.sym} -280 200 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -280 230 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 320 0 0 {name=MNEO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 320 0 0 {name=l17 lab=ENB}
C {lab_pin.sym} -280 290 0 1 {name=l18 lab=IBN}
C {lab_pin.sym} -280 320 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -280 350 0 1 {name=l20 lab=VSS}
T {MNEN, MNEO: NB and IBN at VSS while REG_EN is low} -300 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l21 lab=IBP}
C {lab_pin.sym} 20 -230 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l24 lab=IBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l25 lab=IBP}
C {lab_pin.sym} 220 -230 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 220 -170 0 1 {name=l28 lab=NB}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l29 lab=IBP}
C {lab_pin.sym} 420 -230 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 420 -200 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 420 -170 0 1 {name=l32 lab=IBN}
T {MP1-MP3 1u/4u: the PMOS unit, 40 nA} 0 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 20 -90 0 1 {name=l34 lab=IBP}
C {lab_pin.sym} 20 -60 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l36 lab=RT}
T {M2 1u/1u: follower, R_B at V_GS(M1)} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 60 0 0 {name=RB w=0.5e-6 l=2100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 30 0 0 {name=l37 lab=RT}
C {lab_pin.sym} 0 90 0 0 {name=l38 lab=VSS}
T {R_B rhigh 0.5u x 2100u: 6.2 Mohm, its tempco offsets that of V_GS(M1)} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l39 lab=RT}
C {lab_pin.sym} 220 30 0 1 {name=l40 lab=NB}
C {lab_pin.sym} 220 60 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 220 90 0 1 {name=l42 lab=VSS}
T {M1 0.3u/10u: the reference V_GS, moderate inversion} 240 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l43 lab=NB}
C {lab_pin.sym} 200 230 0 0 {name=l44 lab=VSS}
T {CC 0.6 pF: dominant pole on NB; the loop oscillates without it} 240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN3 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l45 lab=IBN}
C {lab_pin.sym} 420 30 0 1 {name=l46 lab=IBN}
C {lab_pin.sym} 420 60 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 420 90 0 1 {name=l48 lab=VSS}
T {MN3 0.3u/10u: NMOS unit diode for the bleed and floor load} 440 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MSE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l49 lab=ENB}
C {lab_pin.sym} 620 -230 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 620 -200 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l52 lab=S1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=MS2 l=70u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -80 0 0 {name=l53 lab=NB}
C {lab_pin.sym} 620 -110 0 1 {name=l54 lab=S1}
C {lab_pin.sym} 620 -80 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 620 -50 0 1 {name=l56 lab=SU}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 60 0 0 {name=l57 lab=RT}
C {lab_pin.sym} 620 30 0 1 {name=l58 lab=SU}
C {lab_pin.sym} 620 60 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 620 90 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MSD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 60 0 0 {name=l61 lab=ENB}
C {lab_pin.sym} 820 30 0 1 {name=l62 lab=SU}
C {lab_pin.sym} 820 60 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 820 90 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -80 0 0 {name=MS1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -80 0 0 {name=l65 lab=SU}
C {lab_pin.sym} 820 -110 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 820 -80 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 820 -50 0 1 {name=l68 lab=NB}
T {START-UP: MS2 0.15u/70u weak, longer starts late at ff_hot} 560 130 0 0 0.2 0.2 {}
