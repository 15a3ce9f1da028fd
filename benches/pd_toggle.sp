clock generator under power-down: PD toggled at eight phases of the clock, then one long power-down
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/clock_gen.spice
.include ../design/front_end.spice
.include ../build/netlist/strongarm.spice
.include ../build/netlist/rom.spice
.include ../build/netlist/goda_logic.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
* reltol 1e-3 with KLU, as in the converter benches, and rshunt for the operating point of the synchroniser
.options method=gear reltol=1e-3 rshunt=1e12 klu

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* 200 MHz clock, high tracks, 50 ps edges through 100 ohm
vclk clk_source 0 pulse(0 {vdd} 0.475n 50p 50p 2.45n 5n)
rclk clk_source clk 100

* pd edges 1.125 periods apart fall on eight phases of clk. then five periods of power-down, released just
* after a clk rise, which the synchroniser takes one period late
vpd pd 0 pwl(
+ 0 0 15.4750n 0 15.5250n {vdd} 21.1000n {vdd}
+ 21.1500n 0 26.7250n 0 26.7750n {vdd} 32.3500n {vdd}
+ 32.4000n 0 37.9750n 0 38.0250n {vdd} 43.6000n {vdd}
+ 43.6500n 0 49.2250n 0 49.2750n {vdd} 54.8500n {vdd}
+ 54.9000n 0 62.9750n 0 63.0250n {vdd} 85.7250n {vdd}
+ 85.7750n 0
+ )

xclock clk pd trkh trk trkb rclk latb eval dclk pds vdd 0 clock_gen

* both switch terminals sit on one bench source, because a floating hold node stops the operating point
vin vin 0 0.55
xfront vin vin trk trkb trkh trkhb vddh 0 front_end

* output logic on rclk, with the rom outputs on its b inputs
xlogic rclk vdd pds b0 b1 b2 b3 q0 q1 q2 q3 valid vdd 0 goda_logic

* latches of the 15 slices on latb, inputs held at the preamplifier common mode, a mid code
vhigh high 0 0.31
vlow low 0 0.29
xlatch1 high low latb outp1 outn1 vdd 0 strongarm
xlatch2 high low latb outp2 outn2 vdd 0 strongarm
xlatch3 high low latb outp3 outn3 vdd 0 strongarm
xlatch4 high low latb outp4 outn4 vdd 0 strongarm
xlatch5 high low latb outp5 outn5 vdd 0 strongarm
xlatch6 high low latb outp6 outn6 vdd 0 strongarm
xlatch7 high low latb outp7 outn7 vdd 0 strongarm
xlatch8 high low latb outp8 outn8 vdd 0 strongarm
xlatch9 low high latb outp9 outn9 vdd 0 strongarm
xlatch10 low high latb outp10 outn10 vdd 0 strongarm
xlatch11 low high latb outp11 outn11 vdd 0 strongarm
xlatch12 low high latb outp12 outn12 vdd 0 strongarm
xlatch13 low high latb outp13 outn13 vdd 0 strongarm
xlatch14 low high latb outp14 outn14 vdd 0 strongarm
xlatch15 low high latb outp15 outn15 vdd 0 strongarm

* rom precharge and footer on eval, every word line low
vwl wl 0 0
xrom wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl eval b0 b1 b2 b3 vdd 0 rom

* output pin, as in the converter benches
xdclk_load dclk 0 cparasitic C=50f

.save v(clk) v(pd) v(trk) v(trkh) v(rclk) v(latb) v(eval) v(dclk) v(pds) v(vdd)
.tran 20p 115n

.control
run
set wr_vecnames
set wr_singlescale
wrdata toggle.txt v(clk) v(pd) v(trk) v(trkh) v(rclk) v(latb) v(eval) v(dclk) v(pds) v(vdd)
.endc
.end
