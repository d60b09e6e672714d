v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=VRAIL}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=BLEED_EN}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=IBN}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=IBP}
C {ipin.sym} -300 0 0 0 {name=p5 lab=VREF}
C {iopin.sym} -300 40 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 80 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MSW l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=BLEED_EN}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=VRAIL}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=X}
T {MSW 1u/0.5u: under 10 kohm on, pA off at ff_hot} 60 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MCS l=10u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=IBN}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=X}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=VSS}
T {MCS 4 x 0.3u/10u: 4 bias units, 0.07-0.27 uA, for the descent where the pass is cut off (slow corners)} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=MFB l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -260 0 0 {name=l9 lab=IBP}
C {lab_pin.sym} 420 -290 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -260 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -230 0 1 {name=l12 lab=CEIL}
T {MFB: one unit of the OTA's six-unit tail} 460 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=MF l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -160 0 0 {name=l13 lab=VREF}
C {lab_pin.sym} 420 -190 0 1 {name=l14 lab=CEIL}
C {lab_pin.sym} 420 -160 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 420 -130 0 1 {name=l16 lab=FD}
T {MF 1u/6u at VREF: 1/6 of M2's W/L with one sixth of the tail, so CEIL sits at the OTA's tail at its ceiling} 460 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=MFS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=l17 lab=BLEED_EN}
C {lab_pin.sym} 420 -90 0 1 {name=l18 lab=FD}
C {lab_pin.sym} 420 -60 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -30 0 1 {name=l20 lab=VSS}
T {MFS: with BLEED_EN low MFB pulls CEIL to VDD and MR is off} 460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -160 0 0 {name=MR l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -160 0 0 {name=l21 lab=CEIL}
C {lab_pin.sym} 820 -190 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 820 -160 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 820 -130 0 1 {name=l24 lab=DN}
T {MR 0.15u/10u, a copy of main0 with its gate at CEIL: what the pass leaks at the OTA ceiling} 860 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 40 0 0 {name=MD l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 40 0 0 {name=l25 lab=DN}
C {lab_pin.sym} 820 10 0 1 {name=l26 lab=DN}
C {lab_pin.sym} 820 40 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 820 70 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 40 0 0 {name=MDP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 40 0 0 {name=l33 lab=FD}
C {lab_pin.sym} 1120 10 0 1 {name=l34 lab=DN}
C {lab_pin.sym} 1120 40 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1120 70 0 1 {name=l36 lab=VSS}
T {MDP: DN held at VSS while the bleed is off (FD then follows CEIL up)} 1160 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 140 0 0 {name=MO l=10u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 140 0 0 {name=l29 lab=DN}
C {lab_pin.sym} 820 110 0 1 {name=l30 lab=X}
C {lab_pin.sym} 820 140 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 170 0 1 {name=l32 lab=VSS}
T {MD, MO 1:4: the bleed follows what the pass leaks at the ceiling (MOS corner and VDD), not rhigh} 860 110 0 0 0.2 0.2 {}
