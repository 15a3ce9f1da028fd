goda converter, 64-sample full-scale sine at 7/64 of 200 MS/s
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.param period=5n start=2n stop={start + 65*period + 1n}
vvin vsrc 0 sin(0.55 0.45 {7/64/period} 0 0 10)
.include converter_rig.inc
.end
