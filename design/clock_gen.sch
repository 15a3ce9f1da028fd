v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trkb is one stage from clk and trk two, so the pull-down that starts the hold edge in the level shifter switches first} -500 -300 0 0 0.2 0.2 {}
T {clk is gated in the first stages. en changes only while clk is low, so the clock stops and restarts at a rising edge} -500 -270 0 0 0.2 0.2 {}
T {readback of trkh with hv gates on vdd. the hv pmos sees only vdd of gate drive, so the 0.32u lv pmos (gate on vss) lifts holding as soon as the hv nmos lets go. it draws about 67 uA at tt while tracking and keeps rclk within 0.3 ns of the hold instant at ss with the power-down stack below m10. a longer or narrower pmos saves current but puts rclk at the 0.3 ns limit} -20 -300 0 0 0.2 0.2 {}
T {low-threshold inverter: holding only has to reach about a third of vdd} 100 180 0 0 0.2 0.2 {}
T {run_rclk sits at the foot of the stack and is wide, so the rclk rise loses only a few ps} 100 210 0 0 0.2 0.2 {}
T {rclk drives the 12 flip-flop clock pins of goda_logic and wire} 220 240 0 0 0.2 0.2 {}
T {three stages from rclk to latb so the capture always comes first. the last stage drives 15 latches (150 fF) and 40 fF of wire} 580 -300 0 0 0.2 0.2 {}
T {0.55u nmos in the eval_delay3 stack makes up for the series stopped_n device} 960 210 0 0 0.2 0.2 {}
T {0.5u channels keep eval 0.3 ns behind latb at ff, -40 C and 1.32 V, the fastest crossing} 960 180 0 0 0.2 0.2 {}
T {power-down synchroniser} -600 380 0 0 0.3 0.3 {}
T {rclk is held low from the stopping edge until the first clk fall after the restart. releasing it earlier, while trkh is still low, would give a short rclk pulse} -600 410 0 0 0.2 0.2 {}
T {eval is held low for the stopped periods only. it is released at the restarting edge, so its first pulse is longer than usual instead of being cut by the next latb fall} -600 440 0 0 0.2 0.2 {}
C {ipin.sym} -600 -420 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -400 0 0 {name=p2 lab=PD}
C {ipin.sym} -600 -380 0 0 {name=p3 lab=TRKH}
C {opin.sym} -560 -420 0 0 {name=p4 lab=TRK}
C {opin.sym} -560 -400 0 0 {name=p5 lab=TRKB}
C {opin.sym} -560 -380 0 0 {name=p6 lab=RCLK}
C {opin.sym} -560 -360 0 0 {name=p7 lab=LATB}
C {opin.sym} -560 -340 0 0 {name=p8 lab=EVAL}
C {opin.sym} -560 -320 0 0 {name=p9 lab=DCLK}
C {opin.sym} -560 -300 0 0 {name=p10 lab=PDS}
C {iopin.sym} -520 -420 0 0 {name=p11 lab=VDD}
C {iopin.sym} -520 -400 0 0 {name=p12 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -480 -50 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 -80 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -500 -50 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} -460 -20 0 0 {name=l3 lab=clk_inverted}
C {lab_pin.sym} -460 -50 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -50 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 -80 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -440 -50 0 0 {name=l6 lab=en}
C {lab_pin.sym} -400 -20 0 0 {name=l7 lab=clk_inverted}
C {lab_pin.sym} -400 -50 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 100 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 70 0 0 {name=l9 lab=clk_inverted}
C {lab_pin.sym} -500 100 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} -460 130 0 0 {name=l11 lab=clk_stack}
C {lab_pin.sym} -460 100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 200 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 170 0 0 {name=l13 lab=clk_stack}
C {lab_pin.sym} -500 200 0 0 {name=l14 lab=en}
C {lab_pin.sym} -460 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -460 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -50 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -340 -80 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -380 -50 0 0 {name=l18 lab=clk_inverted}
C {lab_pin.sym} -340 -20 0 0 {name=l19 lab=TRK}
C {lab_pin.sym} -340 -50 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 100 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -340 70 0 0 {name=l21 lab=TRK}
C {lab_pin.sym} -380 100 0 0 {name=l22 lab=clk_inverted}
C {lab_pin.sym} -340 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -340 100 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -50 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -80 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -260 -50 0 0 {name=l26 lab=CLK}
C {lab_pin.sym} -220 -20 0 0 {name=l27 lab=TRKB}
C {lab_pin.sym} -220 -50 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -50 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -80 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} -200 -50 0 0 {name=l30 lab=en}
C {lab_pin.sym} -160 -20 0 0 {name=l31 lab=TRKB}
C {lab_pin.sym} -160 -50 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 100 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 70 0 0 {name=l33 lab=TRKB}
C {lab_pin.sym} -260 100 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} -220 130 0 0 {name=l35 lab=trkb_stack}
C {lab_pin.sym} -220 100 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 200 0 0 {name=M34 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 170 0 0 {name=l37 lab=trkb_stack}
C {lab_pin.sym} -260 200 0 0 {name=l38 lab=en}
C {lab_pin.sym} -220 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} -220 200 0 0 {name=l40 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} -80 -50 0 0 {name=M8 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -80 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -100 -50 0 0 {name=l42 lab=TRKH}
C {lab_pin.sym} -60 -20 0 0 {name=l43 lab=holding}
C {lab_pin.sym} -60 -50 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 100 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -60 70 0 0 {name=l45 lab=holding}
C {lab_pin.sym} -100 100 0 0 {name=l46 lab=TRKH}
C {lab_pin.sym} -60 130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} -60 100 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -50 0 0 {name=M9 l=0.13u w=0.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -80 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 0 -50 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 40 -20 0 0 {name=l51 lab=holding}
C {lab_pin.sym} 40 -50 0 0 {name=l52 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 120 -50 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -80 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 100 -50 0 0 {name=l54 lab=holding}
C {lab_pin.sym} 140 -20 0 0 {name=l55 lab=rclk_drive}
C {lab_pin.sym} 140 -50 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -50 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -80 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 160 -50 0 0 {name=l58 lab=run_rclk}
C {lab_pin.sym} 200 -20 0 0 {name=l59 lab=rclk_drive}
C {lab_pin.sym} 200 -50 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 100 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 70 0 0 {name=l61 lab=rclk_drive}
C {lab_pin.sym} 100 100 0 0 {name=l62 lab=holding}
C {lab_pin.sym} 140 130 0 0 {name=l63 lab=rclk_stack}
C {lab_pin.sym} 140 100 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 200 0 0 {name=M36 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 170 0 0 {name=l65 lab=rclk_stack}
C {lab_pin.sym} 100 200 0 0 {name=l66 lab=run_rclk}
C {lab_pin.sym} 140 230 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 140 200 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -50 0 0 {name=M13 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -80 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 220 -50 0 0 {name=l70 lab=rclk_drive}
C {lab_pin.sym} 260 -20 0 0 {name=l71 lab=RCLK}
C {lab_pin.sym} 260 -50 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 70 0 0 {name=l73 lab=RCLK}
C {lab_pin.sym} 220 100 0 0 {name=l74 lab=rclk_drive}
C {lab_pin.sym} 260 130 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 260 100 0 0 {name=l76 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 360 -50 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -80 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 340 -50 0 0 {name=l78 lab=RCLK}
C {lab_pin.sym} 380 -20 0 0 {name=l79 lab=dclk_drive}
C {lab_pin.sym} 380 -50 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 0 {name=l81 lab=dclk_drive}
C {lab_pin.sym} 340 100 0 0 {name=l82 lab=RCLK}
C {lab_pin.sym} 380 130 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 380 100 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -50 0 0 {name=M17 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -80 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 460 -50 0 0 {name=l86 lab=dclk_drive}
C {lab_pin.sym} 500 -20 0 0 {name=l87 lab=DCLK}
C {lab_pin.sym} 500 -50 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l89 lab=DCLK}
C {lab_pin.sym} 460 100 0 0 {name=l90 lab=dclk_drive}
C {lab_pin.sym} 500 130 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 500 100 0 0 {name=l92 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -50 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -80 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 580 -50 0 0 {name=l94 lab=RCLK}
C {lab_pin.sym} 620 -20 0 0 {name=l95 lab=latb_first}
C {lab_pin.sym} 620 -50 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l97 lab=latb_first}
C {lab_pin.sym} 580 100 0 0 {name=l98 lab=RCLK}
C {lab_pin.sym} 620 130 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -50 0 0 {name=M21 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -80 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 700 -50 0 0 {name=l102 lab=latb_first}
C {lab_pin.sym} 740 -20 0 0 {name=l103 lab=latb_second}
C {lab_pin.sym} 740 -50 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 0 {name=l105 lab=latb_second}
C {lab_pin.sym} 700 100 0 0 {name=l106 lab=latb_first}
C {lab_pin.sym} 740 130 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 740 100 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -50 0 0 {name=M23 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -80 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 820 -50 0 0 {name=l110 lab=latb_second}
C {lab_pin.sym} 860 -20 0 0 {name=l111 lab=LATB}
C {lab_pin.sym} 860 -50 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 0 {name=M22 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 0 {name=l113 lab=LATB}
C {lab_pin.sym} 820 100 0 0 {name=l114 lab=latb_second}
C {lab_pin.sym} 860 130 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 860 100 0 0 {name=l116 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 960 -50 0 0 {name=M25 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -80 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 940 -50 0 0 {name=l118 lab=LATB}
C {lab_pin.sym} 980 -20 0 0 {name=l119 lab=eval_delay1}
C {lab_pin.sym} 980 -50 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 100 0 0 {name=M24 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 70 0 0 {name=l121 lab=eval_delay1}
C {lab_pin.sym} 940 100 0 0 {name=l122 lab=LATB}
C {lab_pin.sym} 980 130 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 980 100 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -50 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -80 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1060 -50 0 0 {name=l126 lab=eval_delay1}
C {lab_pin.sym} 1100 -20 0 0 {name=l127 lab=eval_delay2}
C {lab_pin.sym} 1100 -50 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 100 0 0 {name=M26 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 70 0 0 {name=l129 lab=eval_delay2}
C {lab_pin.sym} 1060 100 0 0 {name=l130 lab=eval_delay1}
C {lab_pin.sym} 1100 130 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1100 100 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -50 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1180 -50 0 0 {name=l134 lab=eval_delay2}
C {lab_pin.sym} 1220 -20 0 0 {name=l135 lab=eval_delay3}
C {lab_pin.sym} 1220 -50 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -50 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -80 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1240 -50 0 0 {name=l138 lab=stopped_n}
C {lab_pin.sym} 1280 -20 0 0 {name=l139 lab=eval_delay3}
C {lab_pin.sym} 1280 -50 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M28 l=0.5u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l141 lab=eval_delay3}
C {lab_pin.sym} 1180 100 0 0 {name=l142 lab=eval_delay2}
C {lab_pin.sym} 1220 130 0 0 {name=l143 lab=eval_stack}
C {lab_pin.sym} 1220 100 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M38 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l145 lab=eval_stack}
C {lab_pin.sym} 1180 200 0 0 {name=l146 lab=stopped_n}
C {lab_pin.sym} 1220 230 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -50 0 0 {name=M31 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -80 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1300 -50 0 0 {name=l150 lab=eval_delay3}
C {lab_pin.sym} 1340 -20 0 0 {name=l151 lab=EVAL}
C {lab_pin.sym} 1340 -50 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 100 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 70 0 0 {name=l153 lab=EVAL}
C {lab_pin.sym} 1300 100 0 0 {name=l154 lab=eval_delay3}
C {lab_pin.sym} 1340 130 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1340 100 0 0 {name=l156 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} 1460 -50 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1460 -80 0 0 {name=l157 lab=RCLK}
C {lab_pin.sym} 1460 -20 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 -50 0 0 {name=C2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1540 -80 0 0 {name=l159 lab=LATB}
C {lab_pin.sym} 1540 -20 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1620 -50 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1620 -80 0 0 {name=l161 lab=EVAL}
C {lab_pin.sym} 1620 -20 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 -50 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 -80 0 0 {name=l163 lab=DCLK}
C {lab_pin.sym} 1700 -20 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1780 -50 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1780 -80 0 0 {name=l165 lab=PDS}
C {lab_pin.sym} 1780 -20 0 0 {name=l166 lab=VSS}

C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -500 560 0 0 {name=xsync1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -590 540 0 0 {name=l167 lab=CLK}
C {lab_pin.sym} -590 560 0 0 {name=l168 lab=PD}
C {lab_pin.sym} -590 580 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} -410 540 0 0 {name=l170 lab=pd_meta}
C {lab_pin.sym} -410 560 0 0 {name=l171 lab=pd_meta_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -200 560 0 0 {name=xsync2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -290 540 0 0 {name=l172 lab=CLK}
C {lab_pin.sym} -290 560 0 0 {name=l173 lab=pd_meta}
C {lab_pin.sym} -290 580 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} -110 540 0 0 {name=l175 lab=PDS}
C {lab_pin.sym} -110 560 0 0 {name=l176 lab=pds_n}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 100 560 0 0 {name=xenable VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 10 540 0 0 {name=l177 lab=CLK}
C {lab_pin.sym} 10 560 0 0 {name=l178 lab=pds_n}
C {lab_pin.sym} 10 580 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 190 540 0 0 {name=l180 lab=en}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -200 760 0 0 {name=xstop VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -290 740 0 0 {name=l181 lab=CLK}
C {lab_pin.sym} -290 760 0 0 {name=l182 lab=PDS}
C {lab_pin.sym} -290 780 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} -110 740 0 0 {name=l184 lab=stopped}
C {lab_pin.sym} -110 760 0 0 {name=l185 lab=stopped_n}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 100 760 0 0 {name=xrelease VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 10 740 0 0 {name=l186 lab=CLK}
C {lab_pin.sym} 10 760 0 0 {name=l187 lab=stopped}
C {lab_pin.sym} 10 780 0 0 {name=l188 lab=VDD}
C {lab_pin.sym} 190 740 0 0 {name=l189 lab=stopped_held}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 760 0 0 {name=xrun VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 740 0 0 {name=l190 lab=stopped}
C {lab_pin.sym} 340 780 0 0 {name=l191 lab=stopped_held}
C {lab_pin.sym} 460 760 0 0 {name=l192 lab=run_rclk}
