goda transfer, DC sweep of the ladder and the 15 slices with their latches held in reset
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/ladder.spice
.include ../build/netlist/bias.spice
.include ../design/slice.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.options method=gear reltol=1e-4

* supplies, references and the held input
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
ibias ibias 0 10u
vpd pd 0 0
vvh vh 0 0.5
vlatb latb 0 {vdd}

xbias ibias vb pd vdd vddh 0 bias
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder

* latb high keeps every strongarm in reset, so the preamplifier outputs are probed inside each slice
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

.save v(vh) v(xs1.outp) v(xs1.outn) v(xs2.outp) v(xs2.outn) v(xs3.outp) v(xs3.outn) v(xs4.outp) v(xs4.outn) v(xs5.outp) v(xs5.outn) v(xs6.outp) v(xs6.outn) v(xs7.outp) v(xs7.outn) v(xs8.outp) v(xs8.outn) v(xs9.outp) v(xs9.outn) v(xs10.outp) v(xs10.outn) v(xs11.outp) v(xs11.outn) v(xs12.outp) v(xs12.outn) v(xs13.outp) v(xs13.outn) v(xs14.outp) v(xs14.outn) v(xs15.outp) v(xs15.outn)
.dc vvh 0.08 1.02 0.2m

.control
run
let vin = v(vh)
let d1 = v(xs1.outp) - v(xs1.outn)
let d2 = v(xs2.outp) - v(xs2.outn)
let d3 = v(xs3.outp) - v(xs3.outn)
let d4 = v(xs4.outp) - v(xs4.outn)
let d5 = v(xs5.outp) - v(xs5.outn)
let d6 = v(xs6.outp) - v(xs6.outn)
let d7 = v(xs7.outp) - v(xs7.outn)
let d8 = v(xs8.outp) - v(xs8.outn)
let d9 = v(xs9.outp) - v(xs9.outn)
let d10 = v(xs10.outp) - v(xs10.outn)
let d11 = v(xs11.outp) - v(xs11.outn)
let d12 = v(xs12.outp) - v(xs12.outn)
let d13 = v(xs13.outp) - v(xs13.outn)
let d14 = v(xs14.outp) - v(xs14.outn)
let d15 = v(xs15.outp) - v(xs15.outn)
setscale vin
set wr_vecnames
set wr_singlescale
wrdata transfer.txt d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
.endc
.end
