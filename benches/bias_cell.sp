GODA bias alone: a replica tail at IBIAS 10 uA, then the current drawn with PD high
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.param vdd=1.2 vddh=3.3
.options method=gear reltol=1e-4 rshunt=1e12

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
ibias ibias_sink 0 10u
vpin ibias ibias_sink 0
vpd pd 0 pwl(0 0 2u 0 2.05u {vdd})

xbias ibias vb pd vdd vddh 0 bias

* one preamplifier tail with its drain held near the pair's source
xtail drain vb vddh vddh sg13_hv_pmos w=70u l=2u ng=14
vdrain drain 0 1.5

.tran 2n 4u

.control
run
meas tran tail avg i(vdrain) from=1.8u to=2u
meas tran vb_v avg v(vb) from=1.8u to=2u
meas tran supply_on avg i(vvddh) from=1.8u to=2u
meas tran supply_pd avg i(vvddh) from=3.8u to=4u
meas tran pin_pd avg i(vpin) from=3.8u to=4u
let tail_ua = tail * 1e6
let bias_ua = (-supply_on - tail) * 1e6
let pd_ua = (-supply_pd - pin_pd) * 1e6
echo "tail_ua = $&tail_ua"
echo "vb_v = $&vb_v"
echo "bias_ua = $&bias_ua"
echo "pd_ua = $&pd_ua"
.endc
.end
