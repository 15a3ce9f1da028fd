two adjacent slices on taps 7 and 8, the held input just above one tap and then just above the other
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../design/slice_pair.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.param lsb={(vrefp-vrefn)/16} tap7={vrefn+7*lsb} tap8={vrefn+8*lsb} over=10m
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
* the 40 uA that the bias cell's mirror sinks from its vb diode
isink vb 0 40u

* track 0 to 2.5 ns of each period, latb falls 0.45 ns after the hold instant
vlatb latb 0 pulse({vdd} 0 2.925n 50p 50p 2.45n 5n)

* samples: vrefn, tap 7 + 10 mV, tap 8 + 10 mV
vvh sh 0 pwl(0 {vrefn} 5n {vrefn} 5.05n {tap7+over} 10n {tap7+over} 10.05n {tap8+over})
rvh sh vh 350
chold vh 0 0.6p
vtap7 st7 0 {tap7}
rtap7 st7 t7 571
vtap8 st8 0 {tap8}
rtap8 st8 t8 580

* the bias cell's vb diode and decoupling, written out so that the bench holds the drawn cell alone
xdiode vb vb vddh vddh sg13_hv_pmos w=40u l=2u ng=8 m=1
xdecouple vddh vb cap_cmim w=26e-6 l=26e-6 m=1

xpair vh t7 t8 vb latb c7 cb7 c8 cb8 vddh vdd 0 slice_pair

.save v(latb) v(c7) v(c8)

.control
tran 5p 15.5n

let half = vecmax(v(latb)) / 2
let wrong_decisions = 0

* expected c7 c8: low low, high low, high high
meas tran c7_first find v(c7) at=5.3n
meas tran c8_first find v(c8) at=5.3n
meas tran c7_second find v(c7) at=10.3n
meas tran c8_second find v(c8) at=10.3n
meas tran c7_third find v(c7) at=15.3n
meas tran c8_third find v(c8) at=15.3n
foreach low c7_first c8_first c8_second
  if $low > half
    let wrong_decisions = wrong_decisions + 1
  end
end
foreach high c7_second c7_third c8_third
  if $high < half
    let wrong_decisions = wrong_decisions + 1
  end
end

let decision_ns = 2.5
if wrong_decisions = 0
  meas tran delay7 trig at=7.95n targ v(c7) val=$&half rise=1 td=7.95n
  meas tran delay8 trig at=12.95n targ v(c8) val=$&half rise=1 td=12.95n
  let decision_ns = delay7 * 1e9
  if delay8 * 1e9 > decision_ns
    let decision_ns = delay8 * 1e9
  end
end

print decision_ns wrong_decisions
.endc
.end
