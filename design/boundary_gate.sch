v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand3: nwl = !(a & b & cn)} -300 -300 0 0 0.3 0.3 {}
T {wl = !nwl, drives the word line to the rom at the left end of the row} 300 -300 0 0 0.3 0.3 {}
T {three-high stack 0.9u so the fall matches one 0.3u device} -300 320 0 0 0.2 0.2 {}
T {0.8u pull-ups: a row must drop within 0.3 ns of a late cb at ss} -300 -260 0 0 0.2 0.2 {}
T {inverter 1:1, low threshold so the old row falls before the new one rises} 300 -260 0 0 0.2 0.2 {}
T {inverter 2u/2u: every gate drives the 600 um line of wl15 in time} 300 -230 0 0 0.2 0.2 {}
C {ipin.sym} -400 -340 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=CN}
C {opin.sym} -360 -340 0 0 {name=p4 lab=WL}
C {iopin.sym} -320 -340 0 0 {name=p5 lab=VDD}
C {iopin.sym} -320 -320 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -150 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 -180 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -280 -150 0 0 {name=l2 lab=A}
C {lab_pin.sym} -240 -120 0 0 {name=l3 lab=nwl}
C {lab_pin.sym} -240 -150 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -150 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -180 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -180 -150 0 0 {name=l6 lab=B}
C {lab_pin.sym} -140 -120 0 0 {name=l7 lab=nwl}
C {lab_pin.sym} -140 -150 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -150 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -180 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -80 -150 0 0 {name=l10 lab=CN}
C {lab_pin.sym} -40 -120 0 0 {name=l11 lab=nwl}
C {lab_pin.sym} -40 -150 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 0 0 0 {name=M4 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -30 0 0 {name=l13 lab=nwl}
C {lab_pin.sym} -180 0 0 0 {name=l14 lab=A}
C {lab_pin.sym} -140 30 0 0 {name=l15 lab=n1}
C {lab_pin.sym} -140 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 100 0 0 {name=M5 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 70 0 0 {name=l17 lab=n1}
C {lab_pin.sym} -180 100 0 0 {name=l18 lab=B}
C {lab_pin.sym} -140 130 0 0 {name=l19 lab=n2}
C {lab_pin.sym} -140 100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 200 0 0 {name=M6 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 170 0 0 {name=l21 lab=n2}
C {lab_pin.sym} -180 200 0 0 {name=l22 lab=CN}
C {lab_pin.sym} -140 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -140 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -150 0 0 {name=M7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -180 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 320 -150 0 0 {name=l26 lab=nwl}
C {lab_pin.sym} 360 -120 0 0 {name=l27 lab=WL}
C {lab_pin.sym} 360 -150 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=M8 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l29 lab=WL}
C {lab_pin.sym} 320 0 0 0 {name=l30 lab=nwl}
C {lab_pin.sym} 360 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 360 0 0 0 {name=l32 lab=VSS}
