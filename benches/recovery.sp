vb recovery of the bias and 15 slices after an ibias step and after a power-down release
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.include ../design/slice.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
* rshunt, because the bias nodes float at the operating point while ibias is zero
.options method=gear reltol=1e-4 rshunt=1e12

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vlatb latb 0 {vdd}
vvh vh 0 0.55

* ibias switched on with a 10 ns edge at 10 ns, then power-down from 3 us to 3.5 us with ibias kept on
ibias ibias 0 pwl(0 0 10n 0 20n 10u)
vpd pd 0 pwl(0 0 3u 0 3.0001u {vdd} 3.5u {vdd} 3.5001u 0)

xbias ibias vb pd vdd vddh 0 bias

* with no ibias nothing pulls vb down, and at power-up its capacitor to vddh starts it at vddh
.ic v(vb)={vddh}

* inputs balanced and latches in reset, so each preamplifier output sits at its common mode
xs1 vh vh vb latb c1 cb1 vddh vdd 0 slice
xs2 vh vh vb latb c2 cb2 vddh vdd 0 slice
xs3 vh vh vb latb c3 cb3 vddh vdd 0 slice
xs4 vh vh vb latb c4 cb4 vddh vdd 0 slice
xs5 vh vh vb latb c5 cb5 vddh vdd 0 slice
xs6 vh vh vb latb c6 cb6 vddh vdd 0 slice
xs7 vh vh vb latb c7 cb7 vddh vdd 0 slice
xs8 vh vh vb latb c8 cb8 vddh vdd 0 slice
xs9 vh vh vb latb c9 cb9 vddh vdd 0 slice
xs10 vh vh vb latb c10 cb10 vddh vdd 0 slice
xs11 vh vh vb latb c11 cb11 vddh vdd 0 slice
xs12 vh vh vb latb c12 cb12 vddh vdd 0 slice
xs13 vh vh vb latb c13 cb13 vddh vdd 0 slice
xs14 vh vh vb latb c14 cb14 vddh vdd 0 slice
xs15 vh vh vb latb c15 cb15 vddh vdd 0 slice

.save v(vb) v(pd) v(ibias) v(xs1.outp) v(xs1.outn) v(xs8.outp) v(xs8.outn) v(xs15.outp) v(xs15.outn)
.tran 2n 6.5u 0 2n

.control
run
let ibias_v = v(ibias)
let cm1 = (v(xs1.outp) + v(xs1.outn)) / 2
let cm8 = (v(xs8.outp) + v(xs8.outn)) / 2
let cm15 = (v(xs15.outp) + v(xs15.outn)) / 2
set wr_vecnames
set wr_singlescale
wrdata recovery.txt v(vb) v(pd) ibias_v cm1 cm8 cm15
.endc
.end
