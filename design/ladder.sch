v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {segment 4u x 2.6u: 187 ohm with contacts, 3 k in all, large area for matching} -400 -480 0 0 0.2 0.2 {}
T {end dummies are shorted to their reference and carry no current} -400 -450 0 0 0.2 0.2 {}
T {150 fF mim per tap, kick recovery has margin even at the 74 fF minimum} -400 -420 0 0 0.2 0.2 {}
T {10 fF per tap for the route to its slice} -400 -390 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=VREFP}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=VREFN}
C {opin.sym} -600 -360 0 0 {name=p3 lab=T1}
C {opin.sym} -600 -340 0 0 {name=p4 lab=T2}
C {opin.sym} -600 -320 0 0 {name=p5 lab=T3}
C {opin.sym} -600 -300 0 0 {name=p6 lab=T4}
C {opin.sym} -600 -280 0 0 {name=p7 lab=T5}
C {opin.sym} -600 -260 0 0 {name=p8 lab=T6}
C {opin.sym} -600 -240 0 0 {name=p9 lab=T7}
C {opin.sym} -600 -220 0 0 {name=p10 lab=T8}
C {opin.sym} -600 -200 0 0 {name=p11 lab=T9}
C {opin.sym} -600 -180 0 0 {name=p12 lab=T10}
C {opin.sym} -600 -160 0 0 {name=p13 lab=T11}
C {opin.sym} -600 -140 0 0 {name=p14 lab=T12}
C {opin.sym} -600 -120 0 0 {name=p15 lab=T13}
C {opin.sym} -600 -100 0 0 {name=p16 lab=T14}
C {opin.sym} -600 -80 0 0 {name=p17 lab=T15}
C {iopin.sym} -600 -60 0 0 {name=p18 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=4u l=2.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l1 lab=T1}
C {lab_pin.sym} 0 430 0 0 {name=l2 lab=VREFN}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R2 w=4u l=2.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l3 lab=T2}
C {lab_pin.sym} 0 350 0 0 {name=l4 lab=T1}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R3 w=4u l=2.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l5 lab=T3}
C {lab_pin.sym} 0 270 0 0 {name=l6 lab=T2}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R4 w=4u l=2.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l7 lab=T4}
C {lab_pin.sym} 0 190 0 0 {name=l8 lab=T3}
C {sg13g2_pr/rppd.sym} 0 80 0 0 {name=R5 w=4u l=2.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 50 0 0 {name=l9 lab=T5}
C {lab_pin.sym} 0 110 0 0 {name=l10 lab=T4}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R6 w=4u l=2.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l11 lab=T6}
C {lab_pin.sym} 0 30 0 0 {name=l12 lab=T5}
C {sg13g2_pr/rppd.sym} 0 -80 0 0 {name=R7 w=4u l=2.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -110 0 0 {name=l13 lab=T7}
C {lab_pin.sym} 0 -50 0 0 {name=l14 lab=T6}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=R8 w=4u l=2.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -190 0 0 {name=l15 lab=T8}
C {lab_pin.sym} 0 -130 0 0 {name=l16 lab=T7}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R9 w=4u l=2.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -270 0 0 {name=l17 lab=T9}
C {lab_pin.sym} 0 -210 0 0 {name=l18 lab=T8}
C {sg13g2_pr/rppd.sym} 0 -320 0 0 {name=R10 w=4u l=2.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -350 0 0 {name=l19 lab=T10}
C {lab_pin.sym} 0 -290 0 0 {name=l20 lab=T9}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R11 w=4u l=2.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l21 lab=T11}
C {lab_pin.sym} 0 -370 0 0 {name=l22 lab=T10}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=R12 w=4u l=2.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -510 0 0 {name=l23 lab=T12}
C {lab_pin.sym} 0 -450 0 0 {name=l24 lab=T11}
C {sg13g2_pr/rppd.sym} 0 -560 0 0 {name=R13 w=4u l=2.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -590 0 0 {name=l25 lab=T13}
C {lab_pin.sym} 0 -530 0 0 {name=l26 lab=T12}
C {sg13g2_pr/rppd.sym} 0 -640 0 0 {name=R14 w=4u l=2.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -670 0 0 {name=l27 lab=T14}
C {lab_pin.sym} 0 -610 0 0 {name=l28 lab=T13}
C {sg13g2_pr/rppd.sym} 0 -720 0 0 {name=R15 w=4u l=2.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -750 0 0 {name=l29 lab=T15}
C {lab_pin.sym} 0 -690 0 0 {name=l30 lab=T14}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=R16 w=4u l=2.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 0 {name=l31 lab=VREFP}
C {lab_pin.sym} 0 -770 0 0 {name=l32 lab=T15}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R17 w=4u l=2.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l33 lab=VREFN}
C {lab_pin.sym} 0 510 0 0 {name=l34 lab=VREFN}
C {sg13g2_pr/rppd.sym} 0 -880 0 0 {name=R18 w=4u l=2.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -910 0 0 {name=l35 lab=VREFP}
C {lab_pin.sym} 0 -850 0 0 {name=l36 lab=VREFP}
C {sg13g2_pr/cap_cmim.sym} 200 360 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 330 0 0 {name=l37 lab=T1}
C {lab_pin.sym} 200 390 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 360 0 0 {name=C16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 330 0 0 {name=l39 lab=T1}
C {lab_pin.sym} 300 390 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 280 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 250 0 0 {name=l41 lab=T2}
C {lab_pin.sym} 200 310 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 280 0 0 {name=C17 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 250 0 0 {name=l43 lab=T2}
C {lab_pin.sym} 300 310 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l45 lab=T3}
C {lab_pin.sym} 200 230 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=C18 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l47 lab=T3}
C {lab_pin.sym} 300 230 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 120 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 90 0 0 {name=l49 lab=T4}
C {lab_pin.sym} 200 150 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 120 0 0 {name=C19 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 90 0 0 {name=l51 lab=T4}
C {lab_pin.sym} 300 150 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 40 0 0 {name=C5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 10 0 0 {name=l53 lab=T5}
C {lab_pin.sym} 200 70 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 40 0 0 {name=C20 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 10 0 0 {name=l55 lab=T5}
C {lab_pin.sym} 300 70 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -40 0 0 {name=C6 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -70 0 0 {name=l57 lab=T6}
C {lab_pin.sym} 200 -10 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -40 0 0 {name=C21 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 -70 0 0 {name=l59 lab=T6}
C {lab_pin.sym} 300 -10 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -120 0 0 {name=C7 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -150 0 0 {name=l61 lab=T7}
C {lab_pin.sym} 200 -90 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -120 0 0 {name=C22 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 -150 0 0 {name=l63 lab=T7}
C {lab_pin.sym} 300 -90 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C8 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l65 lab=T8}
C {lab_pin.sym} 200 -170 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -200 0 0 {name=C23 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l67 lab=T8}
C {lab_pin.sym} 300 -170 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -280 0 0 {name=C9 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -310 0 0 {name=l69 lab=T9}
C {lab_pin.sym} 200 -250 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -280 0 0 {name=C24 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 -310 0 0 {name=l71 lab=T9}
C {lab_pin.sym} 300 -250 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -360 0 0 {name=C10 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -390 0 0 {name=l73 lab=T10}
C {lab_pin.sym} 200 -330 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -360 0 0 {name=C25 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 -390 0 0 {name=l75 lab=T10}
C {lab_pin.sym} 300 -330 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -440 0 0 {name=C11 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -470 0 0 {name=l77 lab=T11}
C {lab_pin.sym} 200 -410 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -440 0 0 {name=C26 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 -470 0 0 {name=l79 lab=T11}
C {lab_pin.sym} 300 -410 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -520 0 0 {name=C12 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -550 0 0 {name=l81 lab=T12}
C {lab_pin.sym} 200 -490 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -520 0 0 {name=C27 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 -550 0 0 {name=l83 lab=T12}
C {lab_pin.sym} 300 -490 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -600 0 0 {name=C13 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -630 0 0 {name=l85 lab=T13}
C {lab_pin.sym} 200 -570 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -600 0 0 {name=C28 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 -630 0 0 {name=l87 lab=T13}
C {lab_pin.sym} 300 -570 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -680 0 0 {name=C14 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -710 0 0 {name=l89 lab=T14}
C {lab_pin.sym} 200 -650 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -680 0 0 {name=C29 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 -710 0 0 {name=l91 lab=T14}
C {lab_pin.sym} 300 -650 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -760 0 0 {name=C15 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -790 0 0 {name=l93 lab=T15}
C {lab_pin.sym} 200 -730 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -760 0 0 {name=C30 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 -790 0 0 {name=l95 lab=T15}
C {lab_pin.sym} 300 -730 0 0 {name=l96 lab=VSS}
