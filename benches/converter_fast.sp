goda converter at 250 MS/s, the 16 mid-code levels after half-scale steps
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.param period=4n start=2n stop={start + 18*period + 1n}
.include converter_fast_vin.inc
.include converter_rig.inc
.end
