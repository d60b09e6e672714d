v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header: PMOS switch VDD to VRAIL, on while HDR_EN is high} -340 -420 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=HDR_EN}
C {iopin.sym} 760 -100 0 0 {name=p2 lab=VRAIL}
C {iopin.sym} 760 -300 0 0 {name=p3 lab=VDD}
C {iopin.sym} 760 200 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -220 0 0 {name=l1 lab=HDR_EN}
C {lab_pin.sym} 20 -250 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -220 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -190 0 1 {name=l4 lab=G}
T {MDP 1/0.13: switch off in under 0.1 ns} 60 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l5 lab=HDR_EN}
C {lab_pin.sym} 20 -10 0 1 {name=l6 lab=G}
C {lab_pin.sym} 20 20 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
T {MDN 0.5/0.13: switch on} 60 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MSW l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l9 lab=G}
C {lab_pin.sym} 420 -130 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -100 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -70 0 1 {name=l12 lab=VRAIL}
T {MSW 4/0.5, 2 fingers: rail up in 11 ns at ss_cold} 460 -130 0 0 0.15 0.15 {}
T {L = 0.5 um, not the minimum, for 8x less off current.} 460 -105 0 0 0.15 0.15 {}
