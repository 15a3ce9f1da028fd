GODA coder strip alone: code 14 to 15 and back, the two longest word lines at the rom end
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../design/coder_strip.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}

* C1 to C14 high, C15 high from 2 ns to 7 ns, each through 1 k like an sr latch output
vhigh high_source 0 {vdd}
vlow low_source 0 0
rc1 high_source c1 1k
rc2 high_source c2 1k
rc3 high_source c3 1k
rc4 high_source c4 1k
rc5 high_source c5 1k
rc6 high_source c6 1k
rc7 high_source c7 1k
rc8 high_source c8 1k
rc9 high_source c9 1k
rc10 high_source c10 1k
rc11 high_source c11 1k
rc12 high_source c12 1k
rc13 high_source c13 1k
rc14 high_source c14 1k
rcb2 low_source cb2 1k
rcb3 low_source cb3 1k
rcb4 low_source cb4 1k
rcb5 low_source cb5 1k
rcb6 low_source cb6 1k
rcb7 low_source cb7 1k
rcb8 low_source cb8 1k
rcb9 low_source cb9 1k
rcb10 low_source cb10 1k
rcb11 low_source cb11 1k
rcb12 low_source cb12 1k
rcb13 low_source cb13 1k
rcb14 low_source cb14 1k
vc15 c15_source 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0)
vcb15 cb15_source 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 7n 0 7.05n {vdd})
rc15 c15_source c15 1k
rcb15 cb15_source cb15 1k

xstrip c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15
+ wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 coder_strip

* the rom cells of rows 14 and 15, their bit lines precharged
xrow14a vdd wl14 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xrow14b vdd wl14 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xrow14c vdd wl14 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xrow15a vdd wl15 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xrow15b vdd wl15 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xrow15c vdd wl15 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xrow15d vdd wl15 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

.save v(vdd) v(c15) v(cb15) v(wl14) v(wl15)

.control
tran 2p 12n
let half = v(vdd)[0] / 2
meas tran rise15 trig v(c15) val=$&half rise=1 targ v(wl15) val=$&half rise=1
meas tran fall14 trig v(cb15) val=$&half fall=1 targ v(wl14) val=$&half fall=1
meas tran fall15 trig v(c15) val=$&half fall=1 targ v(wl15) val=$&half fall=1
meas tran rise14 trig v(cb15) val=$&half rise=1 targ v(wl14) val=$&half rise=1
let fall = fall14
if fall15 > fall
  let fall = fall15
end
let rise = rise14
if rise15 > rise
  let rise = rise15
end
let wl_fall_ns = 1e9 * fall
let wl_rise_ns = 1e9 * rise
echo "wl_fall_ns = $&wl_fall_ns"
echo "wl_rise_ns = $&wl_rise_ns"
.endc
.end
