* Input-referred noise at x12
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/include/readout.spice
.include cells/csink.spice
.include cells/ota.spice
.include cells/capnet.spice
.include cells/trimdac.spice
.include cells/comp.spice
.include cells/core.spice

* Each sampled term once (design review R17), split at f_c = 1/(2 T_cds) = 192 kHz:
*   vn_cds^2 = int_1^f_c S_out 4 sin^2(pi f T_cds) df / G^2   below f_c: the CDS weight
*   vn_az^2  = int_f_c^1G S_d,az / (2 pi f R_on Cin)^2 df     above: the AZ instant, col free
*   vn_smp^2 = int_f_c^1G S_out df / G^2                      above: the ADC's sample
*   vn_ktc^2 = k T C_Sigma / Cin^2                             the AZ switch's kT/C
* Below f_c both instants see a source through the same transfer (the AZ and amplify loops are
* MHz wide), so the CDS weight of the amplify density takes every source once, col's 1/f noise
* included. Above it each source enters once an instant, through that instant's own transfer.
* The split drops the cross term -2 int_f_c S cos(2 pi f T_cds) df, which is zero for a flat
* density because f_c is the first zero of sin(2 pi f T_cds). With -D noise_tran the deck also
* writes the spectra and transfers that size the transient check (scripts/noise_tran.py).

.include benches/include/core_bench.spice
* pixel after reset (RST off, TX off), row select on; ph carries the AC charge for the
* conversion gain
xpix colfar rs 0 0 ph vdda 0 benchpix
vph ph 0 dc 0 ac 0
xline colfar coll colrc
vrs rs 0 {vdd+vboost}
* a 0 V source at the channel's input: the .noise input and the .ac drive for G and Cin
vcolac col coll dc 0 ac 0
* az: set per analysis from .control (starts on: the AZ phase)
vaz  az  0 {vdd}
vazb azb 0 0
xcore col out out vcm inp nbias az azb bon boff bon boff bon boff
+ boff bon boff bon boff bon boff bon bon boff boff bon vtrimh vtrimm vtriml vdda 0 core
* the OTA's + input behind a 0 V source, and 0 A into the sink's mirror gate: where the
* transient check puts its equivalent sources (with vcolac)
vinp inp vcm dc 0 ac 0
inb 0 nbias dc 0 ac 0
* the comparator as in readout: cal low, both swap paths open
xcomp out vdark boff bon boff bon dec vdda 0 comp
* bench elements on x: the DC path and the AZ switch's noiseless stand-in (open until set)
rdc xcore.x out 1T noisy=0
raz xcore.x out 1e15 noisy=0
* the AC test's holds on x and out (open until set)
rxf xcore.x nxf 1e15 noisy=0
vxf nxf 0 dc 0.9 ac 0
rof out nof 1e15 noisy=0
vof nof 0 dc 0.9 ac 0
* the corner's temperature, for kT
btk p_tk 0 v=temper+273.15

.control
set num_threads=1
set filetype=binary
* ---- the g5v0d10v5 devices, from ngspice's expanded listing
listing e > noise_listing.txt
set devs = ( `grep -o m\.x[a-z0-9_.]*_g5v0d10v5 noise_listing.txt | sort -u` )
let n_fix = 0
* ---- AZ phase: operating point, explicit noise for its fully-on devices
op
let vdd_v = v(vdda)
let tk = v(p_tk)
let vx0 = v(xcore.x)
let vo0 = v(out)
let fc = 0.5/v(p_tcds)
let tcds = v(p_tcds)
set s_vdd = "$&vdd_v"
set s_tk = "$&tk"
set s_vx0 = "$&vx0"
set s_vo0 = "$&vo0"
set s_fc = "$&fc"
set s_tcds = "$&tcds"
foreach d $devs
  let vov = @{$d}[vgs] - @{$d}[vth]
  let vds = abs(@{$d}[vds])
  if vov gt 0.1
    if vds lt 0.1*vov
      altermod $d tnoimod=0
    end
  end
