goda start-up at ss: ibias switched on as rst_n rises, then every conversion judged once valid is high
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
* the stop time leaves about 20 conversions after the count of goda_logic (109 captures) has run out
.param period=5n start=2n stop={start + 129 * period + 1n}
.include ../design/goda.spice
.options method=gear reltol=1e-3 rshunt=1e12 klu

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
ibias ibias 0 pwl(0 0 {start + 1n} 0 {start + 11n} 10u)

* the 16 mid-code levels in full-scale steps, one a conversion, moving as clk rises
vvin vsrc 0 pwl(
+ 0 0.12813 4.975n 0.12813 5.025n 0.97188 9.975n 0.97188 10.025n 0.18438 14.975n 0.18438 15.025n 0.91563
+ 19.975n 0.91563 20.025n 0.24063 24.975n 0.24063 25.025n 0.85938 29.975n 0.85938 30.025n 0.29688 34.975n 0.29688 35.025n 0.80312
+ 39.975n 0.80312 40.025n 0.35313 44.975n 0.35313 45.025n 0.74687 49.975n 0.74687 50.025n 0.40938 54.975n 0.40938 55.025n 0.69063
+ 59.975n 0.69063 60.025n 0.46563 64.975n 0.46563 65.025n 0.63438 69.975n 0.63438 70.025n 0.52187 74.975n 0.52187 75.025n 0.57812
+ 80n 0.57812
+ ) r=0 td={start}
rvin vsrc vin 50
vclock clock 0 pulse(0 {vdd} {start - 25p} 50p 50p {period/2 - 50p} {period})
rclock clock clk 50
vreset rst_n 0 pwl(0 0 {start + 1n} 0 {start + 1.05n} {vdd})
vpd pd 0 0

xgoda vin vrefp vrefn ibias clk rst_n pd d0 d1 d2 d3 valid dclk vdd vddh 0 goda

cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cvalid valid 0 20f
cdclk dclk 0 50f

.save v(vsrc) v(rst_n) v(xgoda.trkh) v(xgoda.rclk) v(dclk) v(valid) v(d0) v(d1) v(d2) v(d3) v(vdd) v(xgoda.vb)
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
wrdata startup.txt vsrc v(rst_n) trkh rclk dclk valid d0 d1 d2 d3 v(vdd) v(xgoda.vb)
.endc
.end
