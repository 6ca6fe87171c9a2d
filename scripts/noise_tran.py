#!/usr/bin/env python3
"""Noise estimate against a transient run with seeded sources."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_bench  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
SEED = 20261223          # the sources' draw
ROWS = 800               # readout rows in all, in PARTS transients run side by side
PARTS = 2
SKIP = 3                 # rows left out at each run's start, while the sink's mirror filter settles
QUIET = 5                # rows of the run without noise, for the dark level's own spread
DT = 2.5e-9              # the sources' sample interval (the transient's largest step)
F_BAND = 50e6            # the sources roll off above this (4th order); vn_band_uv takes it too
GROUPS = ("col", "nb", "ota", "other")
# each group's equivalent source, as noise.sp names its transfer files, in the order of the
# filesource's ports in noise_tran.sp: col (V in series), inp (V in series), nbias (A into it)
SOURCE = {"col": "col", "ota": "inp", "nb": "nb"}
# the element of noise.sp whose AC drive gives each transfer file
ELEMENT = {"col": "vcolac", "inp": "vinp", "nb": "inb"}
FIGS = ["vn_in_uv", "vn_cds_uv", "vn_az_uv", "vn_smp_uv", "vn_ktc_uv", "g_x12", "ron_az_kohm",
        "c_in_pf", "f_split_khz"]


class CheckError(Exception):
    pass


# ---- files

def read_raw(path):
    """ngspice's binary rawfile of one real plot: {vector: array}."""
    b = pathlib.Path(path).read_bytes()
    i = b.find(b"Binary:\n")
    if i < 0:
        raise CheckError(f"{path}: not a binary rawfile")
    head = b[:i].decode(errors="replace").splitlines()
    try:
        nv = int(next(ln for ln in head if ln.startswith("No. Variables:")).split(":")[1])
        npt = int(next(ln for ln in head if ln.startswith("No. Points:")).split(":")[1])
        k = head.index("Variables:")
    except (StopIteration, ValueError) as e:
        raise CheckError(f"{path}: unreadable header") from e
    if "Flags: real" not in head:
        raise CheckError(f"{path}: not a real plot")
    names = [head[k + 1 + j].split()[1] for j in range(nv)]
    data = np.frombuffer(b[i + 8:], dtype=np.float64)
    if data.size < nv * npt:
        raise CheckError(f"{path}: {data.size} values for {nv} x {npt}")
    a = data[:nv * npt].reshape(npt, nv)
    return {n: a[:, j] for j, n in enumerate(names)}


def device_totals(raw):
    """Each device's total contribution: onoise.DEV, whose parts are onoise.DEV.PART."""
    names = set(raw)
    return {n[len("onoise."):]: raw[n] for n in raw
            if n.startswith("onoise.") and n.rsplit(".", 1)[0] not in names}


def listing_nodes(text):
    """Device -> its nodes, from ngspice's expanded listing (MOSFETs: d g s b)."""
    nodes = {}
    for ln in text.splitlines():
        m = re.match(r"\s*\d+\s*:\s*(m)\.(\S+)\s+(.*)", ln)
        if m:
            nodes[f"m.{m.group(2)}"] = m.group(3).split()[:4]
    return nodes


def group_of(dev, nodes):
    """The equivalent source that carries a device's noise, from its name's bench part or the
    nets on its drain and source: the OTA's (a net of xota), the sink's mirror gate (its input
    diode and cascode), the column (pixel, sink output and bias, bank and trim switches on col or
    a capacitor plate); the rest (comparator, AZ switch) is 'other'."""
    if dev.startswith("m.xcomp."):
        return "other"
    if dev.startswith("m.xpix."):
        return "col"
    ds = [nodes[0], nodes[2]] if len(nodes) == 4 else list(nodes)
    if dev.startswith("m.xsink."):
        return "nb" if any(n in ("xsink.di", "nbias", "ibias") for n in ds) else "col"
    if any("xota" in n for n in ds):
        return "ota"
    if any(n == "col" or "xcap" in n or "xtrim" in n for n in ds):
        return "col"
    return "other"


def grouped(raw, nodes):
    """Sum of the devices' contributions by group; the remainder (the resistors, which the plot
    does not list one by one: the column line, 600 Ohm in series with col) goes to col."""
    tot = device_totals(raw)
    missing = [d for d in tot if d not in nodes]
    if missing:
        raise CheckError(f"no nodes in the listing for {missing[0]}")
    g = {k: np.zeros_like(raw["frequency"]) for k in GROUPS}
    for d, v in tot.items():
        g[group_of(d, nodes[d])] += v
    rest = raw["onoise_spectrum"] - sum(tot.values())
    g["col"] += rest
    return g, rest


