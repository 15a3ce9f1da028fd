v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch 12u/0.45u: 165 ohm at vin 1.0 V, vddh 3.0 V, ss, -40 C, and 290 ohm at 105 C} -300 -200 0 0 0.2 0.2 {}
T {dummies take back the channel charge when trkhb rises. the vin side is 6u, half the switch. the vh side is trimmed to 5.3u because less than half of the channel charge leaves toward vh. retrim it when the preamplifier input changes} -300 -180 0 0 0.2 0.2 {}
T {9.8u square mim, 0.15 pF: with the drawn front end and the 15 drawn slices the hold node is 0.61 pF to 0.74 pF over the input range and the corners} -300 120 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {opin.sym} -360 -300 0 0 {name=p2 lab=VH}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=TRKH}
C {ipin.sym} -400 -260 0 0 {name=p4 lab=TRKHB}
C {iopin.sym} -320 -300 0 0 {name=p5 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} -200 -50 0 0 {name=M2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -80 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -220 -50 0 0 {name=l2 lab=TRKHB}
C {lab_pin.sym} -180 -20 0 0 {name=l3 lab=VIN}
C {lab_pin.sym} -180 -50 0 0 {name=l4 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} -60 -50 0 0 {name=M1 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -80 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} -80 -50 0 0 {name=l6 lab=TRKH}
C {lab_pin.sym} -40 -20 0 0 {name=l7 lab=VH}
C {lab_pin.sym} -40 -50 0 0 {name=l8 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 80 -50 0 0 {name=M3 l=0.45u w=5.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -80 0 0 {name=l9 lab=VH}
C {lab_pin.sym} 60 -50 0 0 {name=l10 lab=TRKHB}
C {lab_pin.sym} 100 -20 0 0 {name=l11 lab=VH}
C {lab_pin.sym} 100 -50 0 0 {name=l12 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 80 80 0 0 {name=C1 model=cap_cmim w=9.8e-6 l=9.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 50 0 0 {name=l13 lab=VH}
C {lab_pin.sym} 80 110 0 0 {name=l14 lab=VSS}

