goda converter, slow ramp across the range at 200 MS/s, 1/8 LSB a conversion
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.param first=0 count=136
.param period=5n start=2n step={(vrefp - vrefn)/128} stop={start + count*period + 1n}

* conversion n of this run sees the level that conversion first + n of one long ramp would see
vvin vsrc 0 pwl(0 {0.08 + first*step} {stop} {0.08 + (first + stop/period)*step})

* the extracted cells come first, since ngspice keeps the first definition of a subcircuit
.include ../build/extracted/ladder.spice
.include ../build/extracted/slice.spice
.include ../build/extracted/front_end.spice
.include converter_rig.inc
.end
