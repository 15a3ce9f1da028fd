goda transfer, DC sweep of the ladder and the 15 preamplifiers
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/ladder.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/preamp.spice
.include ../build/netlist/strongarm.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.options method=gear reltol=1e-4

* supplies, references and the held input
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
ibias ibias 0 10u
vvh vh 0 0.5
vlatb latb 0 {vdd}

xbias ibias vb vddh 0 bias
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder

* each preamplifier loaded by its StrongARM, held in reset
xpre1 vh t1 p1 n1 vb vddh 0 preamp
xlatch1 p1 n1 latb q1 qb1 vdd 0 strongarm
xpre2 vh t2 p2 n2 vb vddh 0 preamp
xlatch2 p2 n2 latb q2 qb2 vdd 0 strongarm
xpre3 vh t3 p3 n3 vb vddh 0 preamp
xlatch3 p3 n3 latb q3 qb3 vdd 0 strongarm
xpre4 vh t4 p4 n4 vb vddh 0 preamp
xlatch4 p4 n4 latb q4 qb4 vdd 0 strongarm
xpre5 vh t5 p5 n5 vb vddh 0 preamp
xlatch5 p5 n5 latb q5 qb5 vdd 0 strongarm
xpre6 vh t6 p6 n6 vb vddh 0 preamp
xlatch6 p6 n6 latb q6 qb6 vdd 0 strongarm
xpre7 vh t7 p7 n7 vb vddh 0 preamp
xlatch7 p7 n7 latb q7 qb7 vdd 0 strongarm
xpre8 vh t8 p8 n8 vb vddh 0 preamp
xlatch8 p8 n8 latb q8 qb8 vdd 0 strongarm
xpre9 vh t9 p9 n9 vb vddh 0 preamp
xlatch9 p9 n9 latb q9 qb9 vdd 0 strongarm
xpre10 vh t10 p10 n10 vb vddh 0 preamp
xlatch10 p10 n10 latb q10 qb10 vdd 0 strongarm
xpre11 vh t11 p11 n11 vb vddh 0 preamp
xlatch11 p11 n11 latb q11 qb11 vdd 0 strongarm
xpre12 vh t12 p12 n12 vb vddh 0 preamp
xlatch12 p12 n12 latb q12 qb12 vdd 0 strongarm
xpre13 vh t13 p13 n13 vb vddh 0 preamp
xlatch13 p13 n13 latb q13 qb13 vdd 0 strongarm
xpre14 vh t14 p14 n14 vb vddh 0 preamp
xlatch14 p14 n14 latb q14 qb14 vdd 0 strongarm
xpre15 vh t15 p15 n15 vb vddh 0 preamp
xlatch15 p15 n15 latb q15 qb15 vdd 0 strongarm

.save v(vh) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4) v(p5) v(n5) v(p6) v(n6) v(p7) v(n7) v(p8) v(n8) v(p9) v(n9) v(p10) v(n10) v(p11) v(n11) v(p12) v(n12) v(p13) v(n13) v(p14) v(n14) v(p15) v(n15)
.dc vvh 0.08 1.02 0.2m

.control
run
let vin = v(vh)
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
let d4 = v(p4) - v(n4)
let d5 = v(p5) - v(n5)
let d6 = v(p6) - v(n6)
let d7 = v(p7) - v(n7)
let d8 = v(p8) - v(n8)
let d9 = v(p9) - v(n9)
let d10 = v(p10) - v(n10)
let d11 = v(p11) - v(n11)
let d12 = v(p12) - v(n12)
let d13 = v(p13) - v(n13)
let d14 = v(p14) - v(n14)
let d15 = v(p15) - v(n15)
setscale vin
set wr_vecnames
set wr_singlescale
wrdata transfer.txt d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
.endc
.end
