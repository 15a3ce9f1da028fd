strongarm latch with an sr latch as load, 10 mV input of both signs
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/strongarm.spice
.include ../build/netlist/sr_latch.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.param vcm=0.3 vhalf=5m
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}

* latch phases start at 2.5, 7.5, 12.5 and 17.5 ns
vlatb latb 0 pulse({vdd} 0 2.5n 50p 50p 2.45n 5n)

* input sign alternates every period, through the preamp load resistance
vp sp 0 pwl(0 {vcm+vhalf} 4.9n {vcm+vhalf} 5n {vcm-vhalf} 9.9n {vcm-vhalf} 10n {vcm+vhalf} 14.9n {vcm+vhalf} 15n {vcm-vhalf})
vn sn 0 pwl(0 {vcm-vhalf} 4.9n {vcm-vhalf} 5n {vcm+vhalf} 9.9n {vcm+vhalf} 10n {vcm-vhalf} 14.9n {vcm-vhalf} 15n {vcm+vhalf})
rp sp inp 8.4k
rn sn inn 8.4k
cp inp 0 10f
cn inn 0 10f

xlatch inp inn latb outp outn vdd 0 strongarm
xsr outp outn q qb vdd 0 sr_latch

* wire loads of the leaves: latch nodes, latch outputs, sr latch outputs
xwire_lp xlatch.lp 0 cparasitic C=2f
xwire_ln xlatch.ln 0 cparasitic C=2f
xwire_outp outp 0 cparasitic C=3f
xwire_outn outn 0 cparasitic C=3f
xwire_q q 0 cparasitic C=2f
xwire_qb qb 0 cparasitic C=2f

.save v(latb) v(outp) v(outn) v(xlatch.lp) v(xlatch.ln)

.control
tran 2p 20n

let half = vecmax(v(latb)) / 2
let reset_v = 0
let decision_ns = 0
let wrong_decisions = 0

* reset level from 1 ns after latb rises until it falls
foreach start 1.05n 6.05n 11.05n 16.05n
  let stop = $start + 1.35n
  meas tran lpmax max v(xlatch.lp) from=$start to=$&stop
  meas tran lnmax max v(xlatch.ln) from=$start to=$&stop
  if lpmax > reset_v
    let reset_v = lpmax
  end
  if lnmax > reset_v
    let reset_v = lnmax
  end
end

* decisions, outp falls first and the sign alternates
let sign = 1
foreach fall 2.525n 7.525n 12.525n 17.525n
  let stop = $fall + 2.3n
  meas tran pend find v(outp) at=$&stop
  meas tran nend find v(outn) at=$&stop
  let right = 0
  if sign > 0
    if pend < half
      if nend > half
        let right = 1
        meas tran delay trig at=$fall targ v(outp) val=$&half fall=1 td=$fall
      end
    end
  else
    if nend < half
      if pend > half
        let right = 1
        meas tran delay trig at=$fall targ v(outn) val=$&half fall=1 td=$fall
      end
    end
  end
  if right > 0
    let delay_ns = delay * 1e9
  else
    let wrong_decisions = wrong_decisions + 1
    let delay_ns = 2.5
  end
  if delay_ns > decision_ns
    let decision_ns = delay_ns
  end
  let sign = -sign
end

print reset_v decision_ns wrong_decisions
.endc
.end
