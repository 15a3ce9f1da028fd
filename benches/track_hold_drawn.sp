track and hold on the drawn front end and 15 drawn slices, with clock generator, bias and ladder
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/clock_gen.spice
.include ../design/front_end.spice
.include ../design/slice.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ladder.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.param step=50m
* rshunt puts 1 Tohm on every node so that the operating point finds the floating hold node
.options method=gear reltol=1e-4 rshunt=1e12

* supplies and references; VDDH steps up by 50 mV in the hold phase of period 13 and back in that of 16
vdd vdd 0 {vdd}
vpd pd 0 0
vddh vddh 0 pwl(0 {vddh} 69n {vddh} 69.1n {vddh + step} 84n {vddh + step} 84.1n {vddh})
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
ibias ibias 0 10u

* 200 MHz clock, high tracks from 0.5 ns to 3.0 ns of every period, 50 ps edges through 50 ohm
vclock clock 0 pulse(0 {vdd} 0.475n 50p 50p 2.45n 5n)
rclock clock clk 50

xclock clk pd trkh trk trkb rclk latb eval dclk pds vdd 0 clock_gen

* clock loads: six register clock pins on rclk and the rom precharge and footer on eval; the 15 latches
* of the slices load latb
xreg0 q0 qn0 rclk vdd vdd vdd 0 sg13g2_dfrbp_1
xreg1 q1 qn1 rclk vdd vdd vdd 0 sg13g2_dfrbp_1
xreg2 q2 qn2 rclk vdd vdd vdd 0 sg13g2_dfrbp_1
xreg3 q3 qn3 rclk vdd vdd vdd 0 sg13g2_dfrbp_1
xreg4 q4 qn4 rclk vdd vdd vdd 0 sg13g2_dfrbp_1
xreg5 q5 qn5 rclk vdd vdd vdd 0 sg13g2_dfrbp_1
xeval_load eval 0 cparasitic C=15f
xdclk_load dclk 0 cparasitic C=50f

* full-scale steps both ways, then two periods at each inner level
vin vin_source 0 pwl(0 0.1
+ 10.475n 0.1 10.525n 1.0
+ 20.475n 1.0 20.525n 0.1
+ 30.475n 0.1 30.525n 0.325
+ 40.475n 0.325 40.525n 0.55
+ 50.475n 0.55 50.525n 0.775
+ 60.475n 0.775 60.525n 0.55)
rin vin_source vin 50

xfront vin vh trk trkb trkh trkhb vddh 0 front_end
xbias ibias vb pds vdd vddh 0 bias
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
xs1 vh t1 vb latb c1 cb1 vddh vdd 0 slice
xs2 vh t2 vb latb c2 cb2 vddh vdd 0 slice
xs3 vh t3 vb latb c3 cb3 vddh vdd 0 slice
xs4 vh t4 vb latb c4 cb4 vddh vdd 0 slice
xs5 vh t5 vb latb c5 cb5 vddh vdd 0 slice
xs6 vh t6 vb latb c6 cb6 vddh vdd 0 slice
xs7 vh t7 vb latb c7 cb7 vddh vdd 0 slice
xs8 vh t8 vb latb c8 cb8 vddh vdd 0 slice
xs9 vh t9 vb latb c9 cb9 vddh vdd 0 slice
xs10 vh t10 vb latb c10 cb10 vddh vdd 0 slice
xs11 vh t11 vb latb c11 cb11 vddh vdd 0 slice
xs12 vh t12 vb latb c12 cb12 vddh vdd 0 slice
xs13 vh t13 vb latb c13 cb13 vddh vdd 0 slice
xs14 vh t14 vb latb c14 cb14 vddh vdd 0 slice
xs15 vh t15 vb latb c15 cb15 vddh vdd 0 slice

.save v(vh)
.tran 5p 86n

.control
run

* held values 2.3 ns after each nominal hold instant
meas tran held_low find v(vh) at=10.3n
meas tran held_up find v(vh) at=15.3n
meas tran held_high find v(vh) at=20.3n
meas tran held_down find v(vh) at=25.3n
meas tran held_low2 find v(vh) at=30.3n
meas tran held_325 find v(vh) at=40.3n
meas tran held_550 find v(vh) at=50.3n
meas tran held_775 find v(vh) at=60.3n

* held value in hold phases 12 to 16 at 0.55 V: 12 and 15 steady, 13 and 16 with the VDDH step
meas tran held_nominal find v(vh) at=65.3n
meas tran held_step_up find v(vh) at=70.3n
meas tran held_raised find v(vh) at=80.3n
meas tran held_step_down find v(vh) at=85.3n

* a step is judged against the next period at the same input, so the pedestal drops out
let settle_up = abs(held_up - held_high)
let settle_down = abs(held_down - held_low2)
let settling_mv = 1000 * settle_up
if settle_down > settle_up
  let settling_mv = 1000 * settle_down
end

let ped_low = 1000 * abs(held_low - 0.1)
let ped_high = 1000 * abs(held_high - 1.0)
let ped_low2 = 1000 * abs(held_low2 - 0.1)
let ped_325 = 1000 * abs(held_325 - 0.325)
let ped_550 = 1000 * abs(held_550 - 0.55)
let ped_775 = 1000 * abs(held_775 - 0.775)
let pedestal_mv = 0
foreach level ped_low ped_high ped_low2 ped_325 ped_550 ped_775
  if $level > pedestal_mv
    let pedestal_mv = $level
  end
end

let supply_up = abs(held_step_up - held_nominal)
let supply_down = abs(held_step_down - held_raised)
let supply_step_mv = 1000 * supply_up
if supply_down > supply_up
  let supply_step_mv = 1000 * supply_down
end

echo "settling_mv = $&settling_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "supply_step_mv = $&supply_step_mv"

.endc
.end
