GODA coder: clean codes, single bubbles and a late C8 decision
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../design/coder.spice

.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}

* evaluation window
veval eval_source 0 pulse(0 {vdd} 3n 50p 50p 1.95n 5n)
reval eval_source eval 100

* slice outputs, 1 k like an sr latch output
vc1 c1_source 0 pwl(0n 0 5.5n 0 5.55n {vdd} 80.5n {vdd} 80.55n 0 85.5n 0 85.55n {vdd})
rc1 c1_source c1 1k
vcb1 cb1_source 0 pwl(0n {vdd} 5.5n {vdd} 5.55n 0 80.5n 0 80.55n {vdd} 85.5n {vdd} 85.55n 0)
rcb1 cb1_source cb1 1k
vc2 c2_source 0 pwl(0n 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 85.5n {vdd} 85.55n 0 90.5n 0 90.55n {vdd})
rc2 c2_source c2 1k
vcb2 cb2_source 0 pwl(0n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 15.5n {vdd} 15.55n 0 85.5n 0 85.55n {vdd} 90.5n {vdd} 90.55n 0)
rcb2 cb2_source cb2 1k
vc3 c3_source 0 pwl(0n 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd} 20.55n 0 25.5n 0 25.55n {vdd} 80.5n {vdd} 80.55n 0 85.5n 0 85.55n {vdd} 90.5n {vdd} 90.55n 0 95.5n 0 95.55n {vdd})
rc3 c3_source c3 1k
vcb3 cb3_source 0 pwl(0n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0 80.5n 0 80.55n {vdd} 85.5n {vdd} 85.55n 0 90.5n 0 90.55n {vdd} 95.5n {vdd} 95.55n 0)
rcb3 cb3_source cb3 1k
vc4 c4_source 0 pwl(0n 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd} 20.55n 0 25.5n 0 25.55n {vdd} 30.5n {vdd} 30.55n 0 35.5n 0 35.55n {vdd} 80.5n {vdd} 80.55n 0 90.5n 0 90.55n {vdd} 95.5n {vdd} 95.55n 0 100.5n 0 100.55n {vdd})
rc4 c4_source c4 1k
vcb4 cb4_source 0 pwl(0n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0 30.5n 0 30.55n {vdd} 35.5n {vdd} 35.55n 0 80.5n 0 80.55n {vdd} 90.5n {vdd} 90.55n 0 95.5n 0 95.55n {vdd} 100.5n {vdd} 100.55n 0)
rcb4 cb4_source cb4 1k
vc5 c5_source 0 pwl(0n 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd} 20.55n 0 25.5n 0 25.55n {vdd} 30.5n {vdd} 30.55n 0 35.5n 0 35.55n {vdd} 40.5n {vdd} 40.55n 0 45.5n 0 45.55n {vdd} 80.5n {vdd} 80.55n 0 95.5n 0 95.55n {vdd} 100.5n {vdd} 100.55n 0 105.5n 0 105.55n {vdd})
rc5 c5_source c5 1k
vcb5 cb5_source 0 pwl(0n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0 30.5n 0 30.55n {vdd} 35.5n {vdd} 35.55n 0 40.5n 0 40.55n {vdd} 45.5n {vdd} 45.55n 0 80.5n 0 80.55n {vdd} 95.5n {vdd} 95.55n 0 100.5n 0 100.55n {vdd} 105.5n {vdd} 105.55n 0)
rcb5 cb5_source cb5 1k
vc6 c6_source 0 pwl(0n 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd} 20.55n 0 25.5n 0 25.55n {vdd} 30.5n {vdd} 30.55n 0 35.5n 0 35.55n {vdd} 40.5n {vdd} 40.55n 0 45.5n 0 45.55n {vdd} 50.5n {vdd} 50.55n 0 55.5n 0 55.55n {vdd} 80.5n {vdd} 80.55n 0 100.5n 0 100.55n {vdd} 105.5n {vdd} 105.55n 0 110.5n 0 110.55n {vdd})
rc6 c6_source c6 1k
vcb6 cb6_source 0 pwl(0n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0 30.5n 0 30.55n {vdd} 35.5n {vdd} 35.55n 0 40.5n 0 40.55n {vdd} 45.5n {vdd} 45.55n 0 50.5n 0 50.55n {vdd} 55.5n {vdd} 55.55n 0 80.5n 0 80.55n {vdd} 100.5n {vdd} 100.55n 0 105.5n 0 105.55n {vdd} 110.5n {vdd} 110.55n 0)
rcb6 cb6_source cb6 1k
vc7 c7_source 0 pwl(0n 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd} 20.55n 0 25.5n 0 25.55n {vdd} 30.5n {vdd} 30.55n 0 35.5n 0 35.55n {vdd} 40.5n {vdd} 40.55n 0 45.5n 0 45.55n {vdd} 50.5n {vdd} 50.55n 0 55.5n 0 55.55n {vdd} 60.5n {vdd} 60.55n 0 65.5n 0 65.55n {vdd} 80.5n {vdd} 80.55n 0 105.5n 0 105.55n {vdd} 110.5n {vdd} 110.55n 0 115.5n 0 115.55n {vdd})
rc7 c7_source c7 1k
vcb7 cb7_source 0 pwl(0n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0 30.5n 0 30.55n {vdd} 35.5n {vdd} 35.55n 0 40.5n 0 40.55n {vdd} 45.5n {vdd} 45.55n 0 50.5n 0 50.55n {vdd} 55.5n {vdd} 55.55n 0 60.5n 0 60.55n {vdd} 65.5n {vdd} 65.55n 0 80.5n 0 80.55n {vdd} 105.5n {vdd} 105.55n 0 110.5n 0 110.55n {vdd} 115.5n {vdd} 115.55n 0)
rcb7 cb7_source cb7 1k
vc8 c8_source 0 pwl(0n 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd} 20.55n 0 25.5n 0 25.55n {vdd} 30.5n {vdd} 30.55n 0 35.5n 0 35.55n {vdd} 40.5n {vdd} 40.55n 0 45.5n 0 45.55n {vdd} 50.5n {vdd} 50.55n 0 55.5n 0 55.55n {vdd} 60.5n {vdd} 60.55n 0 65.5n 0 65.55n {vdd} 70.5n {vdd} 70.55n 0 75.5n 0 75.55n {vdd} 80.5n {vdd} 80.55n 0 110.5n 0 110.55n {vdd} 115.5n {vdd} 115.55n 0 120.5n 0 120.55n {vdd} 150.5n {vdd} 150.55n 0 152.7n 0 152.75n {vdd})
rc8 c8_source c8 1k
vcb8 cb8_source 0 pwl(0n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0 30.5n 0 30.55n {vdd} 35.5n {vdd} 35.55n 0 40.5n 0 40.55n {vdd} 45.5n {vdd} 45.55n 0 50.5n 0 50.55n {vdd} 55.5n {vdd} 55.55n 0 60.5n 0 60.55n {vdd} 65.5n {vdd} 65.55n 0 70.5n 0 70.55n {vdd} 75.5n {vdd} 75.55n 0 80.5n 0 80.55n {vdd} 110.5n {vdd} 110.55n 0 115.5n 0 115.55n {vdd} 120.5n {vdd} 120.55n 0 150.5n 0 150.55n {vdd} 152.7n {vdd} 152.75n 0)
rcb8 cb8_source cb8 1k
vc9 c9_source 0 pwl(0n 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd} 20.55n 0 25.5n 0 25.55n {vdd} 30.5n {vdd} 30.55n 0 35.5n 0 35.55n {vdd} 40.5n {vdd} 40.55n 0 45.5n 0 45.55n {vdd} 50.5n {vdd} 50.55n 0 55.5n 0 55.55n {vdd} 60.5n {vdd} 60.55n 0 65.5n 0 65.55n {vdd} 70.5n {vdd} 70.55n 0 115.5n 0 115.55n {vdd} 120.5n {vdd} 120.55n 0 125.5n 0 125.55n {vdd} 150.5n {vdd} 150.55n 0)
rc9 c9_source c9 1k
vcb9 cb9_source 0 pwl(0n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0 30.5n 0 30.55n {vdd} 35.5n {vdd} 35.55n 0 40.5n 0 40.55n {vdd} 45.5n {vdd} 45.55n 0 50.5n 0 50.55n {vdd} 55.5n {vdd} 55.55n 0 60.5n 0 60.55n {vdd} 65.5n {vdd} 65.55n 0 70.5n 0 70.55n {vdd} 115.5n {vdd} 115.55n 0 120.5n 0 120.55n {vdd} 125.5n {vdd} 125.55n 0 150.5n 0 150.55n {vdd})
rcb9 cb9_source cb9 1k
vc10 c10_source 0 pwl(0n 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd} 20.55n 0 25.5n 0 25.55n {vdd} 30.5n {vdd} 30.55n 0 35.5n 0 35.55n {vdd} 40.5n {vdd} 40.55n 0 45.5n 0 45.55n {vdd} 50.5n {vdd} 50.55n 0 55.5n 0 55.55n {vdd} 60.5n {vdd} 60.55n 0 120.5n 0 120.55n {vdd} 125.5n {vdd} 125.55n 0 130.5n 0 130.55n {vdd} 150.5n {vdd} 150.55n 0)
rc10 c10_source c10 1k
vcb10 cb10_source 0 pwl(0n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0 30.5n 0 30.55n {vdd} 35.5n {vdd} 35.55n 0 40.5n 0 40.55n {vdd} 45.5n {vdd} 45.55n 0 50.5n 0 50.55n {vdd} 55.5n {vdd} 55.55n 0 60.5n 0 60.55n {vdd} 120.5n {vdd} 120.55n 0 125.5n 0 125.55n {vdd} 130.5n {vdd} 130.55n 0 150.5n 0 150.55n {vdd})
rcb10 cb10_source cb10 1k
vc11 c11_source 0 pwl(0n 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd} 20.55n 0 25.5n 0 25.55n {vdd} 30.5n {vdd} 30.55n 0 35.5n 0 35.55n {vdd} 40.5n {vdd} 40.55n 0 45.5n 0 45.55n {vdd} 50.5n {vdd} 50.55n 0 125.5n 0 125.55n {vdd} 130.5n {vdd} 130.55n 0 135.5n 0 135.55n {vdd} 150.5n {vdd} 150.55n 0)
rc11 c11_source c11 1k
vcb11 cb11_source 0 pwl(0n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0 30.5n 0 30.55n {vdd} 35.5n {vdd} 35.55n 0 40.5n 0 40.55n {vdd} 45.5n {vdd} 45.55n 0 50.5n 0 50.55n {vdd} 125.5n {vdd} 125.55n 0 130.5n 0 130.55n {vdd} 135.5n {vdd} 135.55n 0 150.5n 0 150.55n {vdd})
rcb11 cb11_source cb11 1k
vc12 c12_source 0 pwl(0n 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd} 20.55n 0 25.5n 0 25.55n {vdd} 30.5n {vdd} 30.55n 0 35.5n 0 35.55n {vdd} 40.5n {vdd} 40.55n 0 130.5n 0 130.55n {vdd} 135.5n {vdd} 135.55n 0 140.5n 0 140.55n {vdd} 150.5n {vdd} 150.55n 0)
rc12 c12_source c12 1k
vcb12 cb12_source 0 pwl(0n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0 30.5n 0 30.55n {vdd} 35.5n {vdd} 35.55n 0 40.5n 0 40.55n {vdd} 130.5n {vdd} 130.55n 0 135.5n 0 135.55n {vdd} 140.5n {vdd} 140.55n 0 150.5n 0 150.55n {vdd})
rcb12 cb12_source cb12 1k
vc13 c13_source 0 pwl(0n 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd} 20.55n 0 25.5n 0 25.55n {vdd} 30.5n {vdd} 30.55n 0 135.5n 0 135.55n {vdd} 140.5n {vdd} 140.55n 0 145.5n 0 145.55n {vdd} 150.5n {vdd} 150.55n 0)
rc13 c13_source c13 1k
vcb13 cb13_source 0 pwl(0n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0 30.5n 0 30.55n {vdd} 135.5n {vdd} 135.55n 0 140.5n 0 140.55n {vdd} 145.5n {vdd} 145.55n 0 150.5n 0 150.55n {vdd})
rcb13 cb13_source cb13 1k
vc14 c14_source 0 pwl(0n 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd} 20.55n 0 140.5n 0 140.55n {vdd} 145.5n {vdd} 145.55n 0)
rc14 c14_source c14 1k
vcb14 cb14_source 0 pwl(0n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 140.5n {vdd} 140.55n 0 145.5n 0 145.55n {vdd})
rcb14 cb14_source cb14 1k
vc15 c15_source 0 pwl(0n 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 145.5n 0 145.55n {vdd} 150.5n {vdd} 150.55n 0)
rc15 c15_source c15 1k
vcb15 cb15_source 0 pwl(0n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 145.5n {vdd} 145.55n 0 150.5n 0 150.55n {vdd})
rcb15 cb15_source cb15 1k