end
* ---- R_on, C_Sigma, Cin: x and out held at their AZ operating point, 10 kHz
alter vxf dc=$s_vx0
alter vof dc=$s_vo0
alter rxf = 1m
alter rof = 1m
alter vxf acmag=1
ac lin 1 10k 10k
let yx = -vxf#branch
let ron = 1/real(yx)
let csig = imag(yx)/(2*pi*frequency)
set s_ron = "$&ron"
set s_csig = "$&csig"
alter vxf acmag=0
alter vcolac acmag=1
ac lin 1 10k 10k
let cin = abs(vxf#branch)/(2*pi*frequency*abs(v(col)))
set s_cin = "$&cin"
alter vcolac acmag=0
alter rxf = 1e15
alter rof = 1e15
* ---- AZ configuration: switch off, its noiseless R_on in place, col free
alter vaz dc=0
alter vazb dc=$s_vdd
alter raz = $s_ron
op
foreach d $devs
  let vov = @{$d}[vgs] - @{$d}[vth]
  let vds = abs(@{$d}[vds])
  if vov gt 0.1
    if vds lt 0.1*vov
      altermod $d tnoimod=0
    end
  end
end
set sqrnoise
noise v(xcore.x,out) vcolac dec 50 $s_fc 1g 1
setplot previous
if $?noise_tran
  write noise_az.raw
end
let f = frequency
let n = length(f)
let sd = onoise_spectrum
let nbad = n - mean(sd ge 0)*n
set s_nbad_az = "$&nbad"
* frozen charge over Cin, trapezoid, f_c to 1 GHz
let y = sd/(2*pi*f*$s_ron*$s_cin)^2
let acc = mean((y[1,n-1] + y[0,n-2])*(f[1,n-1] - f[0,n-2])/2)*(n-1)
set s_az2 = "$&acc"
* the channel's own: the pixel's follower and row select left out
let yp = (sd - onoise.m.xpix.xsf.msky130_fd_pr__nfet_g5v0d10v5 - onoise.m.xpix.xrs.msky130_fd_pr__nfet_g5v0d10v5)/(2*pi*f*$s_ron*$s_cin)^2
let accp = mean((yp[1,n-1] + yp[0,n-2])*(f[1,n-1] - f[0,n-2])/2)*(n-1)
set s_az2p = "$&accp"
setplot const
unset sqrnoise
* for the transient check only (ngspice -D noise_tran): the equivalent sources' transfers to
* v(x) - v(out) in this phase
if $?noise_tran
  alter vcolac acmag=1
  ac dec 50 1 1g
  let h = v(xcore.x) - v(out)
  wrdata noise_tr_az_col.txt h
  alter vcolac acmag=0
  alter vinp acmag=1
  ac dec 50 1 1g
  let h = v(xcore.x) - v(out)
  wrdata noise_tr_az_inp.txt h
  alter vinp acmag=0
  alter inb acmag=1
  ac dec 50 1 1g
  let h = v(xcore.x) - v(out)
  wrdata noise_tr_az_nb.txt h
  alter inb acmag=0
end
* ---- amplify phase: x floats (DC through rdc only), col free; noise on out
alter raz = 1e15
op
let n_fix = 0
foreach d $devs
  let vov = @{$d}[vgs] - @{$d}[vth]
  let vds = abs(@{$d}[vds])
  if vov gt 0.1
    if vds lt 0.1*vov
      altermod $d tnoimod=0
      let n_fix = n_fix + 1
    end
  end
end
set s_nfix = "$&n_fix"
* G, then the pixel's conversion gain: 1 uA/V on ph moves charge into fd
alter vcolac acmag=1
ac lin 1 10k 10k
let g = abs(v(out)/v(col))
set s_g = "$&g"
alter vcolac acmag=0
alter vph acmag=1
ac lin 1 10k 10k
let cg = abs(v(col))*2*pi*frequency/1e-6*1.602176634e-19
set s_cg = "$&cg"
alter vph acmag=0
* for the transient check only: the equivalent sources' transfers to out
if $?noise_tran
  alter vcolac acmag=1
  ac dec 50 1 1g
  let h = v(out)
  wrdata noise_tr_amp_col.txt h
  alter vcolac acmag=0
  alter vinp acmag=1
  ac dec 50 1 1g
  let h = v(out)
  wrdata noise_tr_amp_inp.txt h
  alter vinp acmag=0
  alter inb acmag=1
  ac dec 50 1 1g
  let h = v(out)
  wrdata noise_tr_amp_nb.txt h
  alter inb acmag=0
end
set sqrnoise
alter vcolac acmag=1
* below f_c: the CDS weight
noise v(out) vcolac dec 100 1 $s_fc 1
setplot previous
if $?noise_tran
  write noise_amp_lo.raw
end
let f = frequency
let n = length(f)
let s2 = onoise_spectrum
let nbad = n - mean(s2 ge 0)*n
set s_nbad_lo = "$&nbad"
let w = 4*sin(pi*f*$s_tcds)^2
let y = s2*w
let acc = mean((y[1,n-1] + y[0,n-2])*(f[1,n-1] - f[0,n-2])/2)*(n-1)
set s_cds2 = "$&acc"
let yp = (s2 - onoise.m.xpix.xsf.msky130_fd_pr__nfet_g5v0d10v5 - onoise.m.xpix.xrs.msky130_fd_pr__nfet_g5v0d10v5)*w
let accp = mean((yp[1,n-1] + yp[0,n-2])*(f[1,n-1] - f[0,n-2])/2)*(n-1)
set s_cds2p = "$&accp"
* the datasheet's density plot: out in amplify, V/rtHz, 1 Hz to 1 GHz in two parts
let dens_out = sqrt(abs(s2))
wrdata noise_out_density.txt dens_out
setplot const
* above f_c: the ADC's sample, once
noise v(out) vcolac dec 100 $s_fc 1g 1
setplot previous
if $?noise_tran
  write noise_amp_hi.raw
end
let f = frequency
let n = length(f)
let s2 = onoise_spectrum
let nbad = n - mean(s2 ge 0)*n
set s_nbad_hi = "$&nbad"
let acc = mean((s2[1,n-1] + s2[0,n-2])*(f[1,n-1] - f[0,n-2])/2)*(n-1)
set s_smp2 = "$&acc"
let yp = s2 - onoise.m.xpix.xsf.msky130_fd_pr__nfet_g5v0d10v5 - onoise.m.xpix.xrs.msky130_fd_pr__nfet_g5v0d10v5
let accp = mean((yp[1,n-1] + yp[0,n-2])*(f[1,n-1] - f[0,n-2])/2)*(n-1)
set s_smp2p = "$&accp"
let dens_out = sqrt(abs(s2))
set appendwrite
wrdata noise_out_density.txt dens_out
unset appendwrite
setplot const
unset sqrnoise
let nbad = $s_nbad_az + $s_nbad_lo + $s_nbad_hi
if nbad gt 0
  echo "Error: noise.sp: $&nbad negative or nan points in the noise spectra; no figure"
else
  let g_x12 = $s_g
  let vcds2 = $s_cds2 / g_x12^2
  let vsmp2 = $s_smp2 / g_x12^2
  let vaz2 = $s_az2
  let vktc2 = 1.380649e-23 * $s_tk * $s_csig / $s_cin^2
  let vchan2 = ($s_cds2p + $s_smp2p) / g_x12^2 + $s_az2p + vktc2
  let vn_in_uv = sqrt(vcds2 + vaz2 + vsmp2 + vktc2)*1e6
  let vn_cds_uv = sqrt(vcds2)*1e6
  let vn_az_uv = sqrt(vaz2)*1e6
  let vn_smp_uv = sqrt(vsmp2)*1e6
  let vn_ktc_uv = sqrt(vktc2)*1e6
  * the amplify analysis' share (cds and smp together), which the model bench reads
  let vn_amp_uv = sqrt(vcds2 + vsmp2)*1e6
  let vn_chan_uv = sqrt(vchan2)*1e6
  let cg_uv_e = $s_cg*1e6
  let vn_e = vn_in_uv/cg_uv_e
  let f_split_khz = $s_fc*1e-3
  let c_sigma_pf = $s_csig*1e12
  let c_in_pf = $s_cin*1e12
  let ron_az_kohm = $s_ron*1e-3
  let n_explicit = $s_nfix
  echo "vn_in_uv = $&vn_in_uv"
  echo "vn_cds_uv = $&vn_cds_uv"
  echo "vn_az_uv = $&vn_az_uv"
  echo "vn_smp_uv = $&vn_smp_uv"
  echo "vn_ktc_uv = $&vn_ktc_uv"
  echo "vn_amp_uv = $&vn_amp_uv"
  echo "vn_chan_uv = $&vn_chan_uv"
  echo "cg_uv_e = $&cg_uv_e"
  echo "vn_e = $&vn_e"
  echo "g_x12 = $&g_x12"
  echo "f_split_khz = $&f_split_khz"
  echo "c_sigma_pf = $&c_sigma_pf"
  echo "c_in_pf = $&c_in_pf"
  echo "ron_az_kohm = $&ron_az_kohm"
  echo "n_explicit = $&n_explicit"
end
.endc
.end
