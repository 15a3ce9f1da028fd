v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand q: q = !(sb & qb)} -300 -260 0 0 0.3 0.3 {}
T {nand qb: qb = !(rb & q)} 100 -260 0 0 0.3 0.3 {}
T {series nmos at 1u, pull-downs only race the held node} -300 140 0 0 0.2 0.2 {}
T {load is three nand3 gates and wire, 1u pull-up holds 100 ps edges} -300 -220 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=SB}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=RB}
C {opin.sym} -360 -300 0 0 {name=p3 lab=Q}
C {opin.sym} -360 -280 0 0 {name=p4 lab=QB}
C {iopin.sym} -320 -300 0 0 {name=p5 lab=VDD}
C {iopin.sym} -320 -280 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -150 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 -180 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -280 -150 0 0 {name=l2 lab=SB}
C {lab_pin.sym} -240 -120 0 0 {name=l3 lab=Q}
C {lab_pin.sym} -240 -150 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -150 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -180 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -180 -150 0 0 {name=l6 lab=QB}
C {lab_pin.sym} -140 -120 0 0 {name=l7 lab=Q}
C {lab_pin.sym} -140 -150 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 -30 0 0 {name=l9 lab=Q}
C {lab_pin.sym} -280 0 0 0 {name=l10 lab=SB}
C {lab_pin.sym} -240 30 0 0 {name=l11 lab=n1}
C {lab_pin.sym} -240 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 70 0 0 {name=l13 lab=n1}
C {lab_pin.sym} -280 100 0 0 {name=l14 lab=QB}
C {lab_pin.sym} -240 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -240 100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -150 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -180 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 120 -150 0 0 {name=l18 lab=RB}
C {lab_pin.sym} 160 -120 0 0 {name=l19 lab=QB}
C {lab_pin.sym} 160 -150 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -150 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -180 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 220 -150 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 260 -120 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 260 -150 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l25 lab=QB}
C {lab_pin.sym} 120 0 0 0 {name=l26 lab=RB}
C {lab_pin.sym} 160 30 0 0 {name=l27 lab=n2}
C {lab_pin.sym} 160 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 100 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 70 0 0 {name=l29 lab=n2}
C {lab_pin.sym} 120 100 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 160 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 160 100 0 0 {name=l32 lab=VSS}
