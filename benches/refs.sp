* Reference lines across the array
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/include/readout.spice
.include cells/csink.spice
.include cells/ota.spice
.include cells/capnet.spice
.include cells/trimdac.spice
.include cells/comp.spice
.include cells/core.spice
.include benches/include/reflines.spice

* ---- what each run sets (from the deck's control section)
* code: the code that every column holds in readout (16, the reference code, moves no plate)
.param code = 16
* hh = 1: the held half step, its plate on vtriml in readout
.param hh = 0
* qsig: the charge of each row in fC (2.45: full scale, about 1.2 V at out at x12, ghost.sp)
.param qsig = 0
.param tq = 100n
* klt, klc = 1: the trim lines (vtrimh, vtrimm, vtriml), and vcm and vdark, with their source
* impedance, their wire and the other 149 columns; 0: a stiff source at the column
.param klt = 1
.param klc = 1
* gb1, gb2, gb3: every column's gain in the rows before and row 1, in row 2 and in row 3 (1: x12,
* 0: x2); only the gain run reads row 3
.param gb1 = 1
.param gb2 = 1
.param gb3 = 1

* ---- the reference source, one a line: a buffer of output resistance rout, decoupled by cdec at
* the array's edge. vcm sets it: when az rises after a full-scale row every OTA's input pair
* draws its tail's charge from vcm (the line dips 6 to 7.3 mV), and vcm must be back within about
* 7 uV (0.1 mV at out through the noise gain of 14) when az falls 1.1 us later. rout cdec =
* 50 ns; at tt 200 Ohm with 1 nF left 2.5 mV at out in row 2, 50 Ohm with 10 nF 1.3 mV, 50 Ohm with
* 1 nF 0.03 mV, 20 Ohm with 1 nF 0.01 mV; the line's width moved it by 3 uV (84 or 21 Ohm).
* ref_gain failed on this source before the OTA's fold-node clamps (design failures, item 99):
* after the change to x12 the OTA's slow return drew about 0.25 uA a column from vcm for 0.5 us,
* as RST released the pixel; with the clamps the return ends within the AZ
.param rout = 50
.param cdec = 1n
* ---- the line: 150 columns x 20 um = 3 mm of metal 4, 2 um wide: 1,500 squares at 0.056 Ohm/sq
* (the kit's high corner at every corner) = 84 Ohm; 1 pF of wire to the strips below (0.33 fF/um,
* an upper bound of its area and fringe to metal 3)
.param rline = 84
.param cline = 1p

vdda vdda 0 {vdd}
cadc out 0 1p
cadcs outs 0 1p
vhi bon 0 {vdd}
vlo boff 0 0
* the five lines; vi* reads the transistor column's current on each
vsh sh 0 0.352
vsm sm 0 0.326
vsl sl 0 0.3
vsc sc 0 0.9
vsd sd 0 0.9
xlh sh lh refline k={klt} rs={rout} cd={cdec} rl={rline} cl={cline}
xlm sm lm refline k={klt} rs={rout} cd={cdec} rl={rline} cl={cline}
xll sl ll refline k={klt} rs={rout} cd={cdec} rl={rline} cl={cline}
xlc sc lc refline k={klc} rs={rout} cd={cdec} rl={rline} cl={cline}
xld sd ld refline k={klc} rs={rout} cd={cdec} rl={rline} cl={cline}
vivtrimh lh vtrimh 0
vivtrimm lm vtrimm 0
vivtriml ll vtriml 0
vivcm lc vcm 0
vivdark ld vdark 0
* the stiff twin's own sources
vshs shs 0 0.352
vsms sms 0 0.326
vsls sls 0 0.3
vscs scs 0 0.9
vsds sds 0 0.9

