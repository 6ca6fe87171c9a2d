#!/usr/bin/env python3
"""Model bench: fit, then agreement."""
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_fit as mf  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
KB = 1.380649e-23
VCM = 0.9                 # core_bench.spice
CIN_CF = 12.0             # Cin 24 Cu over Cf 2 Cu at x12
REF = 16
US = 1e-6

# ---- fit run: times (s) of the trim codes after AZ, read 0.9 us after each change
T_AZ = 0.9 * US
CODES = [(2.5, 17, 0), (3.5, 18, 0), (4.5, 20, 0), (5.5, 24, 0), (6.5, 0, 0), (7.5, 16, 1),
         (8.5, 16, 0)]
T_STEP = 9.5 * US         # col steps DCOL: about 1 V up at out
T_AZ2 = 11.5 * US         # az rises: out relaxes to vcm + v_az
T_END = 13.0 * US
COL0 = 1.8
DCOL = -1.0 / 12

# ---- agreement run: packets 1 us apart from 2 us, levels read 50 ns before the next
QSTEP = 0.615             # fC a packet, about 0.3 V at out (inl.sp: 0.205 for 0.1 V)
T_READ = [(1.95 + k) * US for k in range(5)]


def die(msg):
    print(f"model_bench: {msg}", file=sys.stderr)
    sys.exit(1)


def ngspice(run, name, deck):
    """Runs one deck in the run folder; an ngspice error or a failed measure fails."""
    sp = run / f"{name}.sp"
    sp.write_text(deck)
    p = subprocess.run(["ngspice", "-b", str(sp)], cwd=run, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run / f"{name}.log").write_text(log)
    if p.returncode != 0:
        raise ValueError(f"{name}: ngspice exited {p.returncode}")
    bad = [ln for ln in log.splitlines() if re.match(r"\s*error", ln, re.I)
           or re.search(r"measure.*failed|out of interval", ln, re.I)]
    if bad:
        raise ValueError(f"{name}: {bad[0].strip()}")
    return log


def head(header, netlist, title):
    return (f"* {title}\n.include {header}\n.include {netlist}\n")


def from_bench(path, header, netlist):
    """A bench deck of the project with the corner's header and netlist in place of its own."""
    lines = path.read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for ln in lines[1:]:
        if re.match(r"\s*\.lib\s", ln, re.I) or re.match(r"\s*\.include\s+cells/", ln, re.I):
            continue
        out.append(re.sub(r"^(\s*\.include\s+)(benches/)", rf"\g<1>{ROOT}/\g<2>", ln))
    return "\n".join(out) + "\n"


def pwl(points, lo, hi, edge=2e-9):
    """PWL text of a logic level: points are (t, bit) changes."""
    s = [f"0 {hi if points[0][1] else lo}"]
    for t, b in points[1:]:
        s.append(f"{t:.4e} {hi if not b else lo} {t + edge:.4e} {hi if b else lo}")
    return "pwl(" + " ".join(s) + ")"


def fit_deck(header, netlist):
    bits = {}
    seq = [(0.0, REF, 0)] + [(t * US, c, h) for t, c, h in CODES]
    for b in range(5):
        bits[f"d{b}"] = [(t, (c >> b) & 1) for t, c, _ in seq]
    bits["dh"] = [(t, h) for t, _, h in seq]
    src = []
    for name, pts in bits.items():
        pts = [pts[0]] + [p for i, p in enumerate(pts[1:], 1) if p[1] != pts[i - 1][1]]
        src.append(f"v{name} {name} 0 {pwl(pts, '0', '{vdd}')}")
        src.append(f"v{name}b {name}b 0 {pwl([(t, 1 - b) for t, b in pts], '0', '{vdd}')}")
    az = [(0.0, 1), (T_AZ, 0), (T_AZ2, 1)]
    return head(header, netlist, "model fit: core at x12 with col driven") + f"""\
.include {ROOT}/benches/include/core_bench.spice
vcol col 0 pwl(0 {COL0} {T_STEP:.4e} {COL0} {T_STEP + 1e-9:.4e} {COL0 + DCOL})
vaz az 0 {pwl(az, '0', '{vdd}')}
vazb azb 0 {pwl([(t, 1 - b) for t, b in az], '0', '{vdd}')}
{chr(10).join(src)}
xcore col out out vcm vcm nbias az azb bon boff bon boff bon boff
+ d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b dh dhb vtrimh vtriml vdda 0 core
* the comparator as in readout: cal low, both swap paths open
xcomp out vdark boff bon boff bon dec vdda 0 comp
.tran 1n {T_END:.4e} 0 2n
.control
set num_threads=1
save v(out)
run
wrdata fit.txt v(out)
.endc
.end
"""


