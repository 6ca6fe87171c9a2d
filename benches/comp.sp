* Comparator bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/comp.spice
.param vin=0 sw=0 t1=0 t2=0
vdd vdda 0 {vdd}
vdk vdark 0 0.9
* src: 0.9 V + vin; in the timing run it steps vin by t1, t2 (PWL below)
vo src 0 pwl(0 {0.9+vin} 200n {0.9+vin} 200.1n {0.9+vin+t1} 1100n {0.9+vin+t1} 1100.1n {0.9+vin+t2})
* R_o: the OTA in amplify, 1/(beta gm) = 15 / 150 uS
ro src out 100k
* C_o: the ADC (ideal) and Cf over C_Sigma, 0.28 pF of MIM; R_o C_o = 128 ns
co out 0 1p
xcf out 0 sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
vsw swap 0 {sw*vdd}
vswb swapb 0 {(1-sw)*vdd}
* strobes one clock (100 ns) wide at the calibration rate, one every 0.9 us
* (the fourth, at 3.7 us, is held high to read the idle current in that state)
vst strobe 0 pwl(0 0 100n 0 100.2n {vdd} 200n {vdd} 200.2n 0 1000n 0 1000.2n {vdd} 1100n {vdd} 1100.2n 0
+ 1900n 0 1900.2n {vdd} 2000n {vdd} 2000.2n 0 3700n 0 3700.2n {vdd})
vcb calb 0 0
xdut out vdark swap swapb strobe calb dec vdda 0 comp
* fixture: a second comparator, reset, its out on an AC source: the input
* capacitance that the comparator adds to out (and holds in evaluation); its
* own supply keeps it out of the idle current and energy figures
vci cout 0 0.9 ac 1
vcs cst 0 0
vcw cswb 0 {vdd}
vcd cvdd 0 {vdd}
xcin cout vdark cst cswb cst cst cdec cvdd 0 comp
* and a third, the same in readout: calb high, both swap paths open
vri rout 0 0.9 ac 1
xcro rout vdark cst cswb cst cvdd rdec cvdd 0 comp
btk tk 0 v=temper+273.15
.control
set num_threads=1
save v(dec) v(strobe) v(vdda) i(vdd) v(tk) v(out) v(xdut.vdf) v(xdut.p) v(xdut.q) v(xdut.x) v(xdut.y) i(vci) i(vri)
* vectors used across analyses live in the const plot, made before any analysis
let trip = vector(2)
let cinv = 0
let cin_ff = 0
let cin_ro_ff = 0
let chold = 0
let lo = 0
let hi = 0
let mid = 0
let up = 0
let n = 0
let k = 0
* --- input capacitance (reset, swap=0), from the fixture -----------------------
ac lin 1 100k 100k
let cinv = -imag(i(vci)) / (2 * pi * 100e3)
let cin_ff = cinv * 1e15
let cin_ro_ff = -imag(i(vri)) / (2 * pi * 100e3) * 1e15
* the held input: cin less out's own wire (cwo, 20 fF in comp.spice), which is not held
let chold = cinv - 20e-15
echo "cin_ff = $&cin_ff"
echo "cin_ro_ff = $&cin_ro_ff"
* --- trip points: bisection on vin, one strobe a run from steady state ---------
* 12 halvings of +-16 mV: 7.8 uV resolution; dec read 60 ns after strobe rises,
* the time within which ctrl expects it.
* swap=0: dec=1 means out > vdark side; swap=1: dec=1 means vdark side > out.
let k = 0
while k lt 2
  let lo = -0.016
  let hi = 0.016
  alterparam sw = $&k
  let n = 0
  while n lt 12
    let mid = (lo + hi) / 2
    alterparam vin = $&mid
    reset
    tran 0.1n 160n
    meas tran vddv find v(vdda) at=90n
    meas tran d find v(dec) at=160n
    let up = d gt (vddv / 2)
    if k eq 1
      let up = 1 - up
    end
    if up
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let trip[k] = (lo + hi) / 2
  let k = k + 1