xcoder c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15
+ eval b0 b1 b2 b3 vdd 0 coder

* the output register input and its route
xload0 b0 0 cparasitic C=5f
xload1 b1 0 cparasitic C=5f
xload2 b2 0 cparasitic C=5f
xload3 b3 0 cparasitic C=5f

.save v(vdd) v(eval) v(b0) v(b1) v(b2) v(b3) v(xcoder.wl1) v(xcoder.wl2) v(xcoder.wl3) v(xcoder.wl4) v(xcoder.wl5) v(xcoder.wl6) v(xcoder.wl7) v(xcoder.wl8) v(xcoder.wl9) v(xcoder.wl10) v(xcoder.wl11) v(xcoder.wl12) v(xcoder.wl13) v(xcoder.wl14) v(xcoder.wl15)

.control
tran 10p 155n 0 200p
linearize
let step = time[1] - time[0]
let half = v(vdd)[0] / 2

* a word line counts as high from vdd/3, where its cells start to conduct
let rows = (v(xcoder.wl1) gt v(vdd)[0] / 3) + (v(xcoder.wl2) gt v(vdd)[0] / 3) + (v(xcoder.wl3) gt v(vdd)[0] / 3) + (v(xcoder.wl4) gt v(vdd)[0] / 3) + (v(xcoder.wl5) gt v(vdd)[0] / 3) + (v(xcoder.wl6) gt v(vdd)[0] / 3) + (v(xcoder.wl7) gt v(vdd)[0] / 3)
let rows = rows + (v(xcoder.wl8) gt v(vdd)[0] / 3) + (v(xcoder.wl9) gt v(vdd)[0] / 3) + (v(xcoder.wl10) gt v(vdd)[0] / 3) + (v(xcoder.wl11) gt v(vdd)[0] / 3) + (v(xcoder.wl12) gt v(vdd)[0] / 3) + (v(xcoder.wl13) gt v(vdd)[0] / 3) + (v(xcoder.wl14) gt v(vdd)[0] / 3) + (v(xcoder.wl15) gt v(vdd)[0] / 3)

