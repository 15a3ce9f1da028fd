v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {each input pulls a small mirror node, not an output. the diode keeps the swing of the mirror node short and the mirror lifts its output with the full VDDH gate drive, so the weak hv input devices at 1.08 V load only the mirror node} -500 -420 0 0 0.2 0.2 {}
T {the cutoff on the mirror node opens once the far output has switched, so no current flows while either phase is held} -500 -400 0 0 0.2 0.2 {}
T {hold_mirror lifts trkhb and, through hold_drive, pulls trkh down, so both hold edges start from one node and their skew tracks over the corners} -500 -380 0 0 0.2 0.2 {}
T {m15, m16 and the keepers hold both outputs while the clocks are stopped, when the drive nodes float} -500 -360 0 0 0.2 0.2 {}
C {ipin.sym} -600 -520 0 0 {name=p1 lab=TRK}
C {ipin.sym} -600 -500 0 0 {name=p2 lab=TRKB}
C {opin.sym} -560 -520 0 0 {name=p3 lab=TRKH}
C {opin.sym} -560 -500 0 0 {name=p4 lab=TRKHB}
C {iopin.sym} -520 -520 0 0 {name=p6 lab=VDDH}
C {iopin.sym} -520 -500 0 0 {name=p7 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} -400 200 0 0 {name=M1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l1 lab=track_input}
C {lab_pin.sym} -420 200 0 0 {name=l2 lab=TRK}
C {lab_pin.sym} -380 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -380 200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 100 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 0 {name=l5 lab=track_mirror}
C {lab_pin.sym} -420 100 0 0 {name=l6 lab=TRKHB}
C {lab_pin.sym} -380 130 0 0 {name=l7 lab=track_input}
C {lab_pin.sym} -380 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -50 0 0 {name=M3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -80 0 0 {name=l9 lab=VDDH}
C {lab_pin.sym} -420 -50 0 0 {name=l10 lab=track_mirror}
C {lab_pin.sym} -380 -20 0 0 {name=l11 lab=track_mirror}
C {lab_pin.sym} -380 -50 0 0 {name=l12 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 -50 0 0 {name=M4 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -80 0 0 {name=l13 lab=VDDH}
C {lab_pin.sym} -300 -50 0 0 {name=l14 lab=track_mirror}
C {lab_pin.sym} -260 -20 0 0 {name=l15 lab=TRKH}
C {lab_pin.sym} -260 -50 0 0 {name=l16 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -50 0 0 {name=M5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -80 0 0 {name=l17 lab=VDDH}
C {lab_pin.sym} -180 -50 0 0 {name=l18 lab=track_mirror}
C {lab_pin.sym} -140 -20 0 0 {name=l19 lab=track_drive}
C {lab_pin.sym} -140 -50 0 0 {name=l20 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 100 0 0 {name=M6 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -140 70 0 0 {name=l21 lab=track_drive}
C {lab_pin.sym} -180 100 0 0 {name=l22 lab=TRKB}
C {lab_pin.sym} -140 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -140 100 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 100 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 70 0 0 {name=l25 lab=TRKHB}
C {lab_pin.sym} -60 100 0 0 {name=l26 lab=track_drive}
C {lab_pin.sym} -20 130 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l28 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=M8 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l29 lab=hold_input}
C {lab_pin.sym} 80 200 0 0 {name=l30 lab=TRKB}
C {lab_pin.sym} 120 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l33 lab=hold_mirror}
C {lab_pin.sym} 80 100 0 0 {name=l34 lab=TRKH}
C {lab_pin.sym} 120 130 0 0 {name=l35 lab=hold_input}
C {lab_pin.sym} 120 100 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -50 0 0 {name=M10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 0 {name=l37 lab=VDDH}
C {lab_pin.sym} 80 -50 0 0 {name=l38 lab=hold_mirror}
C {lab_pin.sym} 120 -20 0 0 {name=l39 lab=hold_mirror}
C {lab_pin.sym} 120 -50 0 0 {name=l40 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -50 0 0 {name=M11 l=0.4u w=2.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -80 0 0 {name=l41 lab=VDDH}
C {lab_pin.sym} 200 -50 0 0 {name=l42 lab=hold_mirror}
C {lab_pin.sym} 240 -20 0 0 {name=l43 lab=TRKHB}
C {lab_pin.sym} 240 -50 0 0 {name=l44 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -50 0 0 {name=M12 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -80 0 0 {name=l45 lab=VDDH}
C {lab_pin.sym} 320 -50 0 0 {name=l46 lab=hold_mirror}
C {lab_pin.sym} 360 -20 0 0 {name=l47 lab=hold_drive}
C {lab_pin.sym} 360 -50 0 0 {name=l48 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 100 0 0 {name=M13 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 70 0 0 {name=l49 lab=hold_drive}
C {lab_pin.sym} 320 100 0 0 {name=l50 lab=TRK}
C {lab_pin.sym} 360 130 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 360 100 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 100 0 0 {name=M14 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 0 {name=l53 lab=TRKH}
C {lab_pin.sym} 440 100 0 0 {name=l54 lab=hold_drive}
C {lab_pin.sym} 480 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 480 100 0 0 {name=l56 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l57 lab=TRKH}
C {lab_pin.sym} 580 100 0 0 {name=l58 lab=TRKB}
C {lab_pin.sym} 620 130 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 100 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 0 {name=l61 lab=TRKHB}
C {lab_pin.sym} 700 100 0 0 {name=l62 lab=TRK}
C {lab_pin.sym} 740 130 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 740 100 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -50 0 0 {name=M17 l=0.4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -80 0 0 {name=l65 lab=VDDH}
C {lab_pin.sym} 580 -50 0 0 {name=l66 lab=TRKHB}
C {lab_pin.sym} 620 -20 0 0 {name=l67 lab=TRKH}
C {lab_pin.sym} 620 -50 0 0 {name=l68 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -50 0 0 {name=M18 l=0.4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -80 0 0 {name=l69 lab=VDDH}
C {lab_pin.sym} 700 -50 0 0 {name=l70 lab=TRKH}
C {lab_pin.sym} 740 -20 0 0 {name=l71 lab=TRKHB}
C {lab_pin.sym} 740 -50 0 0 {name=l72 lab=VDDH}

