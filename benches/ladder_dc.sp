GODA ladder alone: resistance and tap error at the operating point
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/ladder.spice
.param vrefp=1.0 vrefn=0.1

vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder

.control
op
let lsb = (v(vrefp) - v(vrefn)) / 16
let worst = 0
let k = 1
while k <= 15
  let error = abs(v(t{$&k}) - v(vrefn) - k * lsb)
  if error > worst
    let worst = error
  end
  let k = k + 1
end
let tap_error_lsb = worst / lsb
let ladder_kohm = (v(vrefp) - v(vrefn)) / i(vrefn) / 1000
echo "ladder_kohm = $&ladder_kohm"
echo "tap_error_lsb = $&tap_error_lsb"
.endc
.end
