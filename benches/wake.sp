vb recovery of the bias and 15 slices, clocked at 250 MHz, after a power-down release
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.include ../build/netlist/ladder.spice
.include ../design/slice.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.param period=4n sleep=0.1u wake=0.204u stop=0.76u tstep=50p
* rshunt settles the latch of the power-down level shifter at the operating point. klu and the looser reltol
* of the converter benches keep the clocked run short
.options method=gear reltol=1e-3 rshunt=1e12 klu

* ibias applied from the start, so the operating point has vb settled; power-down from sleep to wake
ibias ibias 0 10u
vpd pd_source 0 pwl(0 0 {sleep} 0 {sleep + 50p} {vdd} {wake} {vdd} {wake + 50p} 0)
rpd pd_source pd 50

* latb low in the second half of each period, stopped high while pd is high as clock_gen holds it
vlatb latb_high 0 {vdd}
vlatb_first latb_first latb_high pulse(0 {-vdd} {period/2 - 25p} 50p 50p {period/2 - 50p} {period} {sleep / period})
vlatb_again latb_source latb_first pulse(0 {-vdd} {wake + period/2 - 25p} 50p 50p {period/2 - 50p} {period})
rlatb latb_source latb 50

* vh at 1.0 V and 0.1 V in turn, moving just after latb rises. it holds 0.1 V through the power-down
vvh vh_low 0 {vrefn}
vvh_first vh_first vh_low pulse(0 {vrefp - vrefn} 100p 50p 50p {period - 50p} {2 * period} {sleep / period / 2 + 0.5})
vvh_again vh_source vh_first pulse(0 {vrefp - vrefn} {wake + 100p} 50p 50p {period - 50p} {2 * period})
rvh vh_source vh 50

.include recovery_rig.inc
.end
