vb recovery of the bias and 15 slices, clocked at 250 MHz, after an ibias step
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.include ../build/netlist/ladder.spice
.include ../design/slice.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.param period=4n stop=0.65u
* 20 ps steps, because with 50 ps the run at ff stops with a timestep too small at the floating ibias node
.param tstep=20p
* rshunt, because the bias nodes float at the operating point while ibias is zero. klu and the looser
* reltol of the converter benches keep the clocked run short
.options method=gear reltol=1e-3 rshunt=1e12 klu

* ibias switched on with a 10 ns edge at 10 ns
ibias ibias 0 pwl(0 0 10n 0 20n 10u)
vpd pd 0 0

* latb low in the second half of each period
vlatb latb_source 0 pulse({vdd} 0 {period/2 - 25p} 50p 50p {period/2 - 50p} {period})
rlatb latb_source latb 50

* vh at 1.0 V and 0.1 V in turn, moving just after latb rises
vvh vh_source 0 pulse({vrefn} {vrefp} 100p 50p 50p {period - 50p} {2 * period})
rvh vh_source vh 50

* with no ibias nothing pulls vb down, and at power-up its capacitor to vddh starts it at vddh
.ic v(vb)={vddh}

.include recovery_rig.inc
.end
