slice alone, one decision each way at 10 mV after a full-scale sample of the opposite sign
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../design/slice.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.param tap={(vrefp+vrefn)/2} over=10m
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
* the 40 uA that the bias cell's mirror sinks from its vb diode
isink vb 0 40u

* track 0 to 2.5 ns of each period, latb falls 0.45 ns after the hold instant
vlatb latb 0 pulse({vdd} 0 2.925n 50p 50p 2.45n 5n)

* samples: vrefn, tap + 10 mV, vrefp, tap - 10 mV
vvh sh 0 pwl(0 {vrefn} 5n {vrefn} 5.05n {tap+over} 10n {tap+over} 10.05n {vrefp} 15n {vrefp} 15.05n {tap-over})
rvh sh vh 350
chold vh 0 0.6p
vtap st 0 {tap}
rtap st tap 580

* the bias cell's vb diode and decoupling, written out so that the bench holds the drawn slice alone
xdiode vb vb vddh vddh sg13_hv_pmos w=40u l=2u ng=8 m=1
xdecouple vddh vb cap_cmim w=26e-6 l=26e-6 m=1
xslice vh tap vb latb c cb vddh vdd 0 slice

.save v(latb) v(c) v(cb)

.control
tran 5p 20.5n

let half = vecmax(v(latb)) / 2
let wrong_decisions = 0

* c must be high after the period at tap + 10 mV and low after the one at tap - 10 mV
meas tran c_high find v(c) at=10.3n
meas tran c_low find v(c) at=20.3n
if c_high < half
  let wrong_decisions = wrong_decisions + 1
end
if c_low > half
  let wrong_decisions = wrong_decisions + 1
end

let decision_ns = 2.5
if wrong_decisions = 0
  meas tran rise_delay trig at=7.95n targ v(c) val=$&half rise=1 td=7.95n
  meas tran fall_delay trig at=17.95n targ v(c) val=$&half fall=1 td=17.95n
  let decision_ns = rise_delay * 1e9
  if fall_delay * 1e9 > decision_ns
    let decision_ns = fall_delay * 1e9
  end
end

print decision_ns wrong_decisions
.endc
.end