end
let trip0_mv = trip[0] * 1000
let trip1_mv = trip[1] * 1000
let offset_mv = abs(trip0_mv - trip1_mv) / 2
let offset_signed_mv = (trip0_mv - trip1_mv) / 2
let kick_err_mv = abs(trip0_mv + trip1_mv) / 2
echo "trip0_mv = $&trip0_mv"
echo "trip1_mv = $&trip1_mv"
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "kick_err_mv = $&kick_err_mv"
* --- decision time, swap=0, 0.5 mV about trip0, previous decision opposite -------
* strobe 1 (0.1 us) at trip0 - 0.5 mV, strobe 2 (1.0 us) at trip0 + 0.5 mV,
* strobe 3 (1.9 us) at trip0 - 0.5 mV; strobe 4 (3.7 us) stays high: idle.
let v0 = trip[0] - 0.0005
alterparam sw = 0
alterparam vin = $&v0
alterparam t1 = 0.001
alterparam t2 = 0
reset
tran 0.1n 2100n
* delays from strobe to dec, both at 1.5 V (mid-rail at every corner's vdd)
meas tran td_r trig v(strobe) val=1.5 rise=2 targ v(dec) val=1.5 td=1000n rise=1
meas tran td_f trig v(strobe) val=1.5 rise=3 targ v(dec) val=1.5 td=1900n fall=1
let t_dec_ns = max(td_r, td_f) * 1e9
echo "t_dec_ns = $&t_dec_ns"
* energy of one decision: supply charge over a 0.9 us strobe period
meas tran q_s integ i(vdd) from=1000n to=1900n
meas tran vddv find v(vdda) at=150n
let e_strobe_fj = abs(q_s) * vddv * 1e15
echo "e_strobe_fj = $&e_strobe_fj"
* what the previous decision leaves on the inputs 0.8 us later: out - vdf at
* the end of strobe 2's period minus the same before strobe 1 (both after
* the source had settled), less the 1 mV step
let dd = v(out) - v(xdut.vdf)
meas tran dd0 find dd at=99n
meas tran dd1 find dd at=999n
let resid_uv = abs(dd1 - dd0 - 0.001) * 1e6
echo "resid_uv = $&resid_uv"
* --- noise: the standard StrongARM estimate, with figures from the waveforms --
* integration ends when x + y reaches 20 mV (the cross-coupled PMOS conduct);
* gm*T_int = A*Q_D/V_P: A = d(vq - vp)/d(vin) from the +-0.5 mV decisions,
* Q_D = half the tail charge up to then, V_P = p, q mean then;
* vn^2 = 4kT*gamma/(gm*T_int), gamma = 0.75 (n/2 in weak inversion for n up to
* 1.5, 2/3 in strong inversion). A is taken on the held inputs, so it carries
* the attenuation of the drains' feedback through Cgd, which acts on the
* devices' own noise as well: the estimate errs high.
* plus the kT/C of each held input, C_hold = cin less out's wire (C_l, the pair's
* gate, switches, the inp wire).
let sxy = v(xdut.x) + v(xdut.y)
let dpq = v(xdut.q) - v(xdut.p)
let mpq = (v(xdut.q) + v(xdut.p)) / 2
meas tran tr2 when v(strobe)=1.5 rise=2
meas tran te2 when sxy=0.02 rise=2
meas tran tr3 when v(strobe)=1.5 rise=3
meas tran te3 when sxy=0.02 rise=3
meas tran pq2 find dpq at=$&te2
meas tran pq3 find dpq at=$&te3
meas tran pm2 find mpq at=$&te2
let t_s = tr2 + 1n
meas tran qt integ i(vdd) from=t_s to=te2
meas tran tkv find v(tk) at=150n
let a_int = abs(pq2 - pq3) / 0.001
let gmt = a_int * abs(qt) / 2 / pm2
let kb = 1.380649e-23
let vn2 = 4 * kb * tkv * 0.75 / gmt + 2 * kb * tkv / chold
let noise_uv = sqrt(vn2) * 1e6
let t_int_ns = (te2 - tr2) * 1e9
echo "t_int_ns = $&t_int_ns"
echo "a_int = $&a_int"
echo "noise_uv = $&noise_uv"
* --- idle current: the same strobes, run on to 4.7 us with coarse steps (only
* averages are read); strobe=0 from 0.5 us after a reset, strobe=1 from 0.3 us
* into the fourth strobe, which is held high
tran 2n 4700n
meas tran i0 avg i(vdd) from=2500n to=3700n
meas tran i1 avg i(vdd) from=4000n to=4700n
let i_idle_na = max(abs(i0), abs(i1)) * 1e9
let i_idle0_na = abs(i0) * 1e9
let i_idle1_na = abs(i1) * 1e9
echo "i_idle_na = $&i_idle_na"
echo "i_idle0_na = $&i_idle0_na"
echo "i_idle1_na = $&i_idle1_na"
.endc
.end
