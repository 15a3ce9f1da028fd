vb recovery of the bias and 15 slices, clocked at 250 MHz, with ibias removed in power-down and back as pd falls
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.include ../build/netlist/ladder.spice
.include ../design/slice.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.param period=4n sleep=0.648u wake=1.752u stop=2.3u
* rshunt, because the bias nodes float at the operating point while ibias is zero. klu and the looser
* reltol of the converter benches keep the clocked run short
.options method=gear reltol=1e-3 rshunt=1e12 klu

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}

* ibias on with a 10 ns edge at 10 ns, removed through 1.1 us of power-down and back in full as pd falls
ibias ibias 0 pwl(0 0 10n 0 20n 10u {sleep + 20n} 10u {sleep + 30n} 0 {wake - 10n} 0 {wake} 10u)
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

xbias ibias vb pd vdd vddh 0 bias

* with no ibias nothing pulls vb down, and at power-up its capacitor to vddh starts it at vddh
.ic v(vb)={vddh}

xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
xs1 vh t1 vb latb c1 cb1 vddh vdd 0 slice
xs2 vh t2 vb latb c2 cb2 vddh vdd 0 slice
xs3 vh t3 vb latb c3 cb3 vddh vdd 0 slice
xs4 vh t4 vb latb c4 cb4 vddh vdd 0 slice
xs5 vh t5 vb latb c5 cb5 vddh vdd 0 slice
xs6 vh t6 vb latb c6 cb6 vddh vdd 0 slice
xs7 vh t7 vb latb c7 cb7 vddh vdd 0 slice
xs8 vh t8 vb latb c8 cb8 vddh vdd 0 slice
xs9 vh t9 vb latb c9 cb9 vddh vdd 0 slice
xs10 vh t10 vb latb c10 cb10 vddh vdd 0 slice
xs11 vh t11 vb latb c11 cb11 vddh vdd 0 slice
xs12 vh t12 vb latb c12 cb12 vddh vdd 0 slice
xs13 vh t13 vb latb c13 cb13 vddh vdd 0 slice
xs14 vh t14 vb latb c14 cb14 vddh vdd 0 slice
xs15 vh t15 vb latb c15 cb15 vddh vdd 0 slice

.save v(vb) v(pd) v(latb) v(vh) v(xs1.outp) v(xs1.outn) v(xs8.outp) v(xs8.outn) v(xs15.outp) v(xs15.outn)
.tran 20p {stop}

.control
run
let cm1 = (v(xs1.outp) + v(xs1.outn)) / 2
let cm8 = (v(xs8.outp) + v(xs8.outn)) / 2
let cm15 = (v(xs15.outp) + v(xs15.outn)) / 2
set wr_vecnames
set wr_singlescale
wrdata recovery.txt v(vb) v(pd) v(latb) v(vh) cm1 cm8 cm15
.endc
.end
