* noise.sp: input-referred temporal noise at x12 (rows noise_x12, noise_x12_typ; design review R8)
*
* The noise row, as the plan's Budgets section writes it:
*   vn_in^2 = int S_out(f) 4 sin^2(pi f T_cds) df / G^2        amplify phase, both CDS samples
*           + (C_Sigma/Cin)^2 int S_x,az(f) df                  OTA noise frozen on x in AZ (R8)
*           + k T C_Sigma / Cin^2                                the AZ switch's kT/C
* S_out: .noise of out in the amplify phase at x12 (pixel SF and row select, column line, sink,
* OTA, switches, 1 pF); S_x,az: .noise of x in the AZ configuration with the AZ switch replaced by
* a noiseless resistor of its R_on (taken from an .op with the switch on), summed over every
* source but those that reach x only through the column (pixel, column line, the sink's output
* devices): the first term counts the column's noise in both CDS samples, and R8 names the OTA's
* noise frozen on x; T_cds = 2.6 us; f from
* 1 Hz to 1 GHz; G the simulated x12 gain out/col at 10 kHz; C_Sigma the netlist's capacitance on
* x (MIM units plus the OTA input gate and the AZ switch's devices); T the corner's temperature.
* Above 1 MHz the CDS weight 4 sin^2 is taken at its mean, 2: the .noise grid (100 points a
* decade) cannot follow its 385 kHz period there.
*
* Switch noise is modelled explicitly: the kit gives a fully-on g5v0d10v5 device a thermal noise
* that .noise reads as nan (holistic model, tnoimod = 1, at V_DS = 0). Each switch that is on in
* the analysed phase gets the BSIM4 charge-based thermal noise (tnoimod = 0), which at V_DS = 0 is
* 4kT g_ds, through altermod on that device's own model copy. A wrong name is an ngspice
* error, which voids the run.
*
* Summing node x has no DC path in the amplify phase: a noiseless 1 TOhm from x to out sets its
* operating point (pole near 0.04 Hz, below the band).
* Prints: vn_in_uv (the row), vn_amp_uv, vn_az_uv, vn_ktc_uv, g_x12, c_sigma_pf, ron_az_kohm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/include/readout.spice
.include cells/csink.spice
.include cells/ota.spice
.include cells/capnet.spice
.include cells/trimdac.spice
.include cells/comp.spice
.include cells/core.spice

vdda vdda 0 {vdd}
ibias vdda ibias 2u
vcm vcm 0 0.9
vdark vdark 0 0.9
vtrh vtrimh 0 0.352
vtrl vtriml 0 0.3
* pixel after reset (RST off, TX off), row select on
xpix colfar rs 0 0 0 vdda 0 benchpix
xline colfar coll colrc
vrs rs 0 {vdd+vboost}
* a 0 V source at the channel's input: the .noise input and the .ac drive for G
vcolac col coll dc 0 ac 0
* az: set per analysis from .control (starts on, for the R_on operating point)
vaz  az  0 {vdd}
vazb azb 0 0
vb1 bon 0 {vdd}
vb0 boff 0 0
xsink col ibias nbias vdda 0 csink
xcore col out vcm vcm nbias az azb bon boff bon boff bon boff
+ boff bon boff bon boff bon boff bon bon boff boff bon vtrimh vtriml vdda 0 core
cadc out 0 1p
xcomp out vdark boff bon boff dec vdda 0 comp
* bench elements on x: the DC path and the AZ switch's noiseless stand-in (open until set)
rdc xcore.x out 1T noisy=0
raz xcore.x out 1e15 noisy=0
* the corner's temperature, for kT
btk p_tk 0 v=temper+273.15

.control
set num_threads=1
* ---- R_on of the AZ switch, on as in the AZ phase
op
let vdd_v = v(vdda)
let tk = v(p_tk)
let gaz = @m.xcore.xcap.xmazn.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xcore.xcap.xmazp.msky130_fd_pr__pfet_g5v0d10v5[gds]
let ron = 1/gaz
* ---- C_Sigma: MIM units on x, the AZ switch's devices, the OTA's input gate
* every Cu and every Ct has one geometry; mismatch is off in this bench
let cu = @c.xcore.xcap.xca1.c1[capacitance]
let ct = @c.xcore.xtrim.xc0_1.c1[capacitance]
let cin = 24*cu
let csig = 26*cu + 31*ct
let csig = csig + abs(@m.xcore.xcap.xmazn.msky130_fd_pr__nfet_g5v0d10v5[cdd]) + abs(@m.xcore.xcap.xmazp.msky130_fd_pr__pfet_g5v0d10v5[cdd])
let csig = csig + abs(@m.xcore.xcap.xmdn.msky130_fd_pr__nfet_g5v0d10v5[cgg]) + abs(@m.xcore.xcap.xmdp.msky130_fd_pr__pfet_g5v0d10v5[cgg])
* the OTA input device on x (XMP2): its cgg, which ngspice reports for all its fingers
let csig = csig + abs(@m.xcore.xota.xmp2.msky130_fd_pr__pfet_g5v0d10v5[cgg])
* scalars kept as variables: vectors stay in the plot that made them
set s_vdd = "$&vdd_v"
set s_ron = "$&ron"
set s_csig = "$&csig"
set s_cin = "$&cin"
set s_tk = "$&tk"
* ---- explicit switch noise for the switches that are on (both phases at x12)
altermod m.xpix.xrs.msky130_fd_pr__nfet_g5v0d10v5 tnoimod=0
altermod m.xcore.xcap.xsbn.msky130_fd_pr__nfet_g5v0d10v5 tnoimod=0
altermod m.xcore.xcap.xsbp.msky130_fd_pr__pfet_g5v0d10v5 tnoimod=0
altermod m.xcore.xcap.xscn.msky130_fd_pr__nfet_g5v0d10v5 tnoimod=0
altermod m.xcore.xcap.xscp.msky130_fd_pr__pfet_g5v0d10v5 tnoimod=0
altermod m.xcore.xcap.xsdn.msky130_fd_pr__nfet_g5v0d10v5 tnoimod=0
altermod m.xcore.xcap.xsdp.msky130_fd_pr__pfet_g5v0d10v5 tnoimod=0
altermod m.xcore.xtrim.xh4.msky130_fd_pr__nfet_g5v0d10v5 tnoimod=0
altermod m.xcore.xtrim.xl0.msky130_fd_pr__nfet_g5v0d10v5 tnoimod=0
altermod m.xcore.xtrim.xl1.msky130_fd_pr__nfet_g5v0d10v5 tnoimod=0
altermod m.xcore.xtrim.xl2.msky130_fd_pr__nfet_g5v0d10v5 tnoimod=0
altermod m.xcore.xtrim.xl3.msky130_fd_pr__nfet_g5v0d10v5 tnoimod=0
* ---- AZ configuration: switch off, its noiseless R_on in place; noise on x
alter vaz dc=0
alter vazb dc=$s_vdd
alter raz = $s_ron
set sqrnoise
noise v(xcore.x) vcolac dec 20 1 1g 1
setplot noise2
* the OTA's noise frozen on x (R8): every source but those that reach x only through col (the
* pixel, the column line and the sink's output devices XMS and XMC), whose noise is the column's:
* x is a virtual ground in both phases, so the column's noise has one spectrum in both CDS samples
* and the amplify-phase term counts it there. The sink's diode XMD also biases the OTA through
* nbias and stays in.
let vx_az2 = onoise_total - "onoise_total.m.xpix.xsf.msky130_fd_pr__nfet_g5v0d10v5" - "onoise_total.m.xpix.xrs.msky130_fd_pr__nfet_g5v0d10v5" - "onoise_total.m.xpix.xrst.msky130_fd_pr__nfet_g5v0d10v5"
let vx_az2 = vx_az2 - "onoise_total.m.xsink.xms.msky130_fd_pr__nfet_g5v0d10v5" - "onoise_total.m.xsink.xmc.msky130_fd_pr__nfet_g5v0d10v5"
foreach r r1 r2 r3 r4 r5 r6 r7 r8 r9 r10
  let vx_az2 = vx_az2 - "onoise_total_r.xline.$r"
end
unset sqrnoise
set s_vxaz2 = "$&vx_az2"
setplot const
* ---- amplify phase: x floats (DC through rdc only); noise on out
alter raz = 1e15
alter vcolac acmag=1
ac dec 1 10k 10k
let g = abs(v(out)/v(col))
let g0 = mean(g)
set s_g = "$&g0"
noise v(out) vcolac dec 100 1 1g
setplot noise3
let f = frequency
let s2 = onoise_spectrum^2
let tcds = 2.6e-6
let w = 4*sin(pi*f*tcds)^2
let n = length(f)
let acc = 0
let i = 1
while i < n
  let wi = w[i]
  let wj = w[i-1]
  if f[i] > 1e6
    let wi = 2
    let wj = 2
  end
  let acc = acc + 0.5*(s2[i]*wi + s2[i-1]*wj)*(f[i]-f[i-1])
  let i = i + 1
end
set s_acc = "$&acc"
setplot const
let g_x12 = $s_g
let vamp2 = $s_acc / g_x12^2
let vaz2 = $s_vxaz2 * ($s_csig/$s_cin)^2
let vktc2 = 1.380649e-23 * $s_tk * $s_csig / $s_cin^2
let vn_in_uv = sqrt(vamp2 + vaz2 + vktc2)*1e6
let vn_amp_uv = sqrt(vamp2)*1e6
let vn_az_uv = sqrt(vaz2)*1e6
let vn_ktc_uv = sqrt(vktc2)*1e6
let c_sigma_pf = $s_csig*1e12
let ron_az_kohm = $s_ron*1e-3
echo "vn_in_uv = $&vn_in_uv"
echo "vn_amp_uv = $&vn_amp_uv"
echo "vn_az_uv = $&vn_az_uv"
echo "vn_ktc_uv = $&vn_ktc_uv"
echo "g_x12 = $&g_x12"
echo "c_sigma_pf = $&c_sigma_pf"
echo "ron_az_kohm = $&ron_az_kohm"
.endc
.end
