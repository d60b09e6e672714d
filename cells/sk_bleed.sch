v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=VRAIL}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=BLEED_EN}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=IBN}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MSW l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=BLEED_EN}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=VRAIL}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=X}
T {MSW 1u/0.5u: under 10 kohm on, pA off at ff_hot} 60 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MCS l=10u w=0.3u ng=1 m=17 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=IBN}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=X}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=VSS}
T {MCS 17 x 0.3u/10u: 17 bias units, about 0.7 uA} 60 60 0 0 0.2 0.2 {}
