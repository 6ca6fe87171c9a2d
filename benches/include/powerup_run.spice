* Power-up from zero supplies, then calibration and a dark row, bench part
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

* power-up times: supplies, references and bias ramp from zero, timing generator after them
.param tramp = 10u
* the timing generator's AZ (gain 11 loads the bank), as startup_run after its clock
.param taz0 = {tramp+200n}
.param taz1 = {tramp+800n}
* the deck sets trel_d (rst_n's release after the ramps), ten_d (from when ready is timed: en's
* edge or the release, the later) and the source ven; the dark row after ready (ready about
* 23.7 us after ten)
.param trel = {tramp+trel_d}
.param ten = {tramp+ten_d}
.param trd = {ten+25.2u}

* ---- the channel of channel.spice, its supplies and references ramped. The ctrl's bridges
* drive at the corner's vddd from the start: in reset, d4 and the bank lines sit above the
* ramping vddd at the shifters' inputs until the ramp ends
.model coltrim_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/coltrim_cosim.vvp"]
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
* the bias generator's 2 uA, drawn from vdda, comes up with vdda
ibias vdda ibias pwl(0 0 {tramp} 2u)
vdark vdark 0 pwl(0 0 {tramp} 0.9)
vcm vcm 0 pwl(0 0 {tramp} {0.9 + vins})
vtrh vtrimh 0 pwl(0 0 {tramp} 0.352)
vtrm vtrimm 0 pwl(0 0 {tramp} 0.326)
vtrl vtriml 0 pwl(0 0 {tramp} 0.3)
vrst_n rst_n 0 pwl(0 0 {trel+1n} 0 {trel+2n} {vddd})
* 10 MHz clock from the end of the ramps, rising edges on the 100 ns grid
vclk clk 0 pulse(0 {vddd} {tramp} 0.5n 0.5n 49.5n 100n)
xpix colfar rs rst tx ph vdda 0 benchpix
xline colfar col colrc
xdut vdda vddd 0 col out ibias vcm vdark vtrimh vtrimm vtriml clk rst_n en az gain1 gain0
+ ready code4 code3 code2 code1 code0 codeh sat coltrimamp
cadc out 0 1p

* ---- timing generator: AZ, then one dark row at x12 (TX pulsed, no charge); en is the deck's
vaz az 0 pwl(0 0 {taz0+1n} 0 {taz0+2n} {vddd} {taz1+1n} {vddd} {taz1+2n} 0
+ {trd+1n} 0 {trd+2n} {vddd} {trd+t0row+1n} {vddd} {trd+t0row+2n} 0)
vg1 gain1 0 {vddd}
vg0 gain0 0 {vddd}
* the row driver's boosted levels come up with vdda; the pixel is held in reset until the row
vrs rs 0 pwl(0 0 {tramp} {vdd+vboost})
vrst rst 0 pwl(0 0 {tramp} {vdd+vboost} {trd+trst} {vdd+vboost} {trd+trst+tedge} 0)
vtx tx 0 pwl(0 0 {trd+ttxon} 0 {trd+ttxon+tedge} {vdd} {trd+ttxoff} {vdd} {trd+ttxoff+tedge} 0)
vph ph 0 0
vp_trd p_trd 0 {trd}
vp_ten p_ten 0 {ten}
vp_tramp p_tramp 0 {tramp}
.tran 2n {trd+tsmp+100n} 0 10n

.control
set num_threads=1
save v(out) v(vdark) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(codeh) v(sat) v(vddd)
+ v(p_trd) v(p_tsmp) v(p_ten) v(p_tramp)
run
let trow0 = v(p_trd)[0]
let tsm = trow0 + v(p_tsmp)[0]
* en (or rst_n) crosses vddd/2 1.5 ns after ten
let tenx = v(p_ten)[0] + 1.5e-9
meas tran vdf find v(vddd) at=$&tsm
let vh = vdf/2
meas tran vo find v(out) at=$&tsm
meas tran vd find v(vdark) at=$&tsm
meas tran tr when v(ready)=vh rise=1
meas tran rk find v(ready) at=$&tsm
let vos_res_mv = abs(vo - vd)*1e3
let t_ready_us = (tr - tenx)*1e6
let t_bias_en_us = (tenx - v(p_tramp)[0])*1e6
let code = 0
let k = 0
foreach b code0 code1 code2 code3 code4
  meas tran bk find v($b) at=$&tsm
  if bk gt vh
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
* ready rises after en and before the row, and stays high to the row's sample; else no figure
let ok = (tr gt tenx) * (tr lt trow0) * (rk gt vh)
if ok
  echo "vos_res_mv = $&vos_res_mv"
  echo "t_ready_us = $&t_ready_us"
  echo "t_bias_en_us = $&t_bias_en_us"
  echo "code = $&code"
  echo "codeh = $&codeh"
  echo "held = $&held"
  echo "sat = $&sat"
  echo "vout_dark = $&vout_dark"
else
  echo "error: ready rose at $&tr s, not between ten and the row, or fell before the sample"
end
.endc
