* INL at x12
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/include/readout.spice
.include cells/csink.spice
.include cells/ota.spice
.include cells/capnet.spice
.include cells/trimdac.spice
.include cells/comp.spice
.include cells/core.spice

* charge per packet for about 100 mV at out at x12, moved in 50 ns (fd: 5 fF plus the
* follower's bootstrapped gate)
.param qstep = 0.205
.param tq = 50n
.param vph = {qstep*1e-15/(1e-6*tq)}

.include benches/include/core_bench.spice
xpix colfar rs rst tx ph vdda 0 benchpix
xline colfar col colrc
vrs rs 0 {vdd+vboost}
vrst rst 0 pwl(0 {vdd+vboost} {trst} {vdd+vboost} {trst+tedge} 0)
* TX stays low: its feedthrough would shift the first levels out of the OTA's range; the
* charge source alone moves the packets into fd
vtx tx 0 0
* packets at 1, 2, ... 12 us
vph ph 0 pulse(0 {vph} 2u 1n 1n {tq-2n} 1u 12)
vaz  az  0 pwl(0 {vdd} {t0row} {vdd} {t0row+tedge} 0)
vazb azb 0 pwl(0 0 {t0row} 0 {t0row+tedge} {vdd})
xcore col out out vcm vcm nbias az azb bon boff bon boff bon boff
+ boff bon boff bon boff bon boff bon bon boff boff bon vtrimh vtrimm vtriml vdda 0 core
* the comparator as in readout: cal low, both swap paths open
xcomp out vdark boff bon boff bon dec vdda 0 comp
.tran 2n 14u 0 5n

.control
set num_threads=1
save v(out) v(col)
run
* sums for the least-squares line out = a + b col over the 13 levels
let n = 13
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 0
while k < n
  let tk = 1.95e-6 + k*1e-6
  meas tran xk find v(col) at=$&tk
  meas tran yk find v(out) at=$&tk
  let sx = sx + xk
  let sy = sy + yk
  let sxx = sxx + xk*xk
  let sxy = sxy + xk*yk
  if k = 0
    let y0 = yk
  end
  let yl = yk
  let k = k + 1
end
let b = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let a = (sy - b*sx)/n
let swing = abs(yl - y0)
let emax = 0
let col_v = vector(13)
let out_v = vector(13)
let err_v = vector(13)
let k = 0
while k < n
  let tk = 1.95e-6 + k*1e-6
  meas tran xk find v(col) at=$&tk
  meas tran yk find v(out) at=$&tk
  let col_v[k] = xk
  let out_v[k] = yk
  let err_v[k] = yk - a - b*xk
  let e = abs(yk - a - b*xk)
  if e > emax
    let emax = e
  end
  let k = k + 1
end
let inl_pct = 100*emax/swing
let swing_v = swing
let gain = abs(b)
* the datasheet's INL plot: the levels and their error from the line
set width=200
print col_v out_v err_v > inl_points.txt
echo "inl_pct = $&inl_pct"
echo "swing_v = $&swing_v"
echo "gain = $&gain"
.endc
.end
