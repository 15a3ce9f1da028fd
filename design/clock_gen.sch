v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trkb is one stage from clk and trk two, so the pull-down that starts the hold edge in the level shifter switches first} -500 -300 0 0 0.2 0.2 {}
T {readback of trkh with hv gates on vdd. the hv pmos sees only vdd of gate drive, so the 0.3u lv pmos (gate on vss) lifts holding as soon as the hv nmos lets go. it draws about 60 uA at tt while tracking and keeps rclk within 0.3 ns of the hold instant at ss. a longer pmos saves current but puts rclk at the 0.3 ns limit} -20 -300 0 0 0.2 0.2 {}
T {low-threshold inverter: holding only has to reach about a third of vdd} 100 180 0 0 0.2 0.2 {}
T {rclk drives six flip-flop clock pins and wire} 220 200 0 0 0.2 0.2 {}
T {three stages from rclk to latb so the capture always comes first. the last stage drives 15 latches (150 fF) and 40 fF of wire} 580 -300 0 0 0.2 0.2 {}
T {0.5u channels keep eval 0.3 ns behind latb at ff, -40 C and 1.32 V, the fastest crossing} 960 180 0 0 0.2 0.2 {}
C {ipin.sym} -600 -420 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -400 0 0 {name=p2 lab=TRKH}
C {opin.sym} -560 -420 0 0 {name=p3 lab=TRK}
C {opin.sym} -560 -400 0 0 {name=p4 lab=TRKB}
C {opin.sym} -560 -380 0 0 {name=p5 lab=RCLK}
C {opin.sym} -560 -360 0 0 {name=p6 lab=LATB}
C {opin.sym} -560 -340 0 0 {name=p7 lab=EVAL}
C {opin.sym} -560 -320 0 0 {name=p8 lab=DCLK}
C {iopin.sym} -520 -420 0 0 {name=p9 lab=VDD}
C {iopin.sym} -520 -400 0 0 {name=p10 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -480 -50 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 -80 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -500 -50 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} -460 -20 0 0 {name=l3 lab=clk_inverted}
C {lab_pin.sym} -460 -50 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 70 0 0 {name=l5 lab=clk_inverted}
C {lab_pin.sym} -500 100 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} -460 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -460 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -50 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -340 -80 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -380 -50 0 0 {name=l10 lab=clk_inverted}
C {lab_pin.sym} -340 -20 0 0 {name=l11 lab=TRK}
C {lab_pin.sym} -340 -50 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 100 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -340 70 0 0 {name=l13 lab=TRK}
C {lab_pin.sym} -380 100 0 0 {name=l14 lab=clk_inverted}
C {lab_pin.sym} -340 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -340 100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -50 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -80 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -260 -50 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} -220 -20 0 0 {name=l19 lab=TRKB}
C {lab_pin.sym} -220 -50 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 100 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 70 0 0 {name=l21 lab=TRKB}
C {lab_pin.sym} -260 100 0 0 {name=l22 lab=CLK}
C {lab_pin.sym} -220 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -220 100 0 0 {name=l24 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} -80 -50 0 0 {name=M8 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -80 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -100 -50 0 0 {name=l26 lab=TRKH}
C {lab_pin.sym} -60 -20 0 0 {name=l27 lab=holding}
C {lab_pin.sym} -60 -50 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 100 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -60 70 0 0 {name=l29 lab=holding}
C {lab_pin.sym} -100 100 0 0 {name=l30 lab=TRKH}
C {lab_pin.sym} -60 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} -60 100 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -50 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -80 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 0 -50 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 40 -20 0 0 {name=l35 lab=holding}
C {lab_pin.sym} 40 -50 0 0 {name=l36 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 120 -50 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -80 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 100 -50 0 0 {name=l38 lab=holding}
C {lab_pin.sym} 140 -20 0 0 {name=l39 lab=rclk_drive}
C {lab_pin.sym} 140 -50 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 100 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 70 0 0 {name=l41 lab=rclk_drive}
C {lab_pin.sym} 100 100 0 0 {name=l42 lab=holding}
C {lab_pin.sym} 140 130 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 140 100 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -50 0 0 {name=M13 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -80 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 220 -50 0 0 {name=l46 lab=rclk_drive}
C {lab_pin.sym} 260 -20 0 0 {name=l47 lab=RCLK}
C {lab_pin.sym} 260 -50 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 70 0 0 {name=l49 lab=RCLK}
C {lab_pin.sym} 220 100 0 0 {name=l50 lab=rclk_drive}
C {lab_pin.sym} 260 130 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 260 100 0 0 {name=l52 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 360 -50 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -80 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 340 -50 0 0 {name=l54 lab=RCLK}
C {lab_pin.sym} 380 -20 0 0 {name=l55 lab=dclk_drive}
C {lab_pin.sym} 380 -50 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 0 {name=l57 lab=dclk_drive}
C {lab_pin.sym} 340 100 0 0 {name=l58 lab=RCLK}
C {lab_pin.sym} 380 130 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 380 100 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -50 0 0 {name=M17 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -80 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 460 -50 0 0 {name=l62 lab=dclk_drive}
C {lab_pin.sym} 500 -20 0 0 {name=l63 lab=DCLK}
C {lab_pin.sym} 500 -50 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l65 lab=DCLK}
C {lab_pin.sym} 460 100 0 0 {name=l66 lab=dclk_drive}
C {lab_pin.sym} 500 130 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 500 100 0 0 {name=l68 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -50 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -80 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 580 -50 0 0 {name=l70 lab=RCLK}
C {lab_pin.sym} 620 -20 0 0 {name=l71 lab=latb_first}
C {lab_pin.sym} 620 -50 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l73 lab=latb_first}
C {lab_pin.sym} 580 100 0 0 {name=l74 lab=RCLK}
C {lab_pin.sym} 620 130 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -50 0 0 {name=M21 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -80 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 700 -50 0 0 {name=l78 lab=latb_first}
C {lab_pin.sym} 740 -20 0 0 {name=l79 lab=latb_second}
C {lab_pin.sym} 740 -50 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 0 {name=l81 lab=latb_second}
C {lab_pin.sym} 700 100 0 0 {name=l82 lab=latb_first}
C {lab_pin.sym} 740 130 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 740 100 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -50 0 0 {name=M23 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -80 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 820 -50 0 0 {name=l86 lab=latb_second}
C {lab_pin.sym} 860 -20 0 0 {name=l87 lab=LATB}
C {lab_pin.sym} 860 -50 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 0 {name=M22 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 0 {name=l89 lab=LATB}
C {lab_pin.sym} 820 100 0 0 {name=l90 lab=latb_second}
C {lab_pin.sym} 860 130 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 860 100 0 0 {name=l92 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 960 -50 0 0 {name=M25 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -80 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 940 -50 0 0 {name=l94 lab=LATB}
C {lab_pin.sym} 980 -20 0 0 {name=l95 lab=eval_delay1}
C {lab_pin.sym} 980 -50 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 100 0 0 {name=M24 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 70 0 0 {name=l97 lab=eval_delay1}
C {lab_pin.sym} 940 100 0 0 {name=l98 lab=LATB}
C {lab_pin.sym} 980 130 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 980 100 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -50 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -80 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1060 -50 0 0 {name=l102 lab=eval_delay1}
C {lab_pin.sym} 1100 -20 0 0 {name=l103 lab=eval_delay2}
C {lab_pin.sym} 1100 -50 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 100 0 0 {name=M26 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 70 0 0 {name=l105 lab=eval_delay2}
C {lab_pin.sym} 1060 100 0 0 {name=l106 lab=eval_delay1}
C {lab_pin.sym} 1100 130 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1100 100 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -50 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1180 -50 0 0 {name=l110 lab=eval_delay2}
C {lab_pin.sym} 1220 -20 0 0 {name=l111 lab=eval_delay3}
C {lab_pin.sym} 1220 -50 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M28 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l113 lab=eval_delay3}
C {lab_pin.sym} 1180 100 0 0 {name=l114 lab=eval_delay2}
C {lab_pin.sym} 1220 130 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -50 0 0 {name=M31 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -80 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1300 -50 0 0 {name=l118 lab=eval_delay3}
C {lab_pin.sym} 1340 -20 0 0 {name=l119 lab=EVAL}
C {lab_pin.sym} 1340 -50 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 100 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 70 0 0 {name=l121 lab=EVAL}
C {lab_pin.sym} 1300 100 0 0 {name=l122 lab=eval_delay3}
C {lab_pin.sym} 1340 130 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1340 100 0 0 {name=l124 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} 1460 -50 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1460 -80 0 0 {name=l125 lab=RCLK}
C {lab_pin.sym} 1460 -20 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 -50 0 0 {name=C2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1540 -80 0 0 {name=l127 lab=LATB}
C {lab_pin.sym} 1540 -20 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1620 -50 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1620 -80 0 0 {name=l129 lab=EVAL}
C {lab_pin.sym} 1620 -20 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 -50 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 -80 0 0 {name=l131 lab=DCLK}
C {lab_pin.sym} 1700 -20 0 0 {name=l132 lab=VSS}
