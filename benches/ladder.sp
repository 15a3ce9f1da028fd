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

* references and supply of the kick test
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
rrefp refp vrefp_pin 2
rrefn refn vrefn_pin 2
vddh vddh 0 {vddh}

xladder vrefp_pin vrefn_pin t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder

* one preamplifier input device on every tap, half the 70 uA tail each
.subckt gate_load tap drain vddh
i1 vddh src 35u
xm1 drain tap src src sg13_hv_pmos w=40u l=0.4u ng=8 m=1
.ends

vout out 0 0.3
rout out quiet 100
xg1 t1 quiet vddh gate_load
xg2 t2 quiet vddh gate_load
xg3 t3 quiet vddh gate_load
xg4 t4 quiet vddh gate_load
xg5 t5 quiet vddh gate_load
xg6 t6 quiet vddh gate_load
xg7 t7 quiet vddh gate_load
xg9 t9 quiet vddh gate_load
xg10 t10 quiet vddh gate_load
xg11 t11 quiet vddh gate_load
xg12 t12 quiet vddh gate_load
xg13 t13 quiet vddh gate_load
xg14 t14 quiet vddh gate_load
xg15 t15 quiet vddh gate_load

* kick on the mid tap, which sees the highest source resistance
* The drain of the T8 device is pulled down 0.2 V in 50 ps, a generous
* allowance for latch kickback on a preamplifier output.
vkick kick 0 pwl(0 0.3 1n 0.3 1.05n 0.1)
rkick kick kdrain 100
xg8 t8 kdrain vddh gate_load

* whole converter on its own references, input and clock through 50 ohm
vvdd vdd 0 {vdd}
vconverter_vrefp cvrefp 0 {vrefp}
vconverter_vrefn cvrefn 0 {vrefn}
ibias ibias 0 10u
vclock clock 0 pulse(0 {vdd} {start - 25p} 50p 50p {period/2 - 50p} {period})
rclock clock clk 50
vreset rst_n 0 pwl(0 0 {start + 1n} 0 {start + 1.05n} {vdd})
vpd pd 0 0

* three conversions at VREFN, then full-scale steps up and down, each followed by one steady conversion
vvin vsrc 0 pwl(0 {vrefn} {start + 3*period} {vrefn} {start + 3*period + 50p} {vrefp}
+ {start + 5*period} {vrefp} {start + 5*period + 50p} {vrefn})
rvin vsrc vin 50

xgoda vin cvrefp cvrefn ibias clk rst_n pd d0 d1 d2 d3 valid dclk vdd vddh 0 goda
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cvalid valid 0 20f
cdclk dclk 0 50f

.save v(vrefp_pin) v(vrefn_pin) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
+ v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) i(vrefn)
+ v(vdd) v(xgoda.latb) v(xgoda.vh) v(xgoda.t1) v(xgoda.t2) v(xgoda.t3) v(xgoda.t4) v(xgoda.t5)
+ v(xgoda.t6) v(xgoda.t7) v(xgoda.t8) v(xgoda.t9) v(xgoda.t10) v(xgoda.t11) v(xgoda.t12) v(xgoda.t13)
+ v(xgoda.t14) v(xgoda.t15)

.tran 20p {stop}

.control
run
let lsb = (v(vrefp_pin)[0] - v(vrefn_pin)[0]) / 16
let worst = 0
let k = 1
while k <= 15
  let tap = v(t{$&k})
  let error = abs(tap[0] - v(vrefn_pin)[0] - k * lsb)
  if error > worst
    let worst = error
  end
  let k = k + 1
end
let tap_error_lsb = worst / lsb
let ladder_kohm = 16 * lsb / i(vrefn)[0] / 1000

* kick at 1 ns, read back 0.3 ns later
meas tran before find v(t8) at=0.99n
meas tran after find v(t8) at=1.3n
meas tran dip min v(t8) from=1n to=2n
let recovery_lsb = abs(after - before) / lsb
let kick_mv = 1000 * (before - dip)

* taps of the converter at the LATB falls of the steps (4 and 6) and of the steady conversions after them
let half = v(vdd)[0] / 2
meas tran step_up when v(xgoda.latb)=$&half fall=4
meas tran steady_high when v(xgoda.latb)=$&half fall=5
meas tran step_down when v(xgoda.latb)=$&half fall=6
meas tran steady_low when v(xgoda.latb)=$&half fall=7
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
