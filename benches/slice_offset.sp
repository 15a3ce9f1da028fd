slice offset by bisection of vh at the mid tap
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../design/slice.spice
.include ../build/netlist/bias.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
ibias ibias 0 10u
vlatb latb 0 pulse({vdd} 0 0.3n 50p 50p 10n 20n)

* hold node behind the switch and the mid tap behind the ladder
vvh sh 0 0.55
rvh sh vh 350
chold vh 0 0.6p
vtap st 0 {(vrefp+vrefn)/2}
rtap st tap 750

xbias ibias vb vddh 0 bias
xslice vh tap vb latb c cb vddh vdd 0 slice

.save v(c) v(cb) v(latb)

.control
let tap = 0.55
let low = -0.03
let high = 0.03

* ten steps take the 60 mV window to 0.06 mV
let step = 0
while step < 10
  let trial = (low + high) / 2
  alter vvh dc = tap + trial
  tran 10p 2.3n
  let half = vecmax(v(latb)) / 2
  meas tran cend find v(c) at=2.2n
  if cend > half
    let high = trial
  else
    let low = trial
  end
  destroy
  let step = step + 1
end

let offset_mv = (low + high) / 2 * 1000
print offset_mv
.endc
.end
