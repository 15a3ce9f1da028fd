v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cells 0.5u: b rises 0.5 ns after eval at ss, half the 1 ns budget} -200 -300 0 0 0.2 0.2 {}
T {footer 4u sinks row 15, which discharges all four bit lines} -200 -270 0 0 0.2 0.2 {}
T {keeper 0.15u/0.5u only replaces leakage, so a single cell wins easily} -200 -240 0 0 0.2 0.2 {}
T {precharge 1u refills a bit line long before eval rises} -200 -180 0 0 0.2 0.2 {}
T {output inverter 1u/0.5u drives the register input and its route} -200 -150 0 0 0.2 0.2 {}
T {wire: bit line 15f, cell sources 20f, eval 10f, outputs 10f} -200 -210 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=WL1}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=WL2}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=WL3}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=WL4}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=WL5}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=WL6}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=WL7}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=WL8}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=WL9}
C {ipin.sym} -400 -120 0 0 {name=p10 lab=WL10}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=WL11}
C {ipin.sym} -400 -80 0 0 {name=p12 lab=WL12}
C {ipin.sym} -400 -60 0 0 {name=p13 lab=WL13}
C {ipin.sym} -400 -40 0 0 {name=p14 lab=WL14}
C {ipin.sym} -400 -20 0 0 {name=p15 lab=WL15}
C {ipin.sym} -400 0 0 0 {name=p16 lab=EVAL}
C {opin.sym} -400 20 0 0 {name=p17 lab=B0}
C {opin.sym} -400 40 0 0 {name=p18 lab=B1}
C {opin.sym} -400 60 0 0 {name=p19 lab=B2}
C {opin.sym} -400 80 0 0 {name=p20 lab=B3}
C {iopin.sym} -400 100 0 0 {name=p21 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=bl0}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=WL1}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=foot}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l5 lab=bl1}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=WL2}
C {lab_pin.sym} 220 230 0 0 {name=l7 lab=foot}
C {lab_pin.sym} 220 200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=bl0}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=WL3}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=foot}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l13 lab=bl1}
C {lab_pin.sym} 180 300 0 0 {name=l14 lab=WL3}
C {lab_pin.sym} 220 330 0 0 {name=l15 lab=foot}
C {lab_pin.sym} 220 300 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l17 lab=bl2}
C {lab_pin.sym} 380 400 0 0 {name=l18 lab=WL4}
C {lab_pin.sym} 420 430 0 0 {name=l19 lab=foot}
C {lab_pin.sym} 420 400 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l21 lab=bl0}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=WL5}
C {lab_pin.sym} 20 530 0 0 {name=l23 lab=foot}
C {lab_pin.sym} 20 500 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l25 lab=bl2}
C {lab_pin.sym} 380 500 0 0 {name=l26 lab=WL5}
C {lab_pin.sym} 420 530 0 0 {name=l27 lab=foot}
C {lab_pin.sym} 420 500 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l29 lab=bl1}
C {lab_pin.sym} 180 600 0 0 {name=l30 lab=WL6}
C {lab_pin.sym} 220 630 0 0 {name=l31 lab=foot}
C {lab_pin.sym} 220 600 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l33 lab=bl2}
C {lab_pin.sym} 380 600 0 0 {name=l34 lab=WL6}
C {lab_pin.sym} 420 630 0 0 {name=l35 lab=foot}
C {lab_pin.sym} 420 600 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l37 lab=bl0}
C {lab_pin.sym} -20 700 0 0 {name=l38 lab=WL7}
C {lab_pin.sym} 20 730 0 0 {name=l39 lab=foot}
C {lab_pin.sym} 20 700 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l41 lab=bl1}
C {lab_pin.sym} 180 700 0 0 {name=l42 lab=WL7}
C {lab_pin.sym} 220 730 0 0 {name=l43 lab=foot}
C {lab_pin.sym} 220 700 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l45 lab=bl2}
C {lab_pin.sym} 380 700 0 0 {name=l46 lab=WL7}
C {lab_pin.sym} 420 730 0 0 {name=l47 lab=foot}
C {lab_pin.sym} 420 700 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l49 lab=bl3}
C {lab_pin.sym} 580 800 0 0 {name=l50 lab=WL8}
C {lab_pin.sym} 620 830 0 0 {name=l51 lab=foot}
C {lab_pin.sym} 620 800 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l53 lab=bl0}
C {lab_pin.sym} -20 900 0 0 {name=l54 lab=WL9}
C {lab_pin.sym} 20 930 0 0 {name=l55 lab=foot}
C {lab_pin.sym} 20 900 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l57 lab=bl3}
C {lab_pin.sym} 580 900 0 0 {name=l58 lab=WL9}
C {lab_pin.sym} 620 930 0 0 {name=l59 lab=foot}
C {lab_pin.sym} 620 900 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l61 lab=bl1}
C {lab_pin.sym} 180 1000 0 0 {name=l62 lab=WL10}
C {lab_pin.sym} 220 1030 0 0 {name=l63 lab=foot}
C {lab_pin.sym} 220 1000 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l65 lab=bl3}
C {lab_pin.sym} 580 1000 0 0 {name=l66 lab=WL10}
C {lab_pin.sym} 620 1030 0 0 {name=l67 lab=foot}
C {lab_pin.sym} 620 1000 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l69 lab=bl0}
C {lab_pin.sym} -20 1100 0 0 {name=l70 lab=WL11}
C {lab_pin.sym} 20 1130 0 0 {name=l71 lab=foot}
C {lab_pin.sym} 20 1100 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l73 lab=bl1}
C {lab_pin.sym} 180 1100 0 0 {name=l74 lab=WL11}
C {lab_pin.sym} 220 1130 0 0 {name=l75 lab=foot}
C {lab_pin.sym} 220 1100 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l77 lab=bl3}
C {lab_pin.sym} 580 1100 0 0 {name=l78 lab=WL11}
C {lab_pin.sym} 620 1130 0 0 {name=l79 lab=foot}
C {lab_pin.sym} 620 1100 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l81 lab=bl2}
C {lab_pin.sym} 380 1200 0 0 {name=l82 lab=WL12}
C {lab_pin.sym} 420 1230 0 0 {name=l83 lab=foot}
C {lab_pin.sym} 420 1200 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l85 lab=bl3}
C {lab_pin.sym} 580 1200 0 0 {name=l86 lab=WL12}
C {lab_pin.sym} 620 1230 0 0 {name=l87 lab=foot}
C {lab_pin.sym} 620 1200 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l89 lab=bl0}
C {lab_pin.sym} -20 1300 0 0 {name=l90 lab=WL13}
C {lab_pin.sym} 20 1330 0 0 {name=l91 lab=foot}
C {lab_pin.sym} 20 1300 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l93 lab=bl2}
C {lab_pin.sym} 380 1300 0 0 {name=l94 lab=WL13}
C {lab_pin.sym} 420 1330 0 0 {name=l95 lab=foot}
C {lab_pin.sym} 420 1300 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l97 lab=bl3}
C {lab_pin.sym} 580 1300 0 0 {name=l98 lab=WL13}
C {lab_pin.sym} 620 1330 0 0 {name=l99 lab=foot}
C {lab_pin.sym} 620 1300 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l101 lab=bl1}
C {lab_pin.sym} 180 1400 0 0 {name=l102 lab=WL14}
C {lab_pin.sym} 220 1430 0 0 {name=l103 lab=foot}
C {lab_pin.sym} 220 1400 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l105 lab=bl2}
C {lab_pin.sym} 380 1400 0 0 {name=l106 lab=WL14}
C {lab_pin.sym} 420 1430 0 0 {name=l107 lab=foot}
C {lab_pin.sym} 420 1400 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l109 lab=bl3}
C {lab_pin.sym} 580 1400 0 0 {name=l110 lab=WL14}
C {lab_pin.sym} 620 1430 0 0 {name=l111 lab=foot}
C {lab_pin.sym} 620 1400 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l113 lab=bl0}
C {lab_pin.sym} -20 1500 0 0 {name=l114 lab=WL15}
C {lab_pin.sym} 20 1530 0 0 {name=l115 lab=foot}
C {lab_pin.sym} 20 1500 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l117 lab=bl1}
C {lab_pin.sym} 180 1500 0 0 {name=l118 lab=WL15}
C {lab_pin.sym} 220 1530 0 0 {name=l119 lab=foot}
C {lab_pin.sym} 220 1500 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l121 lab=bl2}
C {lab_pin.sym} 380 1500 0 0 {name=l122 lab=WL15}
C {lab_pin.sym} 420 1530 0 0 {name=l123 lab=foot}
C {lab_pin.sym} 420 1500 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l125 lab=bl3}
C {lab_pin.sym} 580 1500 0 0 {name=l126 lab=WL15}
C {lab_pin.sym} 620 1530 0 0 {name=l127 lab=foot}
C {lab_pin.sym} 620 1500 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1700 0 0 {name=M33 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 0 {name=l129 lab=foot}
C {lab_pin.sym} 980 1700 0 0 {name=l130 lab=EVAL}
C {lab_pin.sym} 1020 1730 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1020 1700 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l134 lab=EVAL}
C {lab_pin.sym} 20 -70 0 0 {name=l135 lab=bl0}
C {lab_pin.sym} 20 -100 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M35 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=l138 lab=B0}
C {lab_pin.sym} 1020 -70 0 0 {name=l139 lab=bl0}
C {lab_pin.sym} 1020 -100 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1980 -100 0 0 {name=l142 lab=bl0}
C {lab_pin.sym} 2020 -70 0 0 {name=l143 lab=B0}
C {lab_pin.sym} 2020 -100 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 50 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 20 0 0 {name=l145 lab=B0}
C {lab_pin.sym} 1980 50 0 0 {name=l146 lab=bl0}
C {lab_pin.sym} 2020 80 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 2020 50 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l150 lab=EVAL}
C {lab_pin.sym} 220 -70 0 0 {name=l151 lab=bl1}
C {lab_pin.sym} 220 -100 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M39 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l154 lab=B1}
C {lab_pin.sym} 1220 -70 0 0 {name=l155 lab=bl1}
C {lab_pin.sym} 1220 -100 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 2180 -100 0 0 {name=l158 lab=bl1}
C {lab_pin.sym} 2220 -70 0 0 {name=l159 lab=B1}
C {lab_pin.sym} 2220 -100 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 50 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 20 0 0 {name=l161 lab=B1}
C {lab_pin.sym} 2180 50 0 0 {name=l162 lab=bl1}
C {lab_pin.sym} 2220 80 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 2220 50 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l166 lab=EVAL}
C {lab_pin.sym} 420 -70 0 0 {name=l167 lab=bl2}
C {lab_pin.sym} 420 -100 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=M43 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 1380 -100 0 0 {name=l170 lab=B2}
C {lab_pin.sym} 1420 -70 0 0 {name=l171 lab=bl2}
C {lab_pin.sym} 1420 -100 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 2380 -100 0 0 {name=l174 lab=bl2}
C {lab_pin.sym} 2420 -70 0 0 {name=l175 lab=B2}
C {lab_pin.sym} 2420 -100 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 50 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 20 0 0 {name=l177 lab=B2}
C {lab_pin.sym} 2380 50 0 0 {name=l178 lab=bl2}
C {lab_pin.sym} 2420 80 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 2420 50 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l182 lab=EVAL}
C {lab_pin.sym} 620 -70 0 0 {name=l183 lab=bl3}
C {lab_pin.sym} 620 -100 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=M47 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 1580 -100 0 0 {name=l186 lab=B3}
C {lab_pin.sym} 1620 -70 0 0 {name=l187 lab=bl3}
C {lab_pin.sym} 1620 -100 0 0 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -100 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 2580 -100 0 0 {name=l190 lab=bl3}
C {lab_pin.sym} 2620 -70 0 0 {name=l191 lab=B3}
C {lab_pin.sym} 2620 -100 0 0 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 50 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 20 0 0 {name=l193 lab=B3}
C {lab_pin.sym} 2580 50 0 0 {name=l194 lab=bl3}
C {lab_pin.sym} 2620 80 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 2620 50 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l197 lab=bl0}
C {lab_pin.sym} 3000 30 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 200 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 170 0 0 {name=l199 lab=B0}
C {lab_pin.sym} 3000 230 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3100 0 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 0 {name=l201 lab=bl1}
C {lab_pin.sym} 3100 30 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3100 200 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3100 170 0 0 {name=l203 lab=B1}
C {lab_pin.sym} 3100 230 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 0 0 0 {name=C5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l205 lab=bl2}
C {lab_pin.sym} 3200 30 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 200 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3200 170 0 0 {name=l207 lab=B2}
C {lab_pin.sym} 3200 230 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 0 0 0 {name=C7 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 0 {name=l209 lab=bl3}
C {lab_pin.sym} 3300 30 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 200 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3300 170 0 0 {name=l211 lab=B3}
C {lab_pin.sym} 3300 230 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 400 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 370 0 0 {name=l213 lab=foot}
C {lab_pin.sym} 3000 430 0 0 {name=l214 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3100 400 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3100 370 0 0 {name=l215 lab=EVAL}
C {lab_pin.sym} 3100 430 0 0 {name=l216 lab=VSS}