* ---- timing: a lead-in of tpre, then rows 1 and 2 of the readout timing (and row 3 in the gain
* run). The row before them held the same code, and its sample (az rise, plates back to 16) falls
* at tpre - trow + tsmp
.param tpre = 0.5u
.param tr0 = {tpre - trow + tsmp + 1n}
.param ta1 = {tpre}
.param ta2 = {tpre + trow}
.param ta3 = {tpre + 2*trow}
* plates leave code 16 one clock after az falls, as the ctrl moves them; back at az's rise.
* The bank lines load gain at the first clock edge with az_i high, one clock after az's rise
.param tb2 = {ta1 + tsmp + tclk}
.param tb3 = {ta2 + tsmp + tclk}
.param tc1 = {ta1 + t0row + tclk}
.param tr1 = {ta1 + tsmp + 1n}
.param tc2 = {ta2 + t0row + tclk}
.param tr2 = {ta2 + tsmp + 1n}
.param tc3 = {ta3 + t0row + tclk}
.param tr3 = {ta3 + tsmp + 1n}
* bit k of the held code; the reference code 16 has bit 4 alone
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16)}
xb0 d0 d0b bitsrc lr=0 lc={b0}
xb1 d1 d1b bitsrc lr=0 lc={b1}
xb2 d2 d2b bitsrc lr=0 lc={b2}
xb3 d3 d3b bitsrc lr=0 lc={b3}
xb4 d4 d4b bitsrc lr=1 lc={b4}
* the core's dh is the ctrl's complement: high (plate on vtrimm) in AZ, low in readout when hh = 1
xbh dh dhb bitsrc lr=1 lc={1-hh}
xbk bk bkb banksrc lb1={gb1} lb2={gb2} lb3={gb3}
vaz az 0 pwl(0 {vdd} {ta1+t0row} {vdd} {ta1+t0row+tedge} 0 {tr1} 0 {tr1+tedge} {vdd}
+ {ta2+t0row} {vdd} {ta2+t0row+tedge} 0 {tr2} 0 {tr2+tedge} {vdd}
+ {ta3+t0row} {vdd} {ta3+t0row+tedge} 0 {tr3} 0 {tr3+tedge} {vdd})
vazb azb 0 pwl(0 0 {ta1+t0row} 0 {ta1+t0row+tedge} {vdd} {tr1} {vdd} {tr1+tedge} 0
+ {ta2+t0row} 0 {ta2+t0row+tedge} {vdd} {tr2} {vdd} {tr2+tedge} 0
+ {ta3+t0row} 0 {ta3+t0row+tedge} {vdd} {tr3} {vdd} {tr3+tedge} 0)

* ---- the transistor column on the lines: pixel, column line, sink, core, the comparator
* as in readout; and its twin on the stiff sources (nodes ending in s), in the same run, so that
* the two outputs share every time step
vrs rs 0 {vdd+vboost}
vrst rst 0 pwl(0 {vdd+vboost} {ta1+trst} {vdd+vboost} {ta1+trst+tedge} 0
+ {ta2} 0 {ta2+tedge} {vdd+vboost} {ta2+trst} {vdd+vboost} {ta2+trst+tedge} 0
+ {ta3} 0 {ta3+tedge} {vdd+vboost} {ta3+trst} {vdd+vboost} {ta3+trst+tedge} 0)
vtx tx 0 pwl(0 0 {ta1+ttxon} 0 {ta1+ttxon+tedge} {vdd} {ta1+ttxoff} {vdd} {ta1+ttxoff+tedge} 0
+ {ta2+ttxon} 0 {ta2+ttxon+tedge} {vdd} {ta2+ttxoff} {vdd} {ta2+ttxoff+tedge} 0
+ {ta3+ttxon} 0 {ta3+ttxon+tedge} {vdd} {ta3+ttxoff} {vdd} {ta3+ttxoff+tedge} 0)
.param iph = {qsig*1e-15/(1e-6*tq)}
vph ph 0 pwl(0 0 {ta1+ttxon+tedge} 0 {ta1+ttxon+tedge+1n} {iph} {ta1+ttxon+tedge+tq} {iph}
+ {ta1+ttxon+tedge+tq+1n} 0 {ta2+ttxon+tedge} 0 {ta2+ttxon+tedge+1n} {iph}
+ {ta2+ttxon+tedge+tq} {iph} {ta2+ttxon+tedge+tq+1n} 0 {ta3+ttxon+tedge} 0
+ {ta3+ttxon+tedge+1n} {iph} {ta3+ttxon+tedge+tq} {iph} {ta3+ttxon+tedge+tq+1n} 0)
xpix colfar rs rst tx ph vdda 0 benchpix
xline colfar col colrc
ibias vdda ibias 2u
xsink col ibias nbias vdda 0 csink
xcore col out out vcm vcm nbias az azb bk bkb bk bkb bk bkb
+ d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b dh dhb vtrimh vtrimm vtriml vdda 0 core
xcomp out vdark boff bon boff bon dec vdda 0 comp
xpixs colfars rs rst tx ph vdda 0 benchpix
xlines colfars cols colrc
ibiass vdda ibiass 2u
xsinks cols ibiass nbiass vdda 0 csink
xcores cols outs outs scs scs nbiass az azb bk bkb bk bkb bk bkb
+ d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b dh dhb shs sms sls vdda 0 core
xcomps outs sds boff bon boff bon decs vdda 0 comp

