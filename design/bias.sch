v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ibias diode 10u/2u in two 5u fingers (vsg near 1 V at 10 uA). it only drives gates, so the tail kickback never reaches the pin} -300 -330 0 0 0.2 0.2 {}
T {vb diode at four times the ibias current, each preamp tail is 1.75 times it. 40 uA slews vb and its 8 pF in about 0.25 us, where 10 uA took over 1 us} 200 -330 0 0 0.2 0.2 {}
T {vb runs past all 15 slices, 1 pF to vddh holds it against the tail kickback} 200 -300 0 0 0.2 0.2 {}
T {m2 is 2 % narrower than the diode because m2 and m4 sit at higher drain voltages than the diodes they copy} -300 -300 0 0 0.2 0.2 {}
T {in power-down vb goes to vddh, m14 opens the mirror branch and m7 holds the sink off. the ibias diode keeps the pin current, so the pin voltage does not move} -300 220 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -360 -400 0 0 {name=p2 lab=VB}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=PD}
C {iopin.sym} -320 -400 0 0 {name=p4 lab=VDD}
C {iopin.sym} -280 -400 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -240 -400 0 0 {name=p6 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} -200 -200 0 0 {name=M1 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l1 lab=VDDH}
C {lab_pin.sym} -220 -200 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} -180 -170 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} -180 -200 0 0 {name=l4 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 -200 0 0 {name=M2 l=2u w=9.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -230 0 0 {name=l5 lab=VDDH}
C {lab_pin.sym} -100 -200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} -60 -170 0 0 {name=l7 lab=mirror_top}
C {lab_pin.sym} -60 -200 0 0 {name=l8 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 -50 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -80 0 0 {name=l9 lab=mirror}
C {lab_pin.sym} -100 -50 0 0 {name=l10 lab=mirror}
C {lab_pin.sym} -60 -20 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -60 -50 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -50 0 0 {name=M4 l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -80 0 0 {name=l13 lab=VB}
C {lab_pin.sym} 20 -50 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 60 -20 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 60 -50 0 0 {name=l16 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M5 l=2u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l17 lab=VDDH}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=VB}
C {lab_pin.sym} 220 -170 0 0 {name=l19 lab=VB}
C {lab_pin.sym} 220 -200 0 0 {name=l20 lab=VDDH}
C {sg13g2_pr/cap_cmim.sym} 320 -200 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l21 lab=VDDH}
C {lab_pin.sym} 320 -170 0 0 {name=l22 lab=VB}

C {sg13g2_pr/sg13_hv_pmos.sym} -200 300 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 0 {name=l25 lab=VDDH}
C {lab_pin.sym} -220 300 0 0 {name=l26 lab=pd_high_n}
C {lab_pin.sym} -180 330 0 0 {name=l27 lab=VB}
C {lab_pin.sym} -180 300 0 0 {name=l28 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 450 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -60 420 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} -100 450 0 0 {name=l30 lab=pd_high}
C {lab_pin.sym} -60 480 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} -60 450 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 450 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 420 0 0 {name=l57 lab=mirror_top}
C {lab_pin.sym} 80 450 0 0 {name=l58 lab=pd_high}
C {lab_pin.sym} 120 480 0 0 {name=l59 lab=mirror}
C {lab_pin.sym} 120 450 0 0 {name=l60 lab=VDDH}

C {sg13g2_pr/sg13_lv_pmos.sym} -200 620 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 590 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -220 620 0 0 {name=l34 lab=PD}
C {lab_pin.sym} -180 650 0 0 {name=l35 lab=pd_n}
C {lab_pin.sym} -180 620 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 770 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 740 0 0 {name=l37 lab=pd_n}
C {lab_pin.sym} -220 770 0 0 {name=l38 lab=PD}
C {lab_pin.sym} -180 800 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} -180 770 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 620 0 0 {name=M10 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 590 0 0 {name=l41 lab=VDDH}
C {lab_pin.sym} -60 620 0 0 {name=l42 lab=pd_high}
C {lab_pin.sym} -20 650 0 0 {name=l43 lab=pd_high_n}
C {lab_pin.sym} -20 620 0 0 {name=l44 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 620 0 0 {name=M11 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 590 0 0 {name=l45 lab=VDDH}
C {lab_pin.sym} 60 620 0 0 {name=l46 lab=pd_high_n}
C {lab_pin.sym} 100 650 0 0 {name=l47 lab=pd_high}
C {lab_pin.sym} 100 620 0 0 {name=l48 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 770 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 740 0 0 {name=l49 lab=pd_high_n}
C {lab_pin.sym} -60 770 0 0 {name=l50 lab=PD}
C {lab_pin.sym} -20 800 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} -20 770 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 770 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 740 0 0 {name=l53 lab=pd_high}
C {lab_pin.sym} 60 770 0 0 {name=l54 lab=pd_n}
C {lab_pin.sym} 100 800 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 100 770 0 0 {name=l56 lab=VSS}
