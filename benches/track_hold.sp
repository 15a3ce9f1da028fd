track and hold with clock generator, level shifter and 15 preamplifiers
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/clock_gen.spice
.include ../build/netlist/level_shifter.spice
.include ../build/netlist/sample_hold.spice
.include ../build/netlist/preamp.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ladder.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.param step=50m
* rshunt puts 1 Tohm on every node so that the operating point finds the floating hold node; without it
* the operating point fails at ff, -40 C (singular matrix at vb)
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

* clock loads: six register clock pins on rclk, and the gates of the 15 latch tails and resets and of the
* rom precharge and footer on latb and eval
xreg0 q0 qn0 rclk vdd vdd vdd 0 sg13g2_dfrbp_1
xreg1 q1 qn1 rclk vdd vdd vdd 0 sg13g2_dfrbp_1
xreg2 q2 qn2 rclk vdd vdd vdd 0 sg13g2_dfrbp_1
xreg3 q3 qn3 rclk vdd vdd vdd 0 sg13g2_dfrbp_1
xreg4 q4 qn4 rclk vdd vdd vdd 0 sg13g2_dfrbp_1
xreg5 q5 qn5 rclk vdd vdd vdd 0 sg13g2_dfrbp_1
xlatb_load latb 0 cparasitic C=150f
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

xshift trk trkb trkh trkhb vddh 0 level_shifter
xhold vin vh trkh trkhb 0 sample_hold

* estimated wire loads of the schematic front end, which its drawn cell replaces by its extraction
xwire_trkh trkh 0 cparasitic C=10f
xwire_trkhb trkhb 0 cparasitic C=10f
xwire_vh vh 0 cparasitic C=30f
xbias ibias vb pds vdd vddh 0 bias
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
xpre1 vh t1 outp1 outn1 vb vddh 0 preamp
xpre2 vh t2 outp2 outn2 vb vddh 0 preamp
xpre3 vh t3 outp3 outn3 vb vddh 0 preamp
xpre4 vh t4 outp4 outn4 vb vddh 0 preamp
xpre5 vh t5 outp5 outn5 vb vddh 0 preamp
xpre6 vh t6 outp6 outn6 vb vddh 0 preamp
xpre7 vh t7 outp7 outn7 vb vddh 0 preamp
xpre8 vh t8 outp8 outn8 vb vddh 0 preamp
xpre9 vh t9 outp9 outn9 vb vddh 0 preamp
xpre10 vh t10 outp10 outn10 vb vddh 0 preamp
xpre11 vh t11 outp11 outn11 vb vddh 0 preamp
xpre12 vh t12 outp12 outn12 vb vddh 0 preamp
xpre13 vh t13 outp13 outn13 vb vddh 0 preamp
xpre14 vh t14 outp14 outn14 vb vddh 0 preamp
xpre15 vh t15 outp15 outn15 vb vddh 0 preamp

* wire loads of the preamplifier outputs to their latches
xwire_outp1 outp1 0 cparasitic C=4f
xwire_outn1 outn1 0 cparasitic C=4f
xwire_outp2 outp2 0 cparasitic C=4f
xwire_outn2 outn2 0 cparasitic C=4f
xwire_outp3 outp3 0 cparasitic C=4f
xwire_outn3 outn3 0 cparasitic C=4f
xwire_outp4 outp4 0 cparasitic C=4f
xwire_outn4 outn4 0 cparasitic C=4f
xwire_outp5 outp5 0 cparasitic C=4f
xwire_outn5 outn5 0 cparasitic C=4f
xwire_outp6 outp6 0 cparasitic C=4f
xwire_outn6 outn6 0 cparasitic C=4f
xwire_outp7 outp7 0 cparasitic C=4f
xwire_outn7 outn7 0 cparasitic C=4f
xwire_outp8 outp8 0 cparasitic C=4f
xwire_outn8 outn8 0 cparasitic C=4f
xwire_outp9 outp9 0 cparasitic C=4f
xwire_outn9 outn9 0 cparasitic C=4f
xwire_outp10 outp10 0 cparasitic C=4f
xwire_outn10 outn10 0 cparasitic C=4f
xwire_outp11 outp11 0 cparasitic C=4f
xwire_outn11 outn11 0 cparasitic C=4f
xwire_outp12 outp12 0 cparasitic C=4f
xwire_outn12 outn12 0 cparasitic C=4f
xwire_outp13 outp13 0 cparasitic C=4f
xwire_outn13 outn13 0 cparasitic C=4f
xwire_outp14 outp14 0 cparasitic C=4f
xwire_outn14 outn14 0 cparasitic C=4f
xwire_outp15 outp15 0 cparasitic C=4f
xwire_outn15 outn15 0 cparasitic C=4f

.save v(vh) v(vin) v(trkh)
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

* held node, input and switch gate for the datasheet plot
let vh = v(vh)
let vin = v(vin)
let trkh = v(trkh)
set wr_vecnames
set wr_singlescale
wrdata hold.txt vh vin trkh
.endc
.end
