goda wake-up at 250 MS/s: pd released with ibias applied, then every conversion judged once valid is high
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
* pd falls after a few periods, and the stop time leaves about 20 conversions after the count of goda_logic
* (109 captures) has run out
.param period=4n start=2n release={start + 5 * period + 0.25n} stop={start + 140 * period + 1n}
.include ../design/goda.spice
.options method=gear reltol=1e-3 rshunt=1e12 klu

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
ibias ibias 0 10u

* the 16 mid-code levels in full-scale steps, one a conversion, moving as clk rises
vvin vsrc 0 pwl(
+ 0 0.12813 3.975n 0.12813 4.025n 0.97188 7.975n 0.97188 8.025n 0.18438 11.975n 0.18438 12.025n 0.91563
+ 15.975n 0.91563 16.025n 0.24063 19.975n 0.24063 20.025n 0.85938 23.975n 0.85938 24.025n 0.29688
+ 27.975n 0.29688 28.025n 0.80312 31.975n 0.80312 32.025n 0.35313 35.975n 0.35313 36.025n 0.74687
+ 39.975n 0.74687 40.025n 0.40938 43.975n 0.40938 44.025n 0.69063 47.975n 0.69063 48.025n 0.46563
+ 51.975n 0.46563 52.025n 0.63438 55.975n 0.63438 56.025n 0.52187 59.975n 0.52187 60.025n 0.57812 64n 0.57812
+ ) r=0 td={start}
rvin vsrc vin 50
vclock clock 0 pulse(0 {vdd} {start - 25p} 50p 50p {period/2 - 50p} {period})
rclock clock clk 50
vreset rst_n 0 pwl(0 0 {start + 1n} 0 {start + 1.05n} {vdd})

* powered down from the start, as after a long standby, and released just after a clk rise
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)
rpd pd_source pd 50

xgoda vin vrefp vrefn ibias clk rst_n pd d0 d1 d2 d3 valid dclk vdd vddh 0 goda

cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cvalid valid 0 20f
cdclk dclk 0 50f

.save v(vsrc) v(rst_n) v(pd) v(xgoda.trkh) v(xgoda.rclk) v(dclk) v(valid) v(d0) v(d1) v(d2) v(d3) v(vdd) v(xgoda.vb)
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
set wr_vecnames
set wr_singlescale
wrdata startup.txt vsrc v(rst_n) v(pd) trkh rclk dclk valid d0 d1 d2 d3 v(vdd) v(xgoda.vb)
.endc
.end
