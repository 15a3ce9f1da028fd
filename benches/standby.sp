goda standby: a few conversions, power-down with the clock running, then the clock stopped
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.param period=5n start=2n
.include ../design/goda.spice
* rshunt and the solver as in the converter benches
.options method=gear reltol=1e-3 rshunt=1e12 klu

* supplies. the references go to zero once pd is high, ibias only after the standby figure is taken
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvrefp vrefp 0 pwl(0 {vrefp} 60n {vrefp} 70n 0)
vvrefn vrefn 0 pwl(0 {vrefn} 60n {vrefn} 70n 0)
ibias ibias_sink 0 pwl(0 10u 400n 10u 410n 0)

* the pin's own current, which the standby figure leaves out
vpin ibias ibias_sink 0
vvin vsrc 0 0.55
rvin vsrc vin 50

* clock through 50 ohm for 20 periods, then held low. pd rises after six conversions
vclock clock 0 pulse(0 {vdd} {start - 25p} 50p 50p {period/2 - 50p} {period} 20)
rclock clock clk 50
vreset rst_n 0 pwl(0 0 {start + 1n} 0 {start + 1.05n} {vdd})
vpd pd 0 pwl(0 0 32.475n 0 32.525n {vdd})

xgoda vin vrefp vrefn ibias clk rst_n pd d0 d1 d2 d3 valid dclk vdd vddh 0 goda

cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cvalid valid 0 20f
cdclk dclk 0 50f

.save v(clk) v(pd) v(xgoda.rclk) v(xgoda.vb) i(vvdd) i(vvddh) i(vpin)
.tran 50p 600n

.control
run
let supply = -(i(vvdd) + i(vvddh)) - i(vpin)
meas tran running avg supply from=80n to=100n
meas tran standby avg supply from=200n to=300n
meas tran pin avg i(vpin) from=200n to=300n
meas tran standby_zero_ibias avg supply from=500n to=600n
let running_ua = running * 1e6
let standby_ua = standby * 1e6
let pin_ua = pin * 1e6
let standby_zero_ibias_ua = standby_zero_ibias * 1e6
echo "running_ua = $&running_ua"
echo "standby_ua = $&standby_ua"
echo "pin_ua = $&pin_ua"
echo "standby_zero_ibias_ua = $&standby_zero_ibias_ua"
.endc
.end
