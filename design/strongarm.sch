v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail on and resets off while latb is low} -300 -440 0 0 0.3 0.3 {}
T {inn side (ln) rises when inp > inn, so its inverter gives outp} -300 -410 0 0 0.3 0.3 {}
T {pair 4u/0.3u: w l = 1.2 um2 gives 2.8 mV sigma between the two, inside the 6 mV latch budget} -300 -250 0 0 0.2 0.2 {}
T {pair well tied to the tail node, inputs sit near 0.3 V and vdd is 1.08 V at ss} -300 -230 0 0 0.2 0.2 {}
T {cross pmos 2u, cross nmos 1.5u/0.2u for matching, both regenerate after the pair has integrated} -300 -50 0 0 0.2 0.2 {}
T {resets 0.5u: four nodes to vss within the 2.5 ns reset phase} 300 -280 0 0 0.2 0.2 {}
T {output inverters drive one nand2 input and a short wire} 300 -30 0 0 0.2 0.2 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -480 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=LATB}
C {opin.sym} -360 -500 0 0 {name=p4 lab=OUTP}
C {opin.sym} -360 -480 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -320 -500 0 0 {name=p6 lab=VDD}
C {iopin.sym} -320 -480 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -350 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -380 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -80 -350 0 0 {name=l2 lab=LATB}
C {lab_pin.sym} -40 -320 0 0 {name=l3 lab=tail}
C {lab_pin.sym} -40 -350 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -200 0 0 {name=M2 l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -230 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -180 -200 0 0 {name=l6 lab=INP}
C {lab_pin.sym} -140 -170 0 0 {name=l7 lab=xp}
C {lab_pin.sym} -140 -200 0 0 {name=l8 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -200 0 0 {name=M3 l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -230 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 40 -200 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 80 -170 0 0 {name=l11 lab=xn}
C {lab_pin.sym} 80 -200 0 0 {name=l12 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -110 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -140 0 0 {name=l13 lab=xp}
C {lab_pin.sym} -180 -110 0 0 {name=l14 lab=ln}
C {lab_pin.sym} -140 -80 0 0 {name=l15 lab=lp}
C {lab_pin.sym} -140 -110 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -110 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -140 0 0 {name=l17 lab=xn}
C {lab_pin.sym} 40 -110 0 0 {name=l18 lab=lp}
C {lab_pin.sym} 80 -80 0 0 {name=l19 lab=ln}
C {lab_pin.sym} 80 -110 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 20 0 0 {name=M6 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -10 0 0 {name=l21 lab=lp}
C {lab_pin.sym} -180 20 0 0 {name=l22 lab=ln}
C {lab_pin.sym} -140 50 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -140 20 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 20 0 0 {name=M7 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -10 0 0 {name=l25 lab=ln}
C {lab_pin.sym} 40 20 0 0 {name=l26 lab=lp}
C {lab_pin.sym} 80 50 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 80 20 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -350 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -380 0 0 {name=l29 lab=xp}
C {lab_pin.sym} 280 -350 0 0 {name=l30 lab=LATB}
C {lab_pin.sym} 320 -320 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 320 -350 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -350 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -380 0 0 {name=l33 lab=xn}
C {lab_pin.sym} 380 -350 0 0 {name=l34 lab=LATB}
C {lab_pin.sym} 420 -320 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 420 -350 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -350 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -380 0 0 {name=l37 lab=lp}
C {lab_pin.sym} 480 -350 0 0 {name=l38 lab=LATB}
C {lab_pin.sym} 520 -320 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 520 -350 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -350 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 0 {name=l41 lab=ln}
C {lab_pin.sym} 580 -350 0 0 {name=l42 lab=LATB}
C {lab_pin.sym} 620 -320 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 620 -350 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 280 -150 0 0 {name=l46 lab=ln}
C {lab_pin.sym} 320 -120 0 0 {name=l47 lab=OUTP}
C {lab_pin.sym} 320 -150 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 280 -60 0 0 {name=l50 lab=ln}
C {lab_pin.sym} 320 -30 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 320 -60 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 480 -150 0 0 {name=l54 lab=lp}
C {lab_pin.sym} 520 -120 0 0 {name=l55 lab=OUTN}
C {lab_pin.sym} 520 -150 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l57 lab=OUTN}
C {lab_pin.sym} 480 -60 0 0 {name=l58 lab=lp}
C {lab_pin.sym} 520 -30 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 520 -60 0 0 {name=l60 lab=VSS}
