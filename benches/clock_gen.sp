clock generator with the level shifter in its loop and estimated loads
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/clock_gen.spice
.include ../build/netlist/level_shifter.spice
.include ../build/netlist/sample_hold.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* 200 MHz clock, high tracks, 50 ps edges through 100 ohm
vclk clk_source 0 pulse(0 {vdd} 0.475n 50p 50p 2.45n 5n)
rclk clk_source clk 100

xclock clk trkh trk trkb rclk latb eval dclk vdd 0 clock_gen
xshift trk trkb trkh trkhb vdd vddh 0 level_shifter

* switch and dummy gates on trkh and trkhb. both switch terminals sit on one bench source,
* because a floating hold node stops the operating point
vin vin 0 0.55
xhold vin vin trkh trkhb 0 sample_hold

* output register clock pins
xreg0 q0 qn0 rclk vdd vdd vdd 0 sg13g2_dfrbp_1
xreg1 q1 qn1 rclk vdd vdd vdd 0 sg13g2_dfrbp_1
xreg2 q2 qn2 rclk vdd vdd vdd 0 sg13g2_dfrbp_1
xreg3 q3 qn3 rclk vdd vdd vdd 0 sg13g2_dfrbp_1
xreg4 q4 qn4 rclk vdd vdd vdd 0 sg13g2_dfrbp_1
xreg5 q5 qn5 rclk vdd vdd vdd 0 sg13g2_dfrbp_1

* latch clocks of 15 slices, rom precharge and footer, output pin
xlatb_load latb 0 cparasitic C=150f
xeval_load eval 0 cparasitic C=40f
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