* the run's times as nodes for the control section
vp_s1 p_s1 0 {ta1+tsmp}
vp_s2 p_s2 0 {ta2+tsmp}
vp_c1 p_c1 0 {tc1}
vp_r1 p_r1 0 {tr1}
vp_a1 p_a1 0 {ta1+t0row}
vp_s3 p_s3 0 {ta3+tsmp}
vp_a2 p_a2 0 {ta2+t0row}
vp_a3 p_a3 0 {ta3+t0row}
vp_b2 p_b2 0 {tb2}
vp_b3 p_b3 0 {tb3}
* the gain run's end
vp_e3 p_e3 0 {ta3+tsmp+50n}
.tran 2n {ta2+tsmp+50n} 0 5n

.control
set num_threads=1
save v(out) v(outs) v(p_s1) v(p_s2) v(p_s3) v(p_c1) v(p_r1) v(p_a1) v(p_a2) v(p_a3) v(p_b2)
+ v(p_b3) v(p_e3)
+ v(lh) v(lm) v(ll) v(lc)
+ vivtrimh#branch vivtrimm#branch vivtriml#branch vivcm#branch vivdark#branch
+ vsh#branch vsm#branch vsl#branch vsc#branch
* ---- three code runs: 0, 31, 31 with the half step held
let idc = vector(15)
let k = 0
foreach run 1 2 3
  if $run = 1
    alterparam code = 0
    alterparam hh = 0
    set nm = c0
  end
  if $run = 2
    alterparam code = 31
    set nm = c31
  end
  if $run = 3
    alterparam hh = 1
    set nm = c31h
  end
  reset
  run
  let s1 = v(p_s1)[0]
  let s2 = v(p_s2)[0]
  * the dark level on the lines less the stiff twin's, each row
  let eo = v(out) - v(outs)
  meas tran e1 find eo at=$&s1
  meas tran e2 find eo at=$&s2
  let e1_mv = e1*1e3
  let e2_mv = e2*1e3
  echo "e_{$nm}_row1_mv = $&e1_mv"
  echo "e_{$nm}_row2_mv = $&e2_mv"
  set s_e1_$nm = "$&e1_mv"
  set s_e2_$nm = "$&e2_mv"
  * the transistor column's charge from each line at row 1's code edge (0.9 us from it)
  let tc = v(p_c1)[0]
  let tce = tc + 0.9u
  foreach ln vtrimh vtrimm vtriml vcm vdark
    meas tran q integ i(vi$ln) from=$&tc to=$&tce
    let qf = q*1e15
    echo "q_{$nm}_{$ln}_fc = $&qf"
  end
  * the lump's evidence: the trim sources' charge over the transistor column's, in columns
  foreach ln h m l
    meas tran qs integ i(vs$ln) from=$&tc to=$&tce
    meas tran q integ i(vivtrim$ln) from=$&tc to=$&tce
    let ncol = -qs/q
    echo "ncol_{$nm}_vtrim{$ln} = $&ncol"
  end
  * the trim lines' error at the column when az falls
  let ta = v(p_a1)[0]
  meas tran lh_a find v(lh) at=$&ta
  meas tran ll_a find v(ll) at=$&ta
  let dvh_uv = (lh_a - 0.352)*1e6
  let dvl_uv = (ll_a - 0.3)*1e6
  echo "dvh_az_{$nm}_uv = $&dvh_uv"
  echo "dvl_az_{$nm}_uv = $&dvl_uv"
  * static current of each reference into the column: its mean over the 0.4 us before row 2's
  * sample, where no plate, switch or pixel moves
  let qa = s2 - 0.45u
  let qb = s2 - 0.05u
  foreach ln vtrimh vtrimm vtriml vcm vdark
    meas tran i avg i(vi$ln) from=$&qa to=$&qb
    let ina = abs(i)*1e9
    echo "idc_{$nm}_{$ln}_na = $&ina"
    let idc[k] = ina
    let k = k + 1
  end