def transfer(path):
    """|H|^2 from wrdata's frequency, real, imaginary columns."""
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[1] < 3 or not np.all(np.isfinite(a)):
        raise CheckError(f"{path}: unreadable transfer")
    return a[:, 0], a[:, 1] ** 2 + a[:, 2] ** 2


def loglog(f0, y0, f):
    """y0(f0) at f, linear in log-log."""
    if np.any(y0 <= 0):
        raise CheckError("a density or transfer is not positive")
    return np.exp(np.interp(np.log(f), np.log(f0), np.log(y0)))


def trap(y, f):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(f) / 2))


def figures(log, names):
    got = {}
    for ln in log.splitlines():
        m = re.match(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", ln)
        if m and m.group(1) in names:
            try:
                got[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    missing = [n for n in names if n not in got or not np.isfinite(got[n])]
    if missing:
        raise CheckError(f"noise.sp printed no {', '.join(missing)}")
    return got


def readout_params(text):
    """The row timing's .param values (seconds) from benches/include/readout.spice."""
    unit = {"n": 1e-9, "u": 1e-6, "": 1.0}
    p = {}
    for m in re.finditer(r"(?m)^\.param\s+(\w+)\s*=\s*([0-9.]+)([nu]?)\s*$", text):
        p[m.group(1)] = float(m.group(2)) * unit[m.group(3)]
    for k in ("trow", "t0row", "tsmp", "tcds"):
        if k not in p:
            raise CheckError(f"readout.spice has no .param {k}")
    return p


# ---- the estimate's terms by group, and the equivalent sources

def terms(lo, hi, az, g, ron, cin, tcds):
    """cds, smp, az (V^2 at the input) of the densities lo, hi (out, amplify) and az (v(x) -
    v(out), AZ), each (f, density), as noise.sp integrates them."""
    fl, sl = lo
    fh, sh = hi
    fa, sa = az
    cds = trap(sl * 4 * np.sin(np.pi * fl * tcds) ** 2, fl) / g ** 2
    smp = trap(sh, fh) / g ** 2
    a = trap(sa / (2 * np.pi * fa * ron * cin) ** 2, fa)
    return cds, smp, a


def band(f):
    """The sources' roll-off, |F|^2: fourth-order Butterworth at F_BAND, so that a source
    carries nothing that the 2.5 ns steps would follow poorly."""
    return 1 / (1 + (f / F_BAND) ** 8)


def shaped(dens, n, dt, rng):
    """n samples at dt with one-sided density dens(f) (zero mean, circular), pre-emphasised by
    1/sinc so that the source's linear interpolation gives dens itself below Nyquist."""
    f = np.fft.rfftfreq(n, dt)
    gain = np.zeros_like(f)
    s = dens(f[1:])
    gain[1:] = np.sqrt(s / (2 * dt)) / np.sinc(f[1:] * dt)
    w = rng.standard_normal(n)
    return np.fft.irfft(np.fft.rfft(w) * gain, n)


def rms_err(y):
    """rms about the mean and its one-sigma uncertainty, for independent Gaussian samples."""
    n = len(y)
    r = float(np.sqrt(np.sum((y - np.mean(y)) ** 2) / (n - 1)))
    return r, r / np.sqrt(2 * (n - 1))


# ---- runs

def deck(path, header, netlist):
    """A bench deck with the corner's header and netlist in place of its own kit and cells."""
    return model_bench.from_bench(pathlib.Path(path), header, netlist)


def ngspice(run, name, text, defines=()):
    sp = run / f"{name}.sp"
    sp.write_text(text)
    cmd = ["ngspice", "-b"] + [a for d in defines for a in ("-D", d)] + [str(sp)]
    p = subprocess.run(cmd, cwd=run, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run / f"{name}.log").write_text(log)
    if p.returncode != 0:
        raise CheckError(f"{name}: ngspice exited {p.returncode}")
    bad = [ln for ln in log.splitlines() if re.match(r"\s*error", ln, re.I)]
    if bad:
        raise CheckError(f"{name}: {bad[0].strip()}")
    return log


def write_source(run, name, t, cols, rows):
    """The filesource's samples and the include that names them."""
    np.savetxt(run / f"{name}.txt", np.column_stack([t] + cols), fmt="%.6e")
    (run / f"{name}.spice").write_text(
        f"* written by scripts/noise_tran.py (seed {SEED})\n"
        f".param nrows = {rows}\n.param tsrc = {DT:.4e}\n"
        f".model nsrc filesource (file=\"{name}.txt\" amploffset=[0 0 0] "
        "amplscale=[1 1 1] timeoffset=0 timescale=1 timerelative=false "
        "amplstep=false)\n")


def tran_deck(header, netlist, src, out):
    text = deck(ROOT / "benches/noise_tran.sp", header, netlist)
    text = text.replace("noise_tran_src.spice", f"{src}.spice")
    return text.replace("noise_tran_out.txt", f"{out}.txt")


def samples(path, rows, par):
    """out at each row's ADC sample, the first SKIP rows left out."""
    a = np.loadtxt(path)
    ts = np.array([k * par["trow"] + par["tsmp"] for k in range(SKIP, rows)])
    if a.ndim != 2 or a[-1, 0] < ts[-1] or not np.all(np.isfinite(a[:, 1])):
        raise CheckError(f"{path.name} does not cover the last sample")
    return ts, np.interp(ts, a[:, 0], a[:, 1])


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--rows", type=int, default=ROWS, help="rows in all (default %(default)s)")
    args = ap.parse_args()
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    par = readout_params((ROOT / "benches/include/readout.spice").read_text())
    part_rows = args.rows // PARTS
    if part_rows <= SKIP + 1:
        raise CheckError(f"{args.rows} rows leave no pairs")

    # ---- the estimate, with the transfers and spectra that size the sources
    log = ngspice(run, "noise", deck(ROOT / "benches/noise.sp", header, netlist), ["noise_tran"])
    fig = figures(log, FIGS)
    g, ron, cin = fig["g_x12"], fig["ron_az_kohm"] * 1e3, fig["c_in_pf"] * 1e-12
    nodes = listing_nodes((run / "noise_listing.txt").read_text())
    raws = {k: read_raw(run / f"noise_{k}.raw") for k in ("amp_lo", "amp_hi", "az")}
    grp = {}
    for k, r in raws.items():
        if not np.all(np.isfinite(r["onoise_spectrum"])) or np.any(r["onoise_spectrum"] < 0):
            raise CheckError(f"noise_{k}.raw: a negative or nan point")
        grp[k], _ = grouped(r, nodes)
    fl, fh, fa = (raws[k]["frequency"] for k in ("amp_lo", "amp_hi", "az"))
    per = {k: terms((fl, grp["amp_lo"][k]), (fh, grp["amp_hi"][k]), (fa, grp["az"][k]),
                    g, ron, cin, par["tcds"]) for k in GROUPS}
    # the groups add up to the deck's own terms
    for j, name in enumerate(("vn_cds_uv", "vn_smp_uv", "vn_az_uv")):
        s = np.sqrt(sum(per[k][j] for k in GROUPS)) * 1e6
        if abs(s / fig[name] - 1) > 2e-3:
            raise CheckError(f"the groups give {name} {s:.4g}, noise.sp {fig[name]:.4g}")

    # ---- equivalent sources: each group's amplify density over its transfer to out
    f_all = np.concatenate([fl, fh[1:]])
    w_az = 1 / (2 * np.pi * fa * ron * cin) ** 2
    f_lo = 1 / (PARTS * part_rows * par["trow"])
    dens, az_ratio, band_terms, twice = {}, {}, {}, 0.0
    for k, src in SOURCE.items():
        fm, hm = transfer(run / f"noise_tr_amp_{src}.txt")
        fz, hz = transfer(run / f"noise_tr_az_{src}.txt")
        se = np.concatenate([grp["amp_lo"][k], grp["amp_hi"][k][1:]]) / loglog(fm, hm, f_all)
        dens[k] = (f_all, se)
        # the same source through the AZ instant's transfer, against the devices themselves
        pred = loglog(f_all, se, fa) * loglog(fz, hz, fa)
        az_ratio[k] = trap(pred * w_az, fa) / trap(grp["az"][k] * w_az, fa)
        # the estimate of this source as the transient sees it: from 1/L, rolled off above
        lo = fl >= f_lo
        band_terms[k] = terms((fl[lo], (grp["amp_lo"][k] * band(fl))[lo]),
                              (fh, grp["amp_hi"][k] * band(fh)), (fa, pred * band(fa)),
                              g, ron, cin, par["tcds"])
        # R17's failing case: both samples above f_c and the AZ instant, col free, from 1 Hz
        full = loglog(f_all, se, f_all) * loglog(fz, hz, f_all)
        c, s_, _ = per[k]
        twice += c + 2 * s_ + trap(full / (2 * np.pi * f_all * ron * cin) ** 2, f_all)

    # ---- seeded sources over all rows, the transient in PARTS runs side by side
    n_part = int(round(part_rows * par["trow"] / DT))
    rng = np.random.default_rng(SEED)
    cols = [shaped(lambda f, k=k: loglog(*dens[k], f) * band(f), PARTS * n_part, DT, rng)
            for k in SOURCE]
    t = np.arange(n_part + 1) * DT
    procs = []
    for p in range(PARTS):
        seg = [np.take(c, np.arange(p * n_part, (p + 1) * n_part + 1), mode="wrap") for c in cols]
        write_source(run, f"noise_tran_src{p}", t, seg, part_rows)
        sp = run / f"noise_tran{p}.sp"
        sp.write_text(tran_deck(header, netlist, f"noise_tran_src{p}", f"noise_tran_out{p}"))
        with open(run / f"noise_tran{p}.log", "w") as fh_log:
            procs.append(subprocess.Popen(["ngspice", "-b", str(sp)], cwd=run,
                                          stdout=fh_log, stderr=subprocess.STDOUT))
    for p, pr in enumerate(procs):
        if pr.wait() != 0:
            raise CheckError(f"noise_tran{p}: ngspice exited {pr.returncode}")
    outs, times = [], []
    for p in range(PARTS):
        log_p = (run / f"noise_tran{p}.log").read_text()
        bad = [ln for ln in log_p.splitlines() if re.match(r"\s*error", ln, re.I)]
        if bad:
            raise CheckError(f"noise_tran{p}: {bad[0].strip()}")
        ts, o = samples(run / f"noise_tran_out{p}.txt", part_rows, par)
        times.append(ts + p * part_rows * par["trow"])
        outs.append(o)
    out = np.concatenate(outs)
    np.savetxt(run / "noise_tran_pairs.txt", np.column_stack([np.concatenate(times), out]),
               fmt="%.9e")
    y = (out - out.mean()) / g
    vt, et = rms_err(y)

    # ---- the same rows without noise: how much the dark level moves from row to row by itself
    m = int(round((SKIP + QUIET) * par["trow"] / DT)) + 1
    write_source(run, "noise_tran_src_off", np.arange(m) * DT, [np.zeros(m)] * len(SOURCE),
                 SKIP + QUIET)
    ngspice(run, "noise_tran_off", tran_deck(header, netlist, "noise_tran_src_off",
                                             "noise_tran_out_off"))
    _, quiet = samples(run / "noise_tran_out_off.txt", SKIP + QUIET, par)

    est = np.sqrt(fig["vn_cds_uv"] ** 2 + fig["vn_az_uv"] ** 2 + fig["vn_smp_uv"] ** 2)
    vb = np.sqrt(sum(sum(v) for v in band_terms.values())) * 1e6
    print(f"vn_tran_uv = {vt * 1e6:.4g}")
    print(f"vn_tran_sigma_uv = {et * 1e6:.3g}")
    print(f"n_pairs = {len(y)}")
    print(f"vn_sampled_uv = {est:.4g}")
    print(f"vn_band_uv = {vb:.4g}")
    print(f"vn_twice_uv = {np.sqrt(twice) * 1e6:.4g}")
    print(f"tran_over_estimate = {vt * 1e6 / est:.4g}")
    print(f"tran_over_band = {vt * 1e6 / vb:.4g}")
    print(f"quiet_spread_uv = {np.ptp(quiet) / g * 1e6:.3g}")
    print(f"lag1_corr = {np.corrcoef(y[1:], y[:-1])[0, 1]:.3g}")
    for name in FIGS[:5]:
        print(f"{name} = {fig[name]:.4g}")
    for k in GROUPS:
        c, s_, z = (np.sqrt(v) * 1e6 for v in per[k])
        print(f"{k}_cds_uv = {c:.4g}\n{k}_smp_uv = {s_:.4g}\n{k}_az_uv = {z:.4g}")
    for k in SOURCE:
        print(f"{k}_az_equiv_ratio = {az_ratio[k]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (CheckError, OSError, KeyError) as e:
        print(f"noise_tran: {e}", file=sys.stderr)
        sys.exit(1)
