clock generator with the level shifter in its loop, loaded by 15 latches and the ROM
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
* rshunt gives the synchroniser flip-flops a path to ground, without which the operating point fails at ss
.options method=gear reltol=1e-4 rshunt=1e12

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* 200 MHz clock, high tracks, 50 ps edges through 100 ohm
vclk clk_source 0 pulse(0 {vdd} 0.475n 50p 50p 2.45n 5n)
rclk clk_source clk 100

vpd pd 0 0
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

.save v(clk) v(trkh) v(rclk) v(latb) v(eval) v(dclk)
.tran 5p 13n

.csparam vdd={vdd}
.csparam vddh={vddh}

.control
run
let half_vdd = vdd / 2
let half_vddh = vddh / 2

* edges of the second period
meas tran hold_at when v(trkh)=$&half_vddh fall=1 td=7n
meas tran rclk_at when v(rclk)=$&half_vdd rise=1 td=7n
meas tran latb_fall_at when v(latb)=$&half_vdd fall=1 td=7n
meas tran eval_fall_at when v(eval)=$&half_vdd fall=1 td=7n
meas tran latb_rise_at when v(latb)=$&half_vdd rise=1 td=5n
meas tran eval_rise_at when v(eval)=$&half_vdd rise=1 td=5n

let rclk_ns = (rclk_at - hold_at) * 1e9
let latb_gap_ns = (latb_fall_at - rclk_at) * 1e9
let eval_rise_gap_ns = (eval_rise_at - latb_rise_at) * 1e9
let eval_fall_gap_ns = (eval_fall_at - latb_fall_at) * 1e9
echo "rclk_ns = $&rclk_ns"
echo "latb_gap_ns = $&latb_gap_ns"
echo "eval_rise_gap_ns = $&eval_rise_gap_ns"
echo "eval_fall_gap_ns = $&eval_fall_gap_ns"
.endc
.end
