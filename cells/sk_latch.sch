v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC latch, transparent while CLK is low} -340 -420 0 0 0.3 0.3 {}
T {Dynamic hold while CLK is high.} -340 -380 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=CLK}
C {opin.sym} 760 -100 0 0 {name=p3 lab=Q}
C {iopin.sym} 760 -260 0 0 {name=p4 lab=VDD}
C {iopin.sym} 760 200 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -220 0 0 {name=l1 lab=D}
C {lab_pin.sym} 20 -250 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -220 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -190 0 1 {name=l4 lab=N1}
T {M1 0.3/0.13: small, the latches are most of the LCLK load} 60 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 -150 0 1 {name=l6 lab=N1}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -90 0 1 {name=l8 lab=X}
T {M2 0.3/0.13: clock PMOS, off while CLK is high} 60 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l9 lab=D}
C {lab_pin.sym} 20 -10 0 1 {name=l10 lab=X}
C {lab_pin.sym} 20 20 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l12 lab=VSS}
T {M3 0.2/0.13: X drives only M4 and M6} 60 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -220 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -220 0 0 {name=l13 lab=X}
C {lab_pin.sym} 420 -250 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 420 -220 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 420 -190 0 1 {name=l16 lab=N2}
T {M4 0.6/0.13: up to 30 fF (WE, RE) in 0.6 ns} 460 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -120 0 0 {name=l17 lab=CLK}
C {lab_pin.sym} 420 -150 0 1 {name=l18 lab=N2}
C {lab_pin.sym} 420 -120 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -90 0 1 {name=l20 lab=Q}
T {M5 0.6/0.13: clock PMOS, as M4} 460 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 20 0 0 {name=l21 lab=X}
C {lab_pin.sym} 420 -10 0 1 {name=l22 lab=Q}
C {lab_pin.sym} 420 20 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l24 lab=VSS}
T {M6 0.3/0.13: equal edges with the PMOS stack} 460 0 0 0 0.15 0.15 {}
