* Ghost of a full-scale row at x12
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/include/readout.spice
.include cells/csink.spice
.include cells/ota.spice
.include cells/capnet.spice
.include cells/trimdac.spice
.include cells/comp.spice
.include cells/core.spice

* row n's charge (full scale, about 1.2 V at out at x12), moved in the first 100 ns of TX
.param qn = 2.45
.param tq = 100n
.include benches/include/core_bench.spice
* pixel A: row n from 0 to trow; pixel B: row n+1 from trow to 2 trow
xpa colfar rsa rsta txa pha vdda 0 benchpix
xpb colfar rsb rstb txb 0 vdda 0 benchpix
xline colfar col colrc
vrsa rsa 0 pwl(0 {vdd+vboost} {trow} {vdd+vboost} {trow+tedge} 0)
vrsb rsb 0 pwl(0 0 {trow} 0 {trow+tedge} {vdd+vboost})
vrsta rsta 0 pwl(0 {vdd+vboost} {trst} {vdd+vboost} {trst+tedge} 0)
vrstb rstb 0 pwl(0 {vdd+vboost} {trow+trst} {vdd+vboost} {trow+trst+tedge} 0)
vtxa txa 0 pwl(0 0 {ttxon} 0 {ttxon+tedge} {vdd} {ttxoff} {vdd} {ttxoff+tedge} 0)
vtxb txb 0 pwl(0 0 {trow+ttxon} 0 {trow+ttxon+tedge} {vdd} {trow+ttxoff} {vdd} {trow+ttxoff+tedge} 0)
vpha pha 0 pwl(0 0 {ttxon+tedge} 0 {ttxon+tedge+1n} {qn*1e-15/(1e-6*tq)} {ttxon+tedge+tq} {qn*1e-15/(1e-6*tq)} {ttxon+tedge+tq+1n} 0)
* az rises for row n+1 at row n's sample edge, 1 ns after it (readout timing)
vaz  az  0 pwl(0 {vdd} {t0row} {vdd} {t0row+tedge} 0 {tsmp+1n} 0 {tsmp+1n+tedge} {vdd} {trow+t0row} {vdd} {trow+t0row+tedge} 0)
vazb azb 0 pwl(0 0 {t0row} 0 {t0row+tedge} {vdd} {tsmp+1n} {vdd} {tsmp+1n+tedge} 0 {trow+t0row} 0 {trow+t0row+tedge} {vdd})
xcore col out out vcm vcm nbias az azb bon boff bon boff bon boff
+ boff bon boff bon boff bon boff bon bon boff boff bon vtrimh vtrimm vtriml vdda 0 core
* the comparator as in readout: cal low, both swap paths open
xcomp out vdark boff bon boff bon dec vdda 0 comp
vp_t2 p_t2 0 {trow+tsmp}
vp_t1 p_t1 0 {tsmp}
.tran 2n {trow+tsmp+100n} 0 5n

.control
set num_threads=1
save v(out) v(p_t1) v(p_t2) v(p_t0row)
run
let t1 = v(p_t1)[0]
let t2 = v(p_t2)[0]
set s_t2 = "$&t2"
let ta = v(p_t0row)[0]
meas tran vpre find v(out) at=$&ta
meas tran vsig find v(out) at=$&t1
meas tran vb find v(out) at=$&t2
set s_vb = "$&vb"
let vs = vsig - vpre
set s_vs = "$&vs"
alterparam qn = 0
reset
run
meas tran vd find v(out) at=$s_t2
let ghost_mv = abs($s_vb - vd)*1e3
let vsig_v = $s_vs
echo "ghost_mv = $&ghost_mv"
echo "vsig_v = $&vsig_v"
.endc
.end
