level shifter driving the switch and dummy gates
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../design/front_end.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* track from 0.5 ns to 3.0 ns of every 5 ns period, 50 ps edges through 100 ohm
vtrk trk_source 0 pulse(0 {vdd} 0.475n 50p 50p 2.45n 5n)
vtrkb trkb_source 0 pulse({vdd} 0 0.475n 50p 50p 2.45n 5n)
rtrk trk_source trk 100
rtrkb trkb_source trkb 100

* both switch terminals on one bench source, because a floating hold node stops the operating point
vin vin 0 0.55
xfront vin vin trk trkb trkh trkhb vddh 0 front_end

* gate of the clock generator readback
xreadback trkh 0 cparasitic C=5f

.csparam vdd={vdd}
.csparam vddh={vddh}
.save v(trk) v(trkh) v(trkhb)
.tran 5p 11n

.control
run
let half_vdd = vdd / 2
let half_vddh = vddh / 2

* second period
meas tran track_at when v(trk)=$&half_vdd rise=1 td=5n
meas tran hold_at when v(trk)=$&half_vdd fall=1 td=5n
meas tran trkh_rise_at when v(trkh)=$&half_vddh rise=1 td=5n
meas tran trkh_fall_at when v(trkh)=$&half_vddh fall=1 td=5n
meas tran trkhb_rise_at when v(trkhb)=$&half_vddh rise=1 td=5n

let delay_rise = trkh_rise_at - track_at
let delay_fall = trkh_fall_at - hold_at
let delay_ns = 1e9 * delay_rise
if delay_fall > delay_rise
  let delay_ns = 1e9 * delay_fall
end
let skew_ps = 1e12 * abs(trkhb_rise_at - trkh_fall_at)
echo "delay_ns = $&delay_ns"
echo "skew_ps = $&skew_ps"
.endc
.end
