goda converter, slow ramp across the range at 200 MS/s, 1/8 LSB a conversion
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.param period=5n start=2n stop={start + 133*period + 1n}
vvin vsrc 0 pwl(0 0.08 {stop} {0.08 + 133*0.9/128})
* the extracted slice comes first, since ngspice keeps the first definition of a subcircuit
.include ../build/extracted/slice.spice
.include converter_rig.inc
.end
