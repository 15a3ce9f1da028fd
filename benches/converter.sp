goda converter, 62 conversions at 200 MS/s, edge levels after far levels
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.param period=5n start=2n stop={start + 63*period + 1n}
.include converter_vin.inc
.include converter_rig.inc
.end
