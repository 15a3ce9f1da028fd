hold node capacitance in hold, with the switch open and 15 slices on the ladder
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../design/front_end.spice
.include ../design/slice.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ladder.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
* rshunt lets the operating point settle the bias's power-down level shifter, a latch
.options method=gear reltol=1e-4 rshunt=1e12

vdd vdd 0 {vdd}
vpd pd 0 0
vddh vddh 0 {vddh}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
ibias ibias 0 10u

* hold: switch off, dummies on, latches in reset
vtrk trk 0 0
vtrkb trkb 0 {vdd}
vlatb latb 0 {vdd}
vin vin 0 0.55
vvh vh 0 dc 0.55 ac 1

xfront vin vh trk trkb trkh trkhb vddh 0 front_end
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

.save i(vvh)

.control
* small-signal capacitance at 10 MHz, with vh held at levels across the input range
let hold_min_pf = 1e3
let hold_max_pf = 0
foreach level 0.1 0.325 0.55 0.775 1.0
  alter vvh dc = $level
  alter vin dc = $level
  ac lin 1 10meg 10meg
  let farad = -imag(i(vvh)) / (2 * pi * 10e6)
  let picofarad = farad * 1e12
  echo hold node at $level V: $&picofarad pF
  if picofarad < hold_min_pf
    let hold_min_pf = picofarad
  end
  if picofarad > hold_max_pf
    let hold_max_pf = picofarad
  end
  destroy
end
print hold_min_pf hold_max_pf
.endc
.end