compose expected values 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8 0 1 2 3 4 5 6 7 8 9 10 11 12 13 8
let late = 30
let wrong_codes = 0
let multiple_rows = 0
let late_c8_wrong = 0
let discharge = 0
let i = 0
while i < length(expected)

  * code at the end of the window
  let sample = floor((i * 5e-9 + 4.95e-9) / step)
  let code = 0
  let weight = 1
  let j = 0
  while j < 4
    let bit = v(b{$&j})
    if bit[sample] > half
      let code = code + weight
    end
    let weight = 2 * weight
    let j = j + 1
  end
  if i = late
    if code ne 7 & code ne 8
      let late_c8_wrong = 1
    end
  else
    if code ne expected[i]
      let wrong_codes = wrong_codes + 1
      echo vector $&i read $&code
    end
  end

  * rows during evaluation
  let first = floor((i * 5e-9 + 3e-9) / step)
  let last = floor((i * 5e-9 + 5e-9) / step)
  let window = rows[first,last]
  if vecmax(window) > 1
    let multiple_rows = multiple_rows + 1
    echo vector $&i has more than one row
  end

  * eval to output crossing of each discharged bit line
  let index = first
  while v(eval)[index] < half
    let index = index + 1
  end
  let start = time[index - 1] + step * (half - v(eval)[index - 1]) / (v(eval)[index] - v(eval)[index - 1])
  let j = 0
  while j < 4
    let bit = v(b{$&j})
    if bit[sample] > half
      let index = first
      while bit[index] < half
        let index = index + 1
      end
      let cross = time[index - 1] + step * (half - bit[index - 1]) / (bit[index] - bit[index - 1])
      if cross - start > discharge
        let discharge = cross - start
      end
    end
    let j = j + 1
  end
  let i = i + 1
end

let discharge_ns = discharge * 1e9
echo "wrong_codes = $&wrong_codes"
echo "multiple_rows = $&multiple_rows"
echo "late_c8_wrong = $&late_c8_wrong"
echo "discharge_ns = $&discharge_ns"
.endc
.end
