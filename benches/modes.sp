* Mode changes on the whole channel
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vins = 0
.param qsig = 1.0
.param tq = 100n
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

.param tra = 25u
.param trb = 54u
ven en 0 pwl(0 0 1.001u 0 1.002u {vddd} 29.001u {vddd} 29.002u 0 30.001u 0 30.002u {vddd})
* az: the bank-loading AZ, three 0.3 us pulses during calibration A, the AZ of rows A and B
vaz az 0 pwl(0 0 201n 0 202n {vddd} 801n {vddd} 802n 0
+ 5.001u 0 5.002u {vddd} 5.301u {vddd} 5.302u 0 10.001u 0 10.002u {vddd} 10.301u {vddd} 10.302u 0
+ 20.001u 0 20.002u {vddd} 20.301u {vddd} 20.302u 0
+ {tra+1n} 0 {tra+2n} {vddd} {tra+t0row+1n} {vddd} {tra+t0row+2n} 0
+ {trb+1n} 0 {trb+2n} {vddd} {trb+t0row+1n} {vddd} {trb+t0row+2n} 0)
* gain 11, but 00 from t0 + 0.5 us to t0 + 1.5 us of row A
vg1 gain1 0 pwl(0 {vddd} {tra+t0row+0.5u} {vddd} {tra+t0row+0.5u+1n} 0 {tra+t0row+1.5u} 0 {tra+t0row+1.5u+1n} {vddd})
vg0 gain0 0 pwl(0 {vddd} {tra+t0row+0.5u} {vddd} {tra+t0row+0.5u+1n} 0 {tra+t0row+1.5u} 0 {tra+t0row+1.5u+1n} {vddd})
vrs rs 0 {vdd+vboost}
vrst rst 0 pwl(0 {vdd+vboost} {tra+trst} {vdd+vboost} {tra+trst+tedge} 0 {tra+trow} 0 {tra+trow+tedge} {vdd+vboost}
+ {trb+trst} {vdd+vboost} {trb+trst+tedge} 0)
vtx tx 0 pwl(0 0 {tra+ttxon} 0 {tra+ttxon+tedge} {vdd} {tra+ttxoff} {vdd} {tra+ttxoff+tedge} 0
+ {trb+ttxon} 0 {trb+ttxon+tedge} {vdd} {trb+ttxoff} {vdd} {trb+ttxoff+tedge} 0)
.param vq = {qsig*1e-15/(1e-6*tq)}
vph ph 0 pwl(0 0 {tra+ttxon+tedge} 0 {tra+ttxon+tedge+1n} {vq} {tra+ttxon+tedge+tq} {vq} {tra+ttxon+tedge+tq+1n} 0
+ {trb+ttxon+tedge} 0 {trb+ttxon+tedge+1n} {vq} {trb+ttxon+tedge+tq} {vq} {trb+ttxon+tedge+tq+1n} 0)
vp_tra p_tra 0 {tra}
vp_trb p_trb 0 {trb}
.tran 2n {trb+tsmp+100n} 0 10n

.control
set num_threads=1
save v(out) v(vdda) v(vddd) v(tx) v(xdut.azh) v(xdut.b0l) v(xdut.b1l) v(xdut.b2l)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(p_tra) v(p_trb) v(p_tsmp) v(p_t0row)
run
let vh = v(vddd)[0]/2
let vh3 = v(vdda)[0]/2
let tsa = v(p_tra)[0] + v(p_tsmp)[0]
let tsb = v(p_trb)[0] + v(p_tsmp)[0]
let t0a = v(p_tra)[0] + v(p_t0row)[0]
* held codes after calibrations A and B, read at the rows' samples
let code_a = 0
let code_b = 0
let k = 0
foreach b code0 code1 code2 code3 code4
  meas tran ba find v($b) at=$&tsa
  meas tran bb find v($b) at=$&tsb
  if ba > vh
    let code_a = code_a + 2^k
  end
  if bb > vh
    let code_b = code_b + 2^k
  end
  let k = k + 1
end
meas tran voa find v(out) at=$&tsa
meas tran vob find v(out) at=$&tsb
meas tran out_min_v min v(out) from=$&t0a to=$&tsa
meas tran out_max_v max v(out) from=$&t0a to=$&tsa
* AZ switch opening against TX rising, row A
let tfrom = t0a - 50e-9
meas tran taz when v(xdut.azh)=vh3 fall=1 from=$&tfrom
meas tran ttx when v(tx)=vh3 rise=1 from=$&tfrom
* bank lines that move while az_i is low in row A
let bank_moves = 0
foreach b xdut.b0l xdut.b1l xdut.b2l
  meas tran bmin min v($b) from=$&t0a to=$&tsa
  meas tran bmax max v($b) from=$&t0a to=$&tsa
  if bmax - bmin > vh
    let bank_moves = bank_moves + 1
  end
end
let code_delta = abs(code_a - code_b)
let dout_mv = abs(voa - vob)*1e3
let az_tx_margin_ns = (ttx - taz)*1e9
echo "code_delta = $&code_delta"
echo "dout_mv = $&dout_mv"
echo "out_min_v = $&out_min_v"
echo "out_max_v = $&out_max_v"
echo "az_tx_margin_ns = $&az_tx_margin_ns"
echo "bank_moves = $&bank_moves"
echo "code_a = $&code_a"
echo "code_b = $&code_b"
.endc
.end
