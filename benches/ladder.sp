GODA ladder: tap accuracy, recovery from a preamplifier gate kick, taps at LATB fall after full-scale steps
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../design/goda.spice

.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.param period=5n start=2n stop={start + 6*period + 4n}
* rshunt lets the operating point find the floating hold node and the precharged bit lines
.options method=gear reltol=1e-4 rshunt=1e12 klu

* whole converter, input and clock through 50 ohm
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
ibias ibias 0 10u
vclock clock 0 pulse(0 {vdd} {start - 25p} 50p 50p {period/2 - 50p} {period})
rclock clock clk 50
vreset rst_n 0 pwl(0 0 {start + 1n} 0 {start + 1.05n} {vdd})
vpd pd 0 0

* kick test: a second ladder with 15 preamplifiers on its taps and a bias of their own. The output on the
* tap side of the T8 preamplifier is pulled down 0.2 V in 50 ps through 100 ohm at 1 ns, a generous
* allowance for latch kickback.
vrefp_kick refp_kick 0 {vrefp}
vrefn_kick refn_kick 0 {vrefn}
ibias_kick ibias_kick 0 10u
vquiet quiet 0 {(vrefp + vrefn) / 2}
vkick kick 0 pwl(0 0.3 1n 0.3 1.05n 0.1)
rkick kick kp8 100
xbias_kick ibias_kick vb_kick pd vdd vddh 0 bias
xladder_kick refp_kick refn_kick k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 0 ladder
xkick1 quiet k1 kp1 kn1 vb_kick vddh 0 preamp
xkick2 quiet k2 kp2 kn2 vb_kick vddh 0 preamp
xkick3 quiet k3 kp3 kn3 vb_kick vddh 0 preamp
xkick4 quiet k4 kp4 kn4 vb_kick vddh 0 preamp
xkick5 quiet k5 kp5 kn5 vb_kick vddh 0 preamp
xkick6 quiet k6 kp6 kn6 vb_kick vddh 0 preamp
xkick7 quiet k7 kp7 kn7 vb_kick vddh 0 preamp
xkick8 quiet k8 kp8 kn8 vb_kick vddh 0 preamp
xkick9 quiet k9 kp9 kn9 vb_kick vddh 0 preamp
xkick10 quiet k10 kp10 kn10 vb_kick vddh 0 preamp
xkick11 quiet k11 kp11 kn11 vb_kick vddh 0 preamp
xkick12 quiet k12 kp12 kn12 vb_kick vddh 0 preamp
xkick13 quiet k13 kp13 kn13 vb_kick vddh 0 preamp
xkick14 quiet k14 kp14 kn14 vb_kick vddh 0 preamp
xkick15 quiet k15 kp15 kn15 vb_kick vddh 0 preamp

* three conversions at VREFN, then full-scale steps up and down, each followed by one steady conversion
vvin vsrc 0 pwl(0 {vrefn} {start + 3*period} {vrefn} {start + 3*period + 50p} {vrefp}
+ {start + 5*period} {vrefp} {start + 5*period + 50p} {vrefn})
rvin vsrc vin 50

xgoda vin vrefp vrefn ibias clk rst_n pd d0 d1 d2 d3 valid dclk vdd vddh 0 goda
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cvalid valid 0 20f
cdclk dclk 0 50f

.save i(vvrefn) v(vrefp) v(vrefn) v(vdd) v(k8) v(xgoda.latb) v(xgoda.vh) v(xgoda.t1) v(xgoda.t2) v(xgoda.t3) v(xgoda.t4) v(xgoda.t5)
+ v(xgoda.t6) v(xgoda.t7) v(xgoda.t8) v(xgoda.t9) v(xgoda.t10) v(xgoda.t11) v(xgoda.t12) v(xgoda.t13)
+ v(xgoda.t14) v(xgoda.t15)

.tran 20p {stop}

.control
run
let lsb = (v(vrefp)[0] - v(vrefn)[0]) / 16
let worst = 0
let k = 1
while k <= 15
  let tap = v(xgoda.t{$&k})
  let error = abs(tap[0] - v(vrefn)[0] - k * lsb)
  if error > worst
    let worst = error
  end
  let k = k + 1
end
let tap_error_lsb = worst / lsb
let ladder_kohm = 16 * lsb / i(vvrefn)[0] / 1000

* LATB falls of the steps (4 and 6) and of the steady conversions after them
let half = v(vdd)[0] / 2
meas tran step_up when v(xgoda.latb)=$&half fall=4
meas tran steady_high when v(xgoda.latb)=$&half fall=5
meas tran step_down when v(xgoda.latb)=$&half fall=6
meas tran steady_low when v(xgoda.latb)=$&half fall=7

* each tap after a step against the steady conversion
let step_error = 0
let step_tap = 0
let k = 1
while k <= 15
  meas tran after_up find v(xgoda.t{$&k}) at=$&step_up
  meas tran held_high find v(xgoda.t{$&k}) at=$&steady_high
  meas tran after_down find v(xgoda.t{$&k}) at=$&step_down
  meas tran held_low find v(xgoda.t{$&k}) at=$&steady_low
  let up = abs(after_up - held_high)
  let down = abs(after_down - held_low)
  if up > step_error
    let step_error = up
    let step_tap = k
  end
  if down > step_error
    let step_error = down
    let step_tap = k
  end
  let k = k + 1
end
let step_error_mv = 1000 * step_error

* kick at 1 ns, read back 0.3 ns later
meas tran before find v(k8) at=0.99n
meas tran after find v(k8) at=1.3n
meas tran dip min v(k8) from=1n to=2n
let recovery_lsb = abs(after - before) / lsb
let kick_mv = 1000 * (before - dip)
meas tran held_top find v(xgoda.vh) at=$&step_up

echo "tap_error_lsb = $&tap_error_lsb"
echo "recovery_lsb = $&recovery_lsb"
echo "ladder_kohm = $&ladder_kohm"
echo "kick_mv = $&kick_mv"
echo "step_error_mv = $&step_error_mv"
echo "step_tap = $&step_tap"
echo "held_top_v = $&held_top"
.endc
.end
