v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inp side drains to outn, so outp - outn follows inp - inn} -300 -340 0 0 0.3 0.3 {}
T {pair 36u/0.5u: the kit draws a 3 nm length error once a device, which dominates the offset at 0.4u; a larger w l loads vh beyond its 0.6 pF to 0.75 pF} -300 -210 0 0 0.2 0.2 {}
T {pair wells on their own net, fed from vddh through r3 and held to vss by c1 (tau near 38 ns at ss): wells on vddh pass a vddh step to vh, wells on the source node slew after a full-scale step} -300 -190 0 0 0.2 0.2 {}
T {the 28 fF junction of the pair well to the substrate is in neither the mos model nor the extraction, and lvs refuses it as a cparasitic in a drawn cell} -300 -170 0 0 0.2 0.2 {}
T {tail 70u/2u in 14 fingers, seven times the bias diode for 70 uA} -300 -410 0 0 0.2 0.2 {}
T {loads 32u/1u rppd (8.4 kohm), 35 uA each sets the output common mode near 0.29 V, 0.33 V at ss 105 C} -300 120 0 0 0.2 0.2 {}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -440 0 0 {name=p2 lab=INN}
C {opin.sym} -360 -460 0 0 {name=p3 lab=OUTP}
C {opin.sym} -360 -440 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -420 0 0 {name=p5 lab=VB}
C {iopin.sym} -320 -460 0 0 {name=p6 lab=VDDH}
C {iopin.sym} -320 -440 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -320 0 0 {name=M3 l=2u w=70u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -350 0 0 {name=l1 lab=VDDH}
C {lab_pin.sym} -80 -320 0 0 {name=l2 lab=VB}
C {lab_pin.sym} -40 -290 0 0 {name=l3 lab=tail}
C {lab_pin.sym} -40 -320 0 0 {name=l4 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -150 0 0 {name=M1 l=0.5u w=36u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -180 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -180 -150 0 0 {name=l6 lab=INP}
C {lab_pin.sym} -140 -120 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} -140 -150 0 0 {name=l8 lab=well}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -150 0 0 {name=M2 l=0.5u w=36u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -180 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 40 -150 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 80 -120 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} 80 -150 0 0 {name=l12 lab=well}
C {sg13g2_pr/rppd.sym} -140 40 0 0 {name=R1 w=1e-6 l=32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -140 10 0 0 {name=l13 lab=OUTN}
C {lab_pin.sym} -140 70 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/rppd.sym} 80 40 0 0 {name=R2 w=1e-6 l=32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 10 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} 80 70 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 280 -150 0 0 {name=R3 w=0.5e-6 l=29e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 280 -180 0 0 {name=l17 lab=VDDH}
C {lab_pin.sym} 280 -120 0 0 {name=l18 lab=well}
C {sg13g2_pr/cap_cmim.sym} 380 -150 0 0 {name=C1 model=cap_cmim w=36e-6 l=18.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -180 0 0 {name=l19 lab=well}
C {lab_pin.sym} 380 -120 0 0 {name=l20 lab=VSS}