def agree_deck(header, netlist):
    return head(header, netlist, "model agreement: x12, five levels as inl.sp drives them") + f"""\
.include {ROOT}/benches/include/readout.spice
.param qstep = {QSTEP}
.param tq = 50n
.param vph = {{qstep*1e-15/(1e-6*tq)}}
.include {ROOT}/benches/include/core_bench.spice
xpix colfar rs rst tx ph vdda 0 benchpix
xline colfar col colrc
vrs rs 0 {{vdd+vboost}}
vrst rst 0 pwl(0 {{vdd+vboost}} {{trst}} {{vdd+vboost}} {{trst+tedge}} 0)
vtx tx 0 0
vph ph 0 pulse(0 {{vph}} 2u 1n 1n {{tq-2n}} 1u 4)
vaz  az  0 pwl(0 {{vdd}} {{t0row}} {{vdd}} {{t0row+tedge}} 0)
vazb azb 0 pwl(0 0 {{t0row}} 0 {{t0row+tedge}} {{vdd}})
xcore col out out vcm vcm nbias az azb bon boff bon boff bon boff
+ boff bon boff bon boff bon boff bon bon boff boff bon vtrimh vtriml vdda 0 core
xcomp out vdark boff bon boff bon dec vdda 0 comp
.tran 2n 6u 0 5n
.control
set num_threads=1
save v(out) v(col)
run
wrdata agree.txt v(out) v(col)
.endc
.end
"""


def fit(run, header, netlist):
    """The model's parameters at this corner; the figures printed along."""
    p, fig = {}, {}
    # ---- fit run
    ngspice(run, "fit", fit_deck(header, netlist))
    t, (vo,) = mf.read_wrdata(run / "fit.txt", 1)
    rd = [ct * US + 0.9 * US for ct, _, _ in CODES]
    base0 = mf.at(t, vo, 2.4 * US)
    base1 = mf.at(t, vo, 9.4 * US)

    def base(x):                                   # REF baseline, its drift interpolated
        return base0 + (base1 - base0) * (x - 2.4 * US) / (7.0 * US)
    o = [mf.at(t, vo, x) for x in rd]
    p["vos_u"] = base0 - VCM
    p["w0"] = base(rd[0]) - o[0]
    p["w1"] = base(rd[1]) - o[1]
    p["w2"] = base(rd[2]) - o[2]
    p["w3"] = base(rd[3]) - o[3]
    p["w4"] = o[4] - base(rd[4])
    # the top level drives the core's dh with the ctrl's complement (cells/coltrimamp.spice):
    # the core's dh high is the ctrl's dh low
    p["w_half"] = base(rd[5]) - o[5]
    p["v_az"] = mf.at(t, vo, T_AZ - 10e-9) - VCM
    m = (t >= T_STEP - 0.2 * US) & (t <= T_AZ2 - 5e-9)
    st = mf.fit_step(t[m], vo[m], T_STEP, vs=base1)
    g = (st["vf"] - base1) / -DCOL
    # the transistors' own settling of the same step, for comparison with the model's
    out_band = np.nonzero(np.abs(vo[m] - st["vf"]) > 1e-3 * abs(st["vf"] - base1))[0]
    fig["xtor_settle_us"] = (t[m][out_band[-1] + 1] - T_STEP) / US
    p["tau"], p["slew"] = st["tau"], st["slew"]
    m = (t >= T_AZ2 - 0.2 * US)
    # the AZ loop rings (beta = 1): an equivalent time constant from its 1 % settling
    p["tau_az"] = mf.equiv_tau(t[m], vo[m], T_AZ2)
    fig["drift_uv"] = (base1 - base0) * 1e6
    fig["step_fit_rms_mv"] = st["rms"] * 1e3
    for k in range(5):
        if not 0 < p[f"w{k}"] < 2 * 1.6e-3 * 2 ** k:
            raise ValueError(f"w{k} = {p[f'w{k}']:.4g} V is outside (0, twice its design)")
    # ---- noise: beta from the capacitances on x, the frozen and amplify terms
    log = ngspice(run, "noise", from_bench(ROOT / "benches/noise.sp", header, netlist))
    n = mf.figures(log, ["vn_amp_uv", "vn_az_uv", "vn_ktc_uv", "g_x12", "c_sigma_pf", "c_in_pf"])
    beta = n["c_in_pf"] / CIN_CF / n["c_sigma_pf"]   # Cf / all of x in amplify
    p["beta"] = beta
    if CIN_CF / g - 1 > 0:
        p["a0"] = 1.0 / (beta * (CIN_CF / g - 1))   # the A0 that the measured G implies
        p["cin_cf_111"] = CIN_CF
    else:                                           # G above the unit ratio: Cin/Cf carries it
        p["a0"] = 1e9
        p["cin_cf_111"] = g * (1 + 1 / (p["a0"] * beta))
    # output-referred: the frozen sample (AZ term and kT/C) and one amplify sample (half the
    # CDS-weighted power of the two samples that the noise row counts)
    p["sig_az"] = n["g_x12"] * math.hypot(n["vn_az_uv"], n["vn_ktc_uv"]) * 1e-6
    p["sig_amp"] = n["g_x12"] * n["vn_amp_uv"] / math.sqrt(2) * 1e-6
    # ---- comparator
    log = ngspice(run, "comp", from_bench(ROOT / "benches/comp.sp", header, netlist))
    c = mf.figures(log, ["offset_signed_mv", "noise_uv", "t_dec_ns"])
    p["vos_c"] = -c["offset_signed_mv"] * 1e-3    # trip point at +offset: in+ - in- + vos_c
    p["sig_c"] = c["noise_uv"] * 1e-6
    p["t_dec"] = c["t_dec_ns"] * 1e-9
    fig["gain_x12"] = g
    return p, fig


