* Active power in readout
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vins = 0
* the routed ctrl's readout power (make flow)
.include benches/include/ctrl_power.spice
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

.param trd = 26.2u
ven en 0 pwl(0 0 1.001u 0 1.002u {vddd})
vaz az 0 pwl(0 0 201n 0 202n {vddd} 801n {vddd} 802n 0
+ {trd+1n} 0 {trd+2n} {vddd} {trd+t0row+1n} {vddd} {trd+t0row+2n} 0
+ {trd+trow+1n} 0 {trd+trow+2n} {vddd} {trd+trow+t0row+1n} {vddd} {trd+trow+t0row+2n} 0)
vg1 gain1 0 {vddd}
vg0 gain0 0 {vddd}
vrs rs 0 {vdd+vboost}
vrst rst 0 pwl(0 {vdd+vboost} {trd+trst} {vdd+vboost} {trd+trst+tedge} 0
+ {trd+trow} 0 {trd+trow+tedge} {vdd+vboost} {trd+trow+trst} {vdd+vboost} {trd+trow+trst+tedge} 0)
vtx tx 0 pwl(0 0 {trd+ttxon} 0 {trd+ttxon+tedge} {vdd} {trd+ttxoff} {vdd} {trd+ttxoff+tedge} 0
+ {trd+trow+ttxon} 0 {trd+trow+ttxon+tedge} {vdd} {trd+trow+ttxoff} {vdd} {trd+trow+ttxoff+tedge} 0)
vph ph 0 0
vp_trd p_trd 0 {trd}
vp_pc p_pc 0 {p_ctrl}
.tran 2n {trd+2*trow} 0 10n

.control
set num_threads=1
save v(vdda) v(vddd) i(vdda) i(vddd) v(col) v(p_trd) v(p_trow) v(p_tsmp) v(p_ttxon) v(p_pc)
+ i(vtrh) i(vtrm) i(vtrl) i(vcm) i(vdark)
run
let ta = v(p_trd)[0]
let tb = ta + 2*v(p_trow)[0]
let tc = ta + v(p_ttxon)[0] - 50e-9
meas tran ia avg i(vdda) from=$&ta to=$&tb
meas tran id avg i(vddd) from=$&ta to=$&tb
meas tran cd find v(col) at=$&tc
let p_vdda_uw = abs(ia)*v(vdda)[0]*1e6
let p_vddd_uw = abs(id)*v(vddd)[0]*1e6 + v(p_pc)[0]*1e6
let p_active_uw = p_vdda_uw + p_vddd_uw
let col_dark_v = cd
echo "p_active_uw = $&p_active_uw"
echo "p_vdda_uw = $&p_vdda_uw"
echo "p_vddd_uw = $&p_vddd_uw"
echo "col_dark_v = $&col_dark_v"
* each reference's mean current over the two rows: no column draws static current from them
let iref = vector(5)
let k = 0
foreach src vtrh vtrm vtrl vcm vdark
  meas tran ir avg i($src) from=$&ta to=$&tb
  let ir_na = abs(ir)*1e9
  echo "i_{$src}_na = $&ir_na"
  let iref[k] = ir_na
  let k = k + 1
end
let i_refs_na = vecmax(iref)
echo "i_refs_na = $&i_refs_na"
.endc
.end
