* Calibration and a dark row on the whole channel, bench part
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
+ {trd+1n} 0 {trd+2n} {vddd} {trd+t0row+1n} {vddd} {trd+t0row+2n} 0)
vg1 gain1 0 {vddd}
vg0 gain0 0 {vddd}
vrs rs 0 {vdd+vboost}
vrst rst 0 pwl(0 {vdd+vboost} {trd+trst} {vdd+vboost} {trd+trst+tedge} 0)
vtx tx 0 pwl(0 0 {trd+ttxon} 0 {trd+ttxon+tedge} {vdd} {trd+ttxoff} {vdd} {trd+ttxoff+tedge} 0)
vph ph 0 0
vp_trd p_trd 0 {trd}
.tran 2n {trd+tsmp+100n} 0 10n

.control
set num_threads=1
save v(out) v(vdark) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(codeh) v(sat) v(vddd) v(p_trd) v(p_tsmp)
run
let tsm = v(p_trd)[0] + v(p_tsmp)[0]
meas tran vo find v(out) at=$&tsm
meas tran vd find v(vdark) at=$&tsm
let vh = v(vddd)[0]/2
meas tran tr when v(ready)=vh rise=1
let vos_res_mv = abs(vo - vd)*1e3
let t_ready_us = (tr - 1.0015e-6)*1e6
let code = 0
let k = 0
foreach b code0 code1 code2 code3 code4
  meas tran bk find v($b) at=$&tsm
  if bk > vh
    let code = code + 2^k
  end
  let k = k + 1
end
meas tran hk find v(codeh) at=$&tsm
let codeh = hk gt vh
* the held value in steps: code less half a step when the half step's plate is held on vtriml
let held = code - codeh/2
meas tran sk find v(sat) at=$&tsm
let sat = sk gt vh
let vout_dark = vo
echo "vos_res_mv = $&vos_res_mv"
echo "t_ready_us = $&t_ready_us"
echo "code = $&code"
echo "codeh = $&codeh"
echo "held = $&held"
echo "sat = $&sat"
echo "vout_dark = $&vout_dark"
.endc
.end
