* supplies, bias, ladder and the 15 slices of the recovery testbenches, whose decks set ibias, pd, latb and vh
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}

xbias ibias vb pd vdd vddh 0 bias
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
.tran {tstep} {stop}

.control
run
let cm1 = (v(xs1.outp) + v(xs1.outn)) / 2
let cm8 = (v(xs8.outp) + v(xs8.outn)) / 2
let cm15 = (v(xs15.outp) + v(xs15.outn)) / 2
set wr_vecnames
set wr_singlescale
wrdata recovery.txt v(vb) v(pd) v(latb) v(vh) cm1 cm8 cm15
.endc
