v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode 10u/2u in two 5u fingers (vsg near 1 V at 10 uA), each preamp tail is seven of it} -300 -260 0 0 0.2 0.2 {}
T {rppd and 1 pF cmim filter the tail kickback off the diode node, no dc current flows in the resistor} -300 -80 0 0 0.2 0.2 {}
T {vb runs past all 15 slices} 200 -260 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -360 -300 0 0 {name=p2 lab=VB}
C {iopin.sym} -320 -300 0 0 {name=p3 lab=VDDH}
C {iopin.sym} -280 -300 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -150 0 0 {name=M1 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -180 0 0 {name=l1 lab=VDDH}
C {lab_pin.sym} -180 -150 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} -140 -120 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} -140 -150 0 0 {name=l4 lab=VDDH}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -180 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 0 -120 0 0 {name=l6 lab=VB}
C {sg13g2_pr/cap_cmim.sym} 100 -150 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -180 0 0 {name=l7 lab=VDDH}
C {lab_pin.sym} 100 -120 0 0 {name=l8 lab=VB}
C {sg13g2_pr/cap_cpara.sym} 220 -150 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l9 lab=VB}
C {lab_pin.sym} 220 -120 0 0 {name=l10 lab=VSS}
