slice offsets by bisection of vh at taps 1, 8 and 15
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../design/slice.spice
.include ../build/netlist/bias.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.param segment={(vrefp-vrefn)/16}
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vpd pd 0 0
vddh vddh 0 {vddh}
ibias ibias 0 10u
vlatb latb 0 pulse({vdd} 0 0.3n 50p 50p 10n 20n)

* each hold node behind the switch, each tap behind the ladder's resistance at that tap (145 ohm a segment at tt)
vvh1 sh1 0 {vrefn+segment}
rvh1 sh1 vh1 350
chold1 vh1 0 0.6p
vtap1 st1 0 {vrefn+segment}
rtap1 st1 tap1 136

vvh8 sh8 0 {vrefn+8*segment}
rvh8 sh8 vh8 350
chold8 vh8 0 0.6p
vtap8 st8 0 {vrefn+8*segment}
rtap8 st8 tap8 580

vvh15 sh15 0 {vrefn+15*segment}
rvh15 sh15 vh15 350
chold15 vh15 0 0.6p
vtap15 st15 0 {vrefn+15*segment}
rtap15 st15 tap15 136

* one bias for the three slices, as for the 15 of the converter
xbias ibias vb pd vdd vddh 0 bias
xslice1 vh1 tap1 vb latb c1 cb1 vddh vdd 0 slice
xslice8 vh8 tap8 vb latb c8 cb8 vddh vdd 0 slice
xslice15 vh15 tap15 vb latb c15 cb15 vddh vdd 0 slice

.save v(c1) v(c8) v(c15) v(latb) v(st1) v(st8) v(st15)

.control
let tap = vector(3)
op
let tap[0] = v(st1)
let tap[1] = v(st8)
let tap[2] = v(st15)
destroy

* ten steps take the 60 mV window of each slice to 0.06 mV, all three in one transient a step
let low = vector(3) * 0 - 0.03
let high = vector(3) * 0 + 0.03
let step = 0
while step < 10
  let trial = (low + high) / 2
  alter vvh1 dc = tap[0] + trial[0]
  alter vvh8 dc = tap[1] + trial[1]
  alter vvh15 dc = tap[2] + trial[2]
  tran 10p 2.3n
  let half = vecmax(v(latb)) / 2
  let index = 0
  foreach node c1 c8 c15
    meas tran cend find v($node) at=2.2n
    if cend > half
      let high[index] = trial[index]
    else
      let low[index] = trial[index]
    end
    let index = index + 1
  end
  destroy
  let step = step + 1
end

* an offset at the edge of the window is no measurement, so its figure is left out
let offset = (low + high) / 2 * 1000
let edge = 29.9
let offset_mv = offset[1]
let offset_tap1_mv = offset[0]
let offset_tap15_mv = offset[2]
if abs(offset_mv) < edge
  print offset_mv
else
  echo error: the mid-tap offset reached the edge of the bisection window
end
if abs(offset_tap1_mv) < edge
  print offset_tap1_mv
else
  echo error: the tap 1 offset reached the edge of the bisection window
end
if abs(offset_tap15_mv) < edge
  print offset_tap15_mv
else
  echo error: the tap 15 offset reached the edge of the bisection window
end
.endc
.end
