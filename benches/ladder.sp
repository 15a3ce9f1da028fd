GODA ladder: tap accuracy and recovery from a preamplifier gate kick
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/ladder.spice

.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.options method=gear reltol=1e-4

* references and supply
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
rrefp refp vrefp_pin 2
rrefn refn vrefn_pin 2
vddh vddh 0 {vddh}

xladder vrefp_pin vrefn_pin t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder

* one preamplifier input device on every tap, half the 70 uA tail each
.subckt gate_load tap drain vddh
i1 vddh src 35u
xm1 drain tap src src sg13_hv_pmos w=40u l=0.4u ng=8 m=1
.ends

vout out 0 0.3
rout out quiet 100
xg1 t1 quiet vddh gate_load
xg2 t2 quiet vddh gate_load
xg3 t3 quiet vddh gate_load
xg4 t4 quiet vddh gate_load
xg5 t5 quiet vddh gate_load
xg6 t6 quiet vddh gate_load
xg7 t7 quiet vddh gate_load
xg9 t9 quiet vddh gate_load
xg10 t10 quiet vddh gate_load
xg11 t11 quiet vddh gate_load
xg12 t12 quiet vddh gate_load
xg13 t13 quiet vddh gate_load
xg14 t14 quiet vddh gate_load
xg15 t15 quiet vddh gate_load

* kick on the mid tap, which sees the highest source resistance
* The drain of the T8 device is pulled down 0.2 V in 50 ps, a generous
* allowance for latch kickback on a preamplifier output.
vkick kick 0 pwl(0 0.3 1n 0.3 1.05n 0.1)
rkick kick kdrain 100
xg8 t8 kdrain vddh gate_load

.save v(vrefp_pin) v(vrefn_pin) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
+ v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) i(vrefn)

.control
tran 5p 2n
linearize
let lsb = (v(vrefp_pin)[0] - v(vrefn_pin)[0]) / 16
let worst = 0
let k = 1
while k <= 15
  let tap = v(t{$&k})
  let error = abs(tap[0] - v(vrefn_pin)[0] - k * lsb)
  if error > worst
    let worst = error
  end
  let k = k + 1
end
let tap_error_lsb = worst / lsb
let ladder_kohm = 16 * lsb / i(vrefn)[0] / 1000

* kick at 1 ns, read back 0.3 ns later
let step = time[1] - time[0]
let before = v(t8)[floor(0.99e-9 / step)]
let after = v(t8)[floor(1.3e-9 / step)]
let dip = vecmin(v(t8)[floor(1e-9 / step), length(time) - 1])
let recovery_lsb = abs(after - before) / lsb
let kick_mv = 1000 * (before - dip)

echo "tap_error_lsb = $&tap_error_lsb"
echo "recovery_lsb = $&recovery_lsb"
echo "ladder_kohm = $&ladder_kohm"
echo "kick_mv = $&kick_mv"
.endc
.end
