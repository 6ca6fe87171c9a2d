* The four searches at the MSB trial
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vins = -4.391m
.include benches/include/readout.spice
.include cells/csink.spice
.include cells/ota.spice
.include cells/capnet.spice
.include cells/trimdac.spice
.include cells/comp.spice
.include cells/ls_up.spice
.include cells/ls_dn.spice
.include cells/core.spice
.include cells/coltrimamp.spice
.include benches/include/channel.spice

ven en 0 pwl(0 0 1.001u 0 1.002u {vddd})
vaz az 0 pwl(0 0 201n 0 202n {vddd} 801n {vddd} 802n 0)
vg1 gain1 0 {vddd}
vg0 gain0 0 {vddd}
vrs rs 0 {vdd+vboost}
vrst rst 0 {vdd+vboost}
vtx tx 0 0
vph ph 0 0
* search 4's first strobe rises at 19.8 us (ctrl timing: en at 1 us, start at 1.3 us)
.tran 2n 22u 0 10n

.control
set num_threads=1
save v(out) v(vdark) v(xdut.xcomp.vdf) v(xdut.sth) v(vdda)
run
let vh3 = v(vdda)[0]/2
let k = 0
let m = vector(4)
let f = vector(4)
* first strobes are the 1st, 6th, 11th and 16th rises of the strobe
foreach r 1 6 11 16
  meas tran ts when v(xdut.sth)=vh3 rise=$r
  let tb = ts - 2n
  meas tran vo find v(out) at=$&tb
  meas tran vf find v(xdut.xcomp.vdf) at=$&tb
  meas tran vd find v(vdark) at=$&tb
  let m[k] = (vo - vf)*1e3
  let f[k] = (vf - vd)*1e6
  let k = k + 1
end
let msb1_mv = m[0]
let msb2_mv = m[1]
let msb3_mv = m[2]
let msb4_mv = m[3]
let vdf1_uv = f[0]
let vdf2_uv = f[1]
let vdf3_uv = f[2]
let vdf4_uv = f[3]
let s2_s1_signed_uv = (m[1] - m[0])*1e3
let s2_s1_uv = abs(s2_s1_signed_uv)
let half_step_mv = (m[2] + m[3] - m[0] - m[1])/2
echo "msb1_mv = $&msb1_mv"
echo "msb2_mv = $&msb2_mv"
echo "msb3_mv = $&msb3_mv"
echo "msb4_mv = $&msb4_mv"
echo "vdf1_uv = $&vdf1_uv"
echo "vdf2_uv = $&vdf2_uv"
echo "vdf3_uv = $&vdf3_uv"
echo "vdf4_uv = $&vdf4_uv"
echo "s2_s1_uv = $&s2_s1_uv"
echo "s2_s1_signed_uv = $&s2_s1_signed_uv"
echo "half_step_mv = $&half_step_mv"
.endc
.end
