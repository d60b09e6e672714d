v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {canary sink bias LKB} -700 -560 0 0 0.2 0.2 {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=REG_EN}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=IBP}
C {opin.sym} -700 -320 0 0 {name=p3 lab=LKB}
C {iopin.sym} -700 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -700 -240 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MRP l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=IBP}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=LKB}
T {MRP 0.15/1.5: replica of canary MP1; one to one, the sink load on the rail is halved} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MND l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=LKB}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=LKB}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=VSS}
T {MND 0.3/2: diode, the sink's unit; long L for low DIBL} 60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -60 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -60 0 0 {name=l9 lab=REG_EN}
C {lab_pin.sym} -380 -90 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -380 -60 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -380 -30 0 1 {name=l12 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 60 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 60 0 0 {name=l13 lab=REG_EN}
C {lab_pin.sym} -380 30 0 1 {name=l14 lab=ENB}
C {lab_pin.sym} -380 60 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -380 90 0 1 {name=l16 lab=VSS}
T {MPI/MNI: ENB = !REG_EN} -460 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MNOFF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l17 lab=ENB}
C {lab_pin.sym} 320 30 0 1 {name=l18 lab=LKB}
C {lab_pin.sym} 320 60 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 90 0 1 {name=l20 lab=VSS}
T {MNOFF 0.15/0.13: LKB at VSS while REG_EN is low} 340 100 0 0 0.2 0.2 {}
