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

* ---- the reference source, one a line: a buffer of output resistance rout, decoupled by cdec at
* the array's edge. vcm sets it: when az rises after a full-scale row every OTA's input pair
* draws its tail's charge from vcm (the line dips 6 to 7.3 mV), and vcm must be back within about
* 7 uV (0.1 mV at out through the noise gain of 14) when az falls 1.1 us later. rout cdec =
* 50 ns; at tt 200 Ohm with 1 nF left 2.5 mV at out in row 2, 50 Ohm with 10 nF 1.3 mV, 50 Ohm with
* 1 nF 0.03 mV, 20 Ohm with 1 nF 0.01 mV; the line's width moved it by 3 uV (84 or 21 Ohm)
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

* ---- timing: a lead-in of tpre, then rows 1 and 2 of the readout timing. The row before them
* held the same code, and its sample (az rise, plates back to 16) falls at tpre - trow + tsmp
.param tpre = 0.5u
.param tr0 = {tpre - trow + tsmp + 1n}
.param ta1 = {tpre}
.param ta2 = {tpre + trow}
* plates leave code 16 one clock after az falls, as the ctrl moves them; back at az's rise
.param tc1 = {ta1 + t0row + tclk}
.param tr1 = {ta1 + tsmp + 1n}
.param tc2 = {ta2 + t0row + tclk}
.param tr2 = {ta2 + tsmp + 1n}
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
vaz az 0 pwl(0 {vdd} {ta1+t0row} {vdd} {ta1+t0row+tedge} 0 {tr1} 0 {tr1+tedge} {vdd}
+ {ta2+t0row} {vdd} {ta2+t0row+tedge} 0 {tr2} 0 {tr2+tedge} {vdd})
vazb azb 0 pwl(0 0 {ta1+t0row} 0 {ta1+t0row+tedge} {vdd} {tr1} {vdd} {tr1+tedge} 0
+ {ta2+t0row} 0 {ta2+t0row+tedge} {vdd} {tr2} {vdd} {tr2+tedge} 0)

* ---- the transistor column on the lines: pixel, column line, sink, core at x12, the comparator
* as in readout; and its twin on the stiff sources (nodes ending in s), in the same run, so that
* the two outputs share every time step
vrs rs 0 {vdd+vboost}
vrst rst 0 pwl(0 {vdd+vboost} {ta1+trst} {vdd+vboost} {ta1+trst+tedge} 0
+ {ta2} 0 {ta2+tedge} {vdd+vboost} {ta2+trst} {vdd+vboost} {ta2+trst+tedge} 0)
vtx tx 0 pwl(0 0 {ta1+ttxon} 0 {ta1+ttxon+tedge} {vdd} {ta1+ttxoff} {vdd} {ta1+ttxoff+tedge} 0
+ {ta2+ttxon} 0 {ta2+ttxon+tedge} {vdd} {ta2+ttxoff} {vdd} {ta2+ttxoff+tedge} 0)
.param iph = {qsig*1e-15/(1e-6*tq)}
vph ph 0 pwl(0 0 {ta1+ttxon+tedge} 0 {ta1+ttxon+tedge+1n} {iph} {ta1+ttxon+tedge+tq} {iph}
+ {ta1+ttxon+tedge+tq+1n} 0 {ta2+ttxon+tedge} 0 {ta2+ttxon+tedge+1n} {iph}
+ {ta2+ttxon+tedge+tq} {iph} {ta2+ttxon+tedge+tq+1n} 0)
xpix colfar rs rst tx ph vdda 0 benchpix
xline colfar col colrc
ibias vdda ibias 2u
xsink col ibias nbias vdda 0 csink
xcore col out out vcm vcm nbias az azb bon boff bon boff bon boff
+ d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b dh dhb vtrimh vtrimm vtriml vdda 0 core
xcomp out vdark boff bon boff bon dec vdda 0 comp
xpixs colfars rs rst tx ph vdda 0 benchpix
xlines colfars cols colrc
ibiass vdda ibiass 2u
xsinks cols ibiass nbiass vdda 0 csink
xcores cols outs outs scs scs nbiass az azb bon boff bon boff bon boff
+ d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b dh dhb shs sms sls vdda 0 core
xcomps outs sds boff bon boff bon decs vdda 0 comp

* the run's times as nodes for the control section
vp_s1 p_s1 0 {ta1+tsmp}
vp_s2 p_s2 0 {ta2+tsmp}
vp_c1 p_c1 0 {tc1}
vp_r1 p_r1 0 {tr1}
vp_a1 p_a1 0 {ta1+t0row}
.tran 2n {ta2+tsmp+50n} 0 5n

.control
set num_threads=1
save v(out) v(outs) v(p_s1) v(p_s2) v(p_c1) v(p_r1) v(p_a1) v(lh) v(ll) v(lc)
+ vivtrimh#branch vivtrimm#branch vivtriml#branch vivcm#branch vivdark#branch
+ vsh#branch vsm#branch vsl#branch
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
.endc
.end
