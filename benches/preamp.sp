preamp with its bias and a strongarm input as load
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.include ../build/netlist/preamp.spice
.include ../build/netlist/strongarm.spice
.param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1
.param vmid={(vrefp+vrefn)/2} step=5m
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
ibias ibias 0 10u
vpd pd 0 0
vlatb latb 0 {vdd}

* 50 ohm drive with 20 ps edges
vp sp 0 dc {vmid} pulse({vmid-step} {vmid+step} 1n 20p 20p 10n 20n)
vn sn 0 dc {vmid}
rp sp inp 50
rn sn inn 50

xbias ibias vb pd vdd vddh 0 bias
xpre inp inn outp outn vb vddh 0 preamp
xlatch outp outn latb latp latn vdd 0 strongarm

* wire loads of the leaves: preamplifier outputs to the latch, latch nodes, latch outputs
xwire_outp outp 0 cparasitic C=4f
xwire_outn outn 0 cparasitic C=4f
xwire_lp xlatch.lp 0 cparasitic C=2f
xwire_ln xlatch.ln 0 cparasitic C=2f
xwire_latp latp 0 cparasitic C=3f
xwire_latn latn 0 cparasitic C=3f

.save v(outp) v(outn) v(inp) v(inn) v(vb)

.control
op
let cm_v = (v(outp) + v(outn)) / 2
print cm_v

* gain from +-2 mV around the mid tap
alter vn dc = 0.55
dc vp 0.548 0.552 0.004
let vod = v(outp) - v(outn)
let gain = (vod[1] - vod[0]) / 0.004
print gain

* full-scale overdrive of both signs at the end taps
alter vn dc = 0.15625
alter vp dc = 1.0
op
let high = vecmax(v(outp))
set high1 = $&high
alter vn dc = 0.94375
alter vp dc = 0.1
op
let overdrive_v = vecmax(v(outn))
if $high1 > overdrive_v
  let overdrive_v = $high1
end
print overdrive_v

* output time constant from the 10 to 90 % rise of a small step
alter vn dc = 0.55
tran 2p 4n
let vdiff = v(outp) - v(outn)
meas tran vlow find vdiff at=0.95n
meas tran vhigh find vdiff at=3.9n
let v10 = vlow + 0.1 * (vhigh - vlow)
let v90 = vlow + 0.9 * (vhigh - vlow)
meas tran t10 when vdiff=v10 rise=1
meas tran t90 when vdiff=v90 rise=1
let tau_ps = (t90 - t10) / ln(9) * 1e12
print tau_ps
.endc
.end
