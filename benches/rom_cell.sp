GODA rom alone: rows 15, 5 and 10, then no row, each read in one evaluation window
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/rom.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}

* precharge while eval is low, evaluate from 3 ns to 5 ns of each 5 ns period
veval eval_source 0 pulse(0 {vdd} 3n 50p 50p 1.95n 5n)
reval eval_source eval 100

* one row a period, switched 0.5 ns into the period through 1 k like a boundary gate
vlow low_source 0 0
vwl15 wl15_source 0 pwl(0 {vdd} 5.5n {vdd} 5.55n 0)
vwl5 wl5_source 0 pwl(0 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0)
vwl10 wl10_source 0 pwl(0 0 10.5n 0 10.55n {vdd} 15.5n {vdd} 15.55n 0)
rwl15 wl15_source wl15 1k
rwl5 wl5_source wl5 1k
rwl10 wl10_source wl10 1k
rwl1 low_source wl1 1k
rwl2 low_source wl2 1k
rwl3 low_source wl3 1k
rwl4 low_source wl4 1k
rwl6 low_source wl6 1k
rwl7 low_source wl7 1k
rwl8 low_source wl8 1k
rwl9 low_source wl9 1k
rwl11 low_source wl11 1k
rwl12 low_source wl12 1k
rwl13 low_source wl13 1k
rwl14 low_source wl14 1k

xrom wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eval b0 b1 b2 b3 vdd 0 rom

* the output register input
xload0 b0 0 cparasitic C=5f
xload1 b1 0 cparasitic C=5f
xload2 b2 0 cparasitic C=5f
xload3 b3 0 cparasitic C=5f

.save v(vdd) v(eval) v(b0) v(b1) v(b2) v(b3)

.control
tran 5p 20n
let half = v(vdd)[0] / 2

* B at the end of each window against rows 15, 5, 10 and none
compose expected values 15 5 10 0
let wrong_bits = 0
let slowest = 0
let i = 0
while i < 4
  let j = 0
  while j < 4
    let bit = v(b{$&j})
    let at = i * 5e-9 + 4.95e-9
    meas tran level find v(b{$&j}) at=$&at
    let want = floor(expected[i] / 2 ^ j) - 2 * floor(expected[i] / 2 ^ (j + 1))
    if (level > half) ne want
      let wrong_bits = wrong_bits + 1
    end
    if want = 1
      let start = i * 5e-9 + 2.9e-9
      meas tran discharge trig v(eval) val=$&half rise=1 td=$&start targ v(b{$&j}) val=$&half rise=1 td=$&start
      if discharge > slowest
        let slowest = discharge
      end
    end
    let j = j + 1
  end
  let i = i + 1
end
let discharge_ns = slowest * 1e9
echo "discharge_ns = $&discharge_ns"
echo "wrong_bits = $&wrong_bits"
.endc
.end
