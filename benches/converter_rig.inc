.include ../design/goda.spice
* rshunt puts 1 Tohm on every node so that the operating point finds the floating hold node and precharged
* bit lines; without it gmin and source stepping both fail after minutes. It leaks 4 uV from VH over a hold.
* reltol 1e-3 and the KLU solver take 2.4 times less CPU time on the extracted slices than reltol 1e-4,
* with the same codes; 1e-3 of the held level is below 1 mV, against the 17 mV edge margin.
.options method=gear reltol=1e-3 rshunt=1e12 klu

* supplies and references
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
ibias ibias 0 10u

* input source vvin on node vsrc comes from the deck; input and clock both through 50 ohm, clock edges 50 ps
rvin vsrc vin 50
vclock clock 0 pulse(0 {vdd} {start - 25p} 50p 50p {period/2 - 50p} {period})
rclock clock clk 50
vreset rst_n 0 pwl(0 0 {start + 1n} 0 {start + 1.05n} {vdd})
vpd pd 0 0

xgoda vin vrefp vrefn ibias clk rst_n pd d0 d1 d2 d3 valid dclk vdd vddh 0 goda

* pins loaded as by the next stage
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cvalid valid 0 20f
cdclk dclk 0 50f

.save v(vsrc) v(xgoda.trkh) v(xgoda.rclk) v(dclk) v(valid) v(d0) v(d1) v(d2) v(d3)
+ v(xgoda.b0) v(xgoda.b1) v(xgoda.b2) v(xgoda.b3) v(vdd) v(vddh) v(vrefp) v(vrefn)
+ i(vvdd) i(vvddh) i(vvrefp) i(vvrefn)
.tran 50p {stop}

.control
run
let vsrc = v(vsrc)
let trkh = v(xgoda.trkh)
let rclk = v(xgoda.rclk)
let dclk = v(dclk)
let valid = v(valid)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let b0 = v(xgoda.b0)
let b1 = v(xgoda.b1)
let b2 = v(xgoda.b2)
let b3 = v(xgoda.b3)
set wr_vecnames
set wr_singlescale
wrdata waves.txt vsrc trkh rclk dclk valid d0 d1 d2 d3 b0 b1 b2 b3 v(vdd) i(vvdd) v(vddh) i(vvddh) v(vrefp) i(vvrefp) v(vrefn) i(vvrefn)
.endc