def icarus(run, params):
    """The model at x12 against the agreement run's levels."""
    pf = run / "model_params.txt"
    pf.write_text("".join(f"{k} {v:.9e}\n" for k, v in params.items()))
    vvp = run / "tb_agree.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(vvp),
                    str(ROOT / "benches/model/tb_agree.sv"), str(ROOT / "rtl/coltrim_model.sv")],
                   check=True)
    ngspice(run, "agree", agree_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    t, (vo, vc) = mf.read_wrdata(run / "agree.txt", 2)
    col_az = mf.at(t, vc, T_AZ)
    ev = []
    for k, tr in enumerate(T_READ):
        tin = T_AZ + 5e-9 if k == 0 else tr - 0.9 * US   # the packet's time
        ev.append(f"vin {tin:.9e} {mf.at(t, vc, tr) - col_az:.9e}\n")
        ev.append(f"read {tr:.9e}\n")
    (run / "events.txt").write_text("".join(ev))
    p = subprocess.run(["vvp", "-n", str(vvp), f"+params={pf}", f"+events={run / 'events.txt'}",
                        f"+t_az={T_AZ:.9e}"], cwd=run, capture_output=True, text=True)
    (run / "tb_agree.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise ValueError(f"tb_agree: vvp exited {p.returncode}")
    model = [float(x) for x in re.findall(rf"^out \S+ ({mf.NUM})$", p.stdout, re.M)]
    if len(model) != len(T_READ):
        raise ValueError(f"tb_agree: {len(model)} levels read of {len(T_READ)}")
    xtor = [mf.at(t, vo, tr) for tr in T_READ]
    ts = mf.figures(p.stdout, ["t_settle_us", "gain_x12"])
    return model, xtor, ts


def main():
    try:
        run = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as e:
        die(f"{e} is not set: run it through `signoff sim signoff/coltrimamp.toml model`")
    try:
        p, fig = fit(run, header, netlist)
        model, xtor, ts = icarus(run, p)
        agree = mf.agreement_mv(model, xtor)
    except (ValueError, OSError, subprocess.CalledProcessError) as e:
        die(str(e))
    for k, (a, b) in enumerate(zip(model, xtor)):
        print(f"level{k}_xtor_v = {b:.6f}")
        print(f"level{k}_model_v = {a:.6f}")
    print(f"swing_v = {xtor[-1] - xtor[0]:.4f}")
    print(f"agree_mv = {agree:.4f}")
    print(f"t_settle_us = {ts['t_settle_us']:.4f}")
    print(f"xtor_settle_us = {fig['xtor_settle_us']:.4f}")
    print(f"a0_db = {20 * math.log10(p['a0']):.2f}")
    print(f"beta = {p['beta']:.5f}")
    print(f"gain_x12 = {fig['gain_x12']:.5f}")
    print(f"tau_ns = {p['tau'] * 1e9:.2f}")
    print(f"tau_az_ns = {p['tau_az'] * 1e9:.2f}")
    print(f"slew_v_us = {p['slew'] * 1e-6:.3f}")
    print(f"vos_u_mv = {p['vos_u'] * 1e3:.4f}")
    print(f"v_az_mv = {p['v_az'] * 1e3:.4f}")
    print(f"step_mv = {p['w0'] * 1e3:.4f}")
    for k in range(1, 5):
        print(f"w{k}_mv = {p[f'w{k}'] * 1e3:.4f}")
    print(f"w_half_mv = {p['w_half'] * 1e3:.4f}")
    print(f"vos_c_mv = {p['vos_c'] * 1e3:.4f}")
    print(f"sig_c_uv = {p['sig_c'] * 1e6:.2f}")
    print(f"sig_az_uv = {p['sig_az'] * 1e6:.2f}")
    print(f"sig_amp_uv = {p['sig_amp'] * 1e6:.2f}")
    print(f"t_dec_ns = {p['t_dec'] * 1e9:.2f}")
    print(f"drift_uv = {fig['drift_uv']:.2f}")
    print(f"step_fit_rms_mv = {fig['step_fit_rms_mv']:.4f}")


if __name__ == "__main__":
    main()
