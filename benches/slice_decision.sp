slice decisions at 2 mV overdrive after full-scale samples of the opposite sign
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../design/slice.spice
.include ../build/netlist/bias.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.param tap1={vrefn+(vrefp-vrefn)/16} tap15={vrefn+15*(vrefp-vrefn)/16} over=2m
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
ibias ibias 0 10u
vpd pd 0 0

* track 0 to 2.5 ns of each period, latb falls 0.45 ns after the hold instant
vlatb latb 0 pulse({vdd} 0 2.925n 50p 50p 2.45n 5n)

* samples: vrefn, tap + 2 mV, vrefp, tap - 2 mV, vrefn
vvh1 sh1 0 pwl(0 {vrefn} 5n {vrefn} 5.05n {tap1+over} 10n {tap1+over} 10.05n {vrefp} 15n {vrefp} 15.05n {tap1-over} 20n {tap1-over} 20.05n {vrefn})
vvh15 sh15 0 pwl(0 {vrefn} 5n {vrefn} 5.05n {tap15+over} 10n {tap15+over} 10.05n {vrefp} 15n {vrefp} 15.05n {tap15-over} 20n {tap15-over} 20.05n {vrefn})

* switch and source resistance into the hold capacitor, end taps behind the ladder at taps 1 and 15
rvh1 sh1 vh1 350
chold1 vh1 0 0.6p
rvh15 sh15 vh15 350
chold15 vh15 0 0.6p
vtap1 st1 0 {tap1}
rtap1 st1 t1 136
vtap15 st15 0 {tap15}
rtap15 st15 t15 136

xbias ibias vb pd vdd vddh 0 bias
xslice1 vh1 t1 vb latb c1 cb1 vddh vdd 0 slice
xslice15 vh15 t15 vb latb c15 cb15 vddh vdd 0 slice

.save v(latb) v(c1) v(c15)

.control
tran 5p 25.5n

let half = vecmax(v(latb)) / 2
let decision_ns = 0
let wrong_decisions = 0

* c expected in periods 0 to 4: low, high, high, low, low
foreach node c1 c15
  let period = 0
  let before = 1
  while period < 5
    let fall = period * 5n + 2.95n
    let check = fall + 2.4n
    meas tran cend find v($node) at=$&check
    let expect = 0
    if period = 1
      let expect = 1
    end
    if period = 2
      let expect = 1
    end
    let right = 0
    if expect > 0
      if cend > half
        let right = 1
      end
    else
      if cend < half
        let right = 1
      end
    end
    if right < 1
      let wrong_decisions = wrong_decisions + 1
    end

    * time the two 2 mV decisions, which move c only if the period before was right
    if right * before > 0
      if period = 1
        meas tran delay trig at=$&fall targ v($node) val=$&half rise=1 td=$&fall
        let delay_ns = delay * 1e9
        if delay_ns > decision_ns
          let decision_ns = delay_ns
        end
      end
      if period = 3
        meas tran delay trig at=$&fall targ v($node) val=$&half fall=1 td=$&fall
        let delay_ns = delay * 1e9
        if delay_ns > decision_ns
          let decision_ns = delay_ns
        end
      end
    else
      if decision_ns < 2.5
        let decision_ns = 2.5
      end
    end
    let before = right
    let period = period + 1
  end
end

print decision_ns wrong_decisions
.endc
.end
