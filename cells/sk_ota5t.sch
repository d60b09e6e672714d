v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -260 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -220 0 0 {name=p2 lab=INN}
C {opin.sym} 400 -260 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=IBP}
C {iopin.sym} 400 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} 400 -180 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MT l=4u w=1u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=IBP}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=TAIL}
T {MT 6 x 1u/4u: 240 nA tail, stiff at 0.2 V of headroom} 60 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -80 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -80 0 0 {name=l5 lab=INP}
C {lab_pin.sym} -80 -110 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} -80 -80 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -80 -50 0 1 {name=l8 lab=D1}
T {M1, M2 4u/4u: weak inversion, gm/Id near 25; body at VDD lifts the ceiling} -400 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -80 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 120 -110 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 120 -80 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 120 -50 0 1 {name=l12 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=M3 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 60 0 0 {name=l13 lab=D1}
C {lab_pin.sym} -80 30 0 1 {name=l14 lab=D1}
C {lab_pin.sym} -80 60 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -80 90 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M4 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 60 0 0 {name=l17 lab=D1}
C {lab_pin.sym} 120 30 0 1 {name=l18 lab=OUT}
C {lab_pin.sym} 120 60 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 90 0 1 {name=l20 lab=VSS}
T {M3, M4 0.5u/20u: highest Early voltage down to 0.3 V of drain} -400 120 0 0 0.2 0.2 {}
T {INP (tap) is the non-inverting input} -400 160 0 0 0.2 0.2 {}
