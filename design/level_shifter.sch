v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-downs 14u: with 1.08 V of gate drive they set the delay at ss, 105 C} -400 160 0 0 0.2 0.2 {}
T {keepers 0.4u only hold the state, so the pull-downs see little contention} -400 -260 0 0 0.2 0.2 {}
T {assist stacks 5u pull the rising side up fast and cut off once the output on that side has switched. wider stacks load the other side and get slower} -400 -240 0 0 0.2 0.2 {}
T {trkh drives the 12u switch gate and trkhb 11.3u of dummy gates} 300 -260 0 0 0.2 0.2 {}
T {right inverter trips low so that trkh rises soon after the slow rise of right. trkhb rises within 40 ps of trkh falling at every corner} 300 -240 0 0 0.2 0.2 {}
C {ipin.sym} -500 -360 0 0 {name=p1 lab=TRK}
C {ipin.sym} -500 -340 0 0 {name=p2 lab=TRKB}
C {opin.sym} -460 -360 0 0 {name=p3 lab=TRKH}
C {opin.sym} -460 -340 0 0 {name=p4 lab=TRKHB}
C {iopin.sym} -420 -360 0 0 {name=p5 lab=VDD}
C {iopin.sym} -420 -340 0 0 {name=p6 lab=VDDH}
C {iopin.sym} -420 -320 0 0 {name=p7 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=M1 l=0.45u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=l1 lab=left}
C {lab_pin.sym} -320 100 0 0 {name=l2 lab=TRK}
C {lab_pin.sym} -280 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -280 100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 100 0 0 {name=M2 l=0.45u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=l5 lab=right}
C {lab_pin.sym} -120 100 0 0 {name=l6 lab=TRKB}
C {lab_pin.sym} -80 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -80 100 0 0 {name=l8 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} -300 -50 0 0 {name=M3 l=0.4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -80 0 0 {name=l9 lab=VDDH}
C {lab_pin.sym} -320 -50 0 0 {name=l10 lab=right}
C {lab_pin.sym} -280 -20 0 0 {name=l11 lab=left}
C {lab_pin.sym} -280 -50 0 0 {name=l12 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -50 0 0 {name=M4 l=0.4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -80 0 0 {name=l13 lab=VDDH}
C {lab_pin.sym} -120 -50 0 0 {name=l14 lab=left}
C {lab_pin.sym} -80 -20 0 0 {name=l15 lab=right}
C {lab_pin.sym} -80 -50 0 0 {name=l16 lab=VDDH}

C {sg13g2_pr/sg13_hv_pmos.sym} -300 -200 0 0 {name=M5 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l17 lab=VDDH}
C {lab_pin.sym} -320 -200 0 0 {name=l18 lab=right}
C {lab_pin.sym} -280 -170 0 0 {name=l19 lab=left_assist}
C {lab_pin.sym} -280 -200 0 0 {name=l20 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -130 0 0 {name=M6 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -160 0 0 {name=l21 lab=left_assist}
C {lab_pin.sym} -320 -130 0 0 {name=l22 lab=TRKHB}
C {lab_pin.sym} -280 -100 0 0 {name=l23 lab=left}
C {lab_pin.sym} -280 -130 0 0 {name=l24 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -200 0 0 {name=M7 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l25 lab=VDDH}
C {lab_pin.sym} -120 -200 0 0 {name=l26 lab=left}
C {lab_pin.sym} -80 -170 0 0 {name=l27 lab=right_assist}
C {lab_pin.sym} -80 -200 0 0 {name=l28 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -130 0 0 {name=M8 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -160 0 0 {name=l29 lab=right_assist}
C {lab_pin.sym} -120 -130 0 0 {name=l30 lab=TRKH}
C {lab_pin.sym} -80 -100 0 0 {name=l31 lab=right}
C {lab_pin.sym} -80 -130 0 0 {name=l32 lab=VDDH}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 -50 0 0 {name=M9 l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 0 {name=l33 lab=VDDH}
C {lab_pin.sym} 80 -50 0 0 {name=l34 lab=right}
C {lab_pin.sym} 120 -20 0 0 {name=l35 lab=right_inverted}
C {lab_pin.sym} 120 -50 0 0 {name=l36 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M10 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l37 lab=right_inverted}
C {lab_pin.sym} 80 100 0 0 {name=l38 lab=right}
C {lab_pin.sym} 120 130 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -50 0 0 {name=M11 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -80 0 0 {name=l41 lab=VDDH}
C {lab_pin.sym} 200 -50 0 0 {name=l42 lab=right_inverted}
C {lab_pin.sym} 240 -20 0 0 {name=l43 lab=TRKH}
C {lab_pin.sym} 240 -50 0 0 {name=l44 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 100 0 0 {name=M12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 70 0 0 {name=l45 lab=TRKH}
C {lab_pin.sym} 200 100 0 0 {name=l46 lab=right_inverted}
C {lab_pin.sym} 240 130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 240 100 0 0 {name=l48 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 340 -50 0 0 {name=M13 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -80 0 0 {name=l49 lab=VDDH}
C {lab_pin.sym} 320 -50 0 0 {name=l50 lab=left}
C {lab_pin.sym} 360 -20 0 0 {name=l51 lab=left_inverted}
C {lab_pin.sym} 360 -50 0 0 {name=l52 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 100 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 70 0 0 {name=l53 lab=left_inverted}
C {lab_pin.sym} 320 100 0 0 {name=l54 lab=left}
C {lab_pin.sym} 360 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 360 100 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -50 0 0 {name=M15 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -80 0 0 {name=l57 lab=VDDH}
C {lab_pin.sym} 440 -50 0 0 {name=l58 lab=left_inverted}
C {lab_pin.sym} 480 -20 0 0 {name=l59 lab=TRKHB}
C {lab_pin.sym} 480 -50 0 0 {name=l60 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 100 0 0 {name=M16 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 0 {name=l61 lab=TRKHB}
C {lab_pin.sym} 440 100 0 0 {name=l62 lab=left_inverted}
C {lab_pin.sym} 480 130 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 480 100 0 0 {name=l64 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} 600 -50 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -80 0 0 {name=l65 lab=TRKH}
C {lab_pin.sym} 600 -20 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 -50 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 680 -80 0 0 {name=l67 lab=TRKHB}
C {lab_pin.sym} 680 -20 0 0 {name=l68 lab=VSS}
