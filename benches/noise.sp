goda input-referred noise, a slice at the mid tap and the track switch on the hold node
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/ladder.spice
.include ../build/netlist/bias.spice
.include ../design/front_end.spice
.include ../design/slice.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
* ngspice has no periodic noise analysis, so these figures are an estimate from .noise with the latches in
* reset. KLU breaks .noise, so the sparse solver stays. The kit's rppd makes its thermal noise here: 32 squares
* gave 11.7 nV/rtHz at 27 C, as a plain 8.3 kohm resistor does.
.options method=gear reltol=1e-4

* supplies and references
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
ibias ibias 0 10u
vpd pd 0 0
vlatb latb 0 {vdd}

* slices: the held level at tap 8 drives all 15, latches held in reset as in a track phase
vvh vh 0 dc {(vrefp + vrefn) / 2} ac 1
xbias ibias vb pd vdd vddh 0 bias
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

* hold node in track: switch on, 50 ohm source, 15 slices of its own as load
vtrk trk 0 {vdd}
vtrkb trkb 0 0
vvin vin_source 0 dc {(vrefp + vrefn) / 2} ac 1
rvin vin_source vin 50
xfront vin hvh trk trkb trkh trkhb vddh 0 front_end
* rleak holds the DC level of the hold node while the switch is open for the capacitance run; in track the
* switch shunts it, so its noise stays below 0.1 uV
rleak hvh vin_source 1g
iprobe 0 hvh dc 0 ac 0
xbias_hold ibias_hold vb_hold pd vdd vddh 0 bias
ibias_hold ibias_hold 0 10u
xladder_hold vrefp vrefn u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 0 ladder
xh1 hvh u1 vb_hold latb e1 eb1 vddh vdd 0 slice
xh2 hvh u2 vb_hold latb e2 eb2 vddh vdd 0 slice
xh3 hvh u3 vb_hold latb e3 eb3 vddh vdd 0 slice
xh4 hvh u4 vb_hold latb e4 eb4 vddh vdd 0 slice
xh5 hvh u5 vb_hold latb e5 eb5 vddh vdd 0 slice
xh6 hvh u6 vb_hold latb e6 eb6 vddh vdd 0 slice
xh7 hvh u7 vb_hold latb e7 eb7 vddh vdd 0 slice
xh8 hvh u8 vb_hold latb e8 eb8 vddh vdd 0 slice
xh9 hvh u9 vb_hold latb e9 eb9 vddh vdd 0 slice
xh10 hvh u10 vb_hold latb e10 eb10 vddh vdd 0 slice
xh11 hvh u11 vb_hold latb e11 eb11 vddh vdd 0 slice
xh12 hvh u12 vb_hold latb e12 eb12 vddh vdd 0 slice
xh13 hvh u13 vb_hold latb e13 eb13 vddh vdd 0 slice
xh14 hvh u14 vb_hold latb e14 eb14 vddh vdd 0 slice
xh15 hvh u15 vb_hold latb e15 eb15 vddh vdd 0 slice

.control
* preamplifier and tap noise at the latch input, referred to the input by the low-frequency gain
noise v(xs8.outp, xs8.outn) vvh dec 20 1k 100g
setplot noise1
let slice_gain = abs(onoise_spectrum[0] / inoise_spectrum[0])
let slice_density_nv = 1e9 * inoise_spectrum[0]
echo "slice_gain = $&slice_gain"
echo "slice_density_nv = $&slice_density_nv"
setplot noise2
let slice_noise_uv = 1e6 * onoise_total / noise1.slice_gain
echo "slice_noise_uv = $&slice_noise_uv"

* noise of the hold node in track, which the switch freezes at the hold instant
noise v(hvh) vvin dec 20 1k 100g
setplot noise4
let hold_noise_uv = 1e6 * onoise_total
echo "hold_noise_uv = $&hold_noise_uv"

* capacitance of the hold node with the switch open, and its kT/C at 27 C
op
let high = v(vdd)
alter vtrk dc = 0
alter vtrkb dc = $&high
alter vvin ac = 0
alter iprobe ac = 1
ac lin 1 20meg 20meg
let hold_cap_pf = 1e12 / (2 * pi * real(frequency) * abs(v(hvh)))
let hold_ktc_uv = 1e6 * sqrt(1.380649e-23 * 300.15 / (hold_cap_pf * 1e-12))
echo "hold_cap_pf = $&hold_cap_pf"
echo "hold_ktc_uv = $&hold_ktc_uv"

let input_noise_uv = sqrt(noise2.slice_noise_uv^2 + noise4.hold_noise_uv^2)
echo "input_noise_uv = $&input_noise_uv"
.endc
.end