end
let idc_max_na = vecmax(idc)
echo "idc_max_na = $&idc_max_na"
* ---- ref_code: the dark level's move between every column at 0 and every one at 31
let dd = vector(4)
let dd[0] = abs($s_e1_c31 - $s_e1_c0)
let dd[1] = abs($s_e2_c31 - $s_e2_c0)
let dd[2] = abs($s_e1_c31h - $s_e1_c0)
let dd[3] = abs($s_e2_c31h - $s_e2_c0)
let ref_code_mv = vecmax(dd)
echo "ref_code_mv = $&ref_code_mv"
* ---- ref_vcm: every column reads two full-scale rows at code 16; vcm and vdark on their lines,
* the trim lines stiff; row 2's AZ follows row 1's az rise
alterparam code = 16
alterparam hh = 0
alterparam qsig = 2.45
alterparam klt = 0
reset
run
let s1 = v(p_s1)[0]
let s2 = v(p_s2)[0]
let eo = v(out) - v(outs)
meas tran f1 find eo at=$&s1
meas tran f2 find eo at=$&s2
let f1_mv = f1*1e3
let f2_mv = f2*1e3
echo "f_row1_mv = $&f1_mv"
echo "f_row2_mv = $&f2_mv"
let ff = vector(2)
let ff[0] = abs(f1_mv)
let ff[1] = abs(f2_mv)
* the transistor column's charge from vcm from row 1's az rise to row 2's az fall, vcm's error at
* the column when row 2's az falls, and its largest excursion
let tr = v(p_r1)[0]
let tf = tr + 1.1u
meas tran q integ i(vivcm) from=$&tr to=$&tf
let qf = q*1e15
echo "q_fs_vcm_fc = $&qf"
meas tran lc_a find v(lc) at=$&tf
let dvc_uv = (lc_a - 0.9)*1e6
echo "dvcm_az_fs_uv = $&dvc_uv"
meas tran lc_min min v(lc)
let dvc_min_mv = (lc_min - 0.9)*1e3
echo "dvcm_min_fs_mv = $&dvc_min_mv"
let ta = v(p_a1)[0]
meas tran oa find v(out) at=$&ta
meas tran ob find v(out) at=$&s1
let swing_v = ob - oa
echo "swing_v = $&swing_v"
let ref_vcm_mv = vecmax(ff)
echo "ref_vcm_mv = $&ref_vcm_mv"
* ---- ref_gain: every column changes gain at one AZ, dark rows at code 16, all five lines on
* their lines, three rows: x12 in row 1 as in the rows before it; x2 from row 2's AZ (the banks'
* plates leave col for vcm: 20 Cu of every column, 2.3 to 4.8 pC each); x12 again from row 3's AZ
* (the plates leave vcm for col and kick x up 0.5 to 0.65 V)
alterparam qsig = 0
alterparam klt = 1
alterparam gb1 = 1
alterparam gb2 = 0
alterparam gb3 = 1
reset
let te = v(p_e3)[0]
tran 2n $&te 0 5n
let s1 = v(p_s1)[0]
let s2 = v(p_s2)[0]
let s3 = v(p_s3)[0]
let eo = v(out) - v(outs)
meas tran g1 find eo at=$&s1
meas tran g2 find eo at=$&s2
meas tran g3 find eo at=$&s3
let g1_mv = g1*1e3
let g2_mv = g2*1e3
let g3_mv = g3*1e3
echo "g_x12_row1_mv = $&g1_mv"
echo "g_x12x2_row2_mv = $&g2_mv"
echo "g_x2x12_row3_mv = $&g3_mv"
let gg = vector(2)
let gg[0] = abs(g2_mv)
let gg[1] = abs(g3_mv)
* the channel's own move, whatever its references: the twin's dark level in row 3, after the
* change to x12, less in row 1, a row at x12 after rows at x12
meas tran os1 find v(outs) at=$&s1
meas tran os3 find v(outs) at=$&s3
let dtw_mv = (os3 - os1)*1e3
echo "dark_twin_x2x12_mv = $&dtw_mv"
* its magnitude, the row gain_return
let gain_return_mv = abs(dtw_mv)
echo "gain_return_mv = $&gain_return_mv"
* for each change: the transistor column's charge from vcm from the bank edge to az's fall; at
* x12 to x2, where the banks' plates land on vcm, the vcm source's over it in columns (the lump's
* evidence; from x2 to x12 the column's net charge is a few fC, what the input pair draws and
* returns, and the ratio would read the integration's error on the edge's spikes); vcm's largest
* excursion at the column and its error there when az falls, the trim lines' error then, and the
* twin's out then less when row 1's az fell (what its AZ has not brought back)
let ta1 = v(p_a1)[0]
meas tran os_a1 find v(outs) at=$&ta1
foreach ch 2 3
  if $ch = 2
    set nm = x12x2
  else
    set nm = x2x12
  end
  let tb = v(p_b{$ch})[0]
  let ta = v(p_a{$ch})[0]
  meas tran q integ i(vivcm) from=$&tb to=$&ta
  meas tran qs integ i(vsc) from=$&tb to=$&ta
  let qf = q*1e15
  let ncol = -qs/q
  echo "q_{$nm}_vcm_fc = $&qf"
  if $ch = 2
    echo "ncol_{$nm}_vcm = $&ncol"
  end
  meas tran lc_max max v(lc) from=$&tb to=$&ta
  meas tran lc_min min v(lc) from=$&tb to=$&ta
  let dvc_max_mv = (lc_max - 0.9)*1e3
  let dvc_min_mv = (lc_min - 0.9)*1e3
  echo "dvcm_max_{$nm}_mv = $&dvc_max_mv"
  echo "dvcm_min_{$nm}_mv = $&dvc_min_mv"
  meas tran lc_a find v(lc) at=$&ta
  meas tran lh_a find v(lh) at=$&ta
  meas tran lm_a find v(lm) at=$&ta
  meas tran ll_a find v(ll) at=$&ta
  let dvc_uv = (lc_a - 0.9)*1e6
  let dvh_uv = (lh_a - 0.352)*1e6
  let dvm_uv = (lm_a - 0.326)*1e6
  let dvl_uv = (ll_a - 0.3)*1e6
  echo "dvcm_az_{$nm}_uv = $&dvc_uv"
  echo "dvh_az_{$nm}_uv = $&dvh_uv"
  echo "dvm_az_{$nm}_uv = $&dvm_uv"
  echo "dvl_az_{$nm}_uv = $&dvl_uv"
  meas tran os_a find v(outs) at=$&ta
  let daz_uv = (os_a - os_a1)*1e6
  echo "daz_twin_{$nm}_uv = $&daz_uv"
end
let ref_gain_mv = vecmax(gg)
echo "ref_gain_mv = $&ref_gain_mv"
.endc
.end
