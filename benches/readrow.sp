* Dark and lit readout rows
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/include/readout.spice
.include cells/csink.spice
.include cells/ota.spice
.include cells/capnet.spice
.include cells/trimdac.spice
.include cells/comp.spice
.include cells/core.spice

* charge at x12 for about 1 V at out (settle.sp); scaled by 12/G at the other gains
.param qsig = 0
.param tq = 100n
.param vtxh = {vdd}
* bank enables: x12 = 1 1 1, x8 = 1 1 0, x4 = 1 0 0, x2 = 0 0 0
.param e0 = 1
.param e1 = 1
.param e2 = 1
.param tfin = {tsmp + 1.1u}

.include benches/include/core_bench.spice
xpix colfar rs rst tx ph vdda 0 benchpix
xline colfar col colrc
vrs rs 0 {vdd+vboost}
vrst rst 0 pwl(0 {vdd+vboost} {trst} {vdd+vboost} {trst+tedge} 0)
vtx tx 0 pwl(0 0 {ttxon} 0 {ttxon+tedge} {vtxh} {ttxoff} {vtxh} {ttxoff+tedge} 0)
vph ph 0 pwl(0 0 {ttxon+tedge} 0 {ttxon+tedge+1n} {qsig*1e-15/(1e-6*tq)} {ttxon+tedge+tq} {qsig*1e-15/(1e-6*tq)} {ttxon+tedge+tq+1n} 0)
vaz  az  0 pwl(0 {vdd} {t0row} {vdd} {t0row+tedge} 0)
vazb azb 0 pwl(0 0 {t0row} 0 {t0row+tedge} {vdd})
vb0  bk0  0 {e0*vdd}
vb0b bk0b 0 {(1-e0)*vdd}
vb1  bk1  0 {e1*vdd}
vb1b bk1b 0 {(1-e1)*vdd}
vb2  bk2  0 {e2*vdd}
vb2b bk2b 0 {(1-e2)*vdd}
xcore col out out vcm vcm nbias az azb bk0 bk0b bk1 bk1b bk2 bk2b
+ boff bon boff bon boff bon boff bon bon boff boff bon vtrimh vtrimm vtriml vdda 0 core
* the comparator as in readout: cal low, both swap paths open
xcomp out vdark boff bon boff bon dec vdda 0 comp
vp_t2 p_t2 0 {tsmp + 1u}
.tran 2n {tfin} 0 5n

.control
set num_threads=1
save v(out) v(col) v(p_tsmp) v(p_t2) v(p_t0row)
* ---- dark, no TX
alterparam vtxh = 0
reset
run
let ts = v(p_tsmp)[0]
let t2 = v(p_t2)[0]
set s_ts = "$&ts"
set s_t2 = "$&t2"
meas tran on find v(out) at=$s_ts
set s_on = "$&on"
let tz = v(p_t0row)[0]
meas tran cz find v(col) at=$&tz
meas tran cs find v(col) at=$s_ts
let col_tail_uv = (cs - cz)*1e6
echo "col_tail_uv = $&col_tail_uv"
* ---- dark, TX pulsed (x12)
alterparam vtxh = {vdd}
reset
run
meas tran od find v(out) at=$s_ts
meas tran od2 find v(out) at=$s_t2
let drift_mv = abs(od2 - od)*1e3
let tx_offset_mv = (od - $s_on)*1e3
echo "drift_mv = $&drift_mv"
echo "tx_offset_mv = $&tx_offset_mv"
* ---- each gain: dark then lit
foreach g 2 4 8 12
  if $g = 2
    alterparam e0 = 0
    alterparam e1 = 0
    alterparam e2 = 0
  end
  if $g = 4
    alterparam e0 = 1
  end
  if $g = 8
    alterparam e1 = 1
  end
  if $g = 12
    alterparam e2 = 1
  end
  alterparam qsig = 0
  reset
  run
  meas tran odk find v(out) at=$s_ts
  meas tran cdk find v(col) at=$s_ts
  set s_odk = "$&odk"
  set s_cdk = "$&cdk"
  let q = 2.05*12/$g
  alterparam qsig = $&q
  reset
  run
  meas tran olt find v(out) at=$s_ts
  meas tran clt find v(col) at=$s_ts
  let gn = (olt - $s_odk)/($s_cdk - clt)
  let ge = 100*(gn/$g - 1)
  echo "gain_x$g = $&gn"
  echo "gain_err_x{$g}_pct = $&ge"
  set s_ge$g = "$&ge"
end
* each run is a plot of its own: the largest error from the four printed values
let gain_err_max_pct = abs($s_ge2)
foreach ge $s_ge4 $s_ge8 $s_ge12
  if abs($ge) > gain_err_max_pct
    let gain_err_max_pct = abs($ge)
  end
end
echo "gain_err_max_pct = $&gain_err_max_pct"
.endc
.end
