#!/usr/bin/env python3
"""Column FPN, before and after trim."""
import datetime
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_fit as mf  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "build/fpn"
CONFIG = "signoff/coltrimamp.toml"
CORNER = "tt"
N_COL = 150               # one mismatch sample and one comp sample a column, none drawn twice
COMP_SEED = 2             # the comp bench's draw (seeds 20001..): not the mismatch bench's (1..)
NOISE_SEED = 1000         # column k's noise seed is NOISE_SEED + k
SWING = 1.2               # V
STEP = 1.6e-3             # V, the design's trim step


def die(msg):
    print(f"fpn: {msg}", file=sys.stderr)
    sys.exit(1)


def sim_cmd(bench, samples=None, seed=None):
    """The signoff sim command of one bench at tt into build/fpn/BENCH."""
    cmd = ["signoff", "sim", "-j", "2", CONFIG, bench, "--corner", CORNER,
           "--out", str((OUT / bench).relative_to(ROOT))]
    if samples:
        cmd += ["--samples", str(samples)]
    if seed is not None:
        cmd += ["--seed", str(seed)]
    return cmd


def signoff(bench, samples=None, seed=None):
    """One signoff sim at tt; returns its spec folder, its wall time and its command."""
    cmd = sim_cmd(bench, samples, seed)
    t0 = time.monotonic()
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    dt = time.monotonic() - t0
    (OUT / f"{bench}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise ValueError(f"signoff sim {bench} exited {p.returncode}; see build/fpn/{bench}.log")
    return OUT / bench / "spec" / bench, dt, " ".join(cmd)


def commit():
    """The short commit of HEAD and whether the tree differs from it (build/ is ignored)."""
    h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                       text=True)
    d = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                       capture_output=True, text=True)
    if h.returncode != 0 or d.returncode != 0:
        raise ValueError("git cannot name the commit")
    return h.stdout.strip(), bool(d.stdout.strip())


def samples(folder, names, n):
    """The figures of each sample run, in seed order (tt_sample_SEED: 1.. for the first draw,
    20001.. for --seed 2); not exactly n runs, or a missing figure, fails."""
    runs = sorted(folder.glob(f"{CORNER}_sample_*"), key=lambda d: int(d.name.split("_")[-1]))
    if len(runs) != n:
        raise ValueError(f"{len(runs)} sample runs in {folder}, expected {n}")
    rows = []
    for d in runs:
        log = d / "run.log"
        if not log.exists():
            raise ValueError(f"no sample run {log}")
        f = mf.figures(log.read_text(), names)
        rows.append([f[x] for x in names])
    return np.array(rows)


def columns(mm, comp):
    """Column k's mismatch about the samples' means: (vos_u, vos_c, gain_err), V and a fraction.

    vos_u and the gain come from mismatch sample k (they share its devices), vos_c from comp
    sample k of another draw; no sample serves two columns. vos_c = -trip point: the model adds
    vos_c to in+ - in-.
    """
    if mm.ndim != 2 or mm.shape[1] != 2 or comp.ndim != 1 or mm.shape[0] != comp.shape[0]:
        raise ValueError(f"{mm.shape[0]} mismatch samples against {comp.shape[0]} comp samples")
    vos = (mm[:, 0] - mm[:, 0].mean()) * 1e-3
    gerr = mm[:, 1] / mm[:, 1].mean() - 1
    vosc = -(comp - comp.mean()) * 1e-3
    return np.column_stack([vos, vosc, gerr])


def parse_columns(text, n_col):
    """The tb's per-column lines, in column order; a missing or repeated column fails."""
    rows = {}
    for m in re.finditer(r"^col (\d+) (.+)$", text, re.M):
        k = int(m.group(1))
        if k in rows:
            raise ValueError(f"column {k} printed twice")
        vals = [float(x) for x in m.group(2).split()]
        if len(vals) != 9 or not np.all(np.isfinite(vals)):
            raise ValueError(f"column {k}: bad line")
        rows[k] = vals
    if sorted(rows) != list(range(n_col)):
        raise ValueError(f"{len(rows)} columns printed of {n_col}")
    return np.array([rows[k] for k in range(n_col)])


def held(a):
    """Each column's held value in steps, code - codeh/2 (the half-step plate on vtriml)."""
    return a[:, 5] - a[:, 6] / 2


def stats(a):
    """FPN figures of one run: columns as parse_columns gives them (vos_u, vos_c, gain_err, gain,
    before, code, codeh, sat, after)."""
    before, sat, after, gain = a[:, 4], a[:, 7], a[:, 8], a[:, 3]
    h = held(a)
    return {
        "fpn_before_mv": float(np.std(before) * 1e3),
        "fpn_after_mv": float(np.std(after) * 1e3),
        "fpn_before_pct": float(np.std(before) / SWING * 100),
        "fpn_after_pct": float(np.std(after) / SWING * 100),
        "worst_before_mv": float(np.max(np.abs(before)) * 1e3),
        "worst_after_mv": float(np.max(np.abs(after)) * 1e3),
        "worst_col": int(np.argmax(np.abs(after))),
        "held_min": float(h.min()), "held_max": float(h.max()),
        "held_sd": float(np.std(h)),
        "codeh": int(a[:, 6].sum()),
        "sat": int(sat.sum()),
        "gain_sd_pct": float(np.std(gain) / np.mean(gain) * 100),
        "gain_span_pct": float((gain.max() - gain.min()) / np.mean(gain) * 100),
    }


def run_tb(params, columns, noise):
    vvp = OUT / "tb_fpn.vvp"
    p = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", f"+columns={columns}",
                        f"+seed={NOISE_SEED}", f"+noise={int(noise)}"],
                       capture_output=True, text=True)
    (OUT / f"tb_fpn_noise{int(noise)}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or "done" not in p.stdout:
        raise ValueError(f"tb_fpn exited {p.returncode}; see build/fpn/tb_fpn_noise{int(noise)}.log")
    return parse_columns(p.stdout, N_COL)


def plot(a, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    k = np.arange(a.shape[0])
    fig, ax = plt.subplots(figsize=(7, 3.2), dpi=100)
    ax.plot(k, a[:, 4] * 1e3, "o", ms=3, label="before trim (reference code)")
    ax.plot(k, a[:, 8] * 1e3, "s", ms=3, label="after trim (held code and half step)")
    ax.axhline(3, color="gray", lw=0.8, ls="--", label="3 mV (residual budget, fpn)")
    ax.axhline(-3, color="gray", lw=0.8, ls="--")
    ax.set_xlabel("column")
    ax.set_ylabel("out - vdark (mV)")
    ax.set_title("Dark level of 150 columns at x12, tt")
    ax.legend(fontsize=8, loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return True


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        # the bench first, so a compile error stops before the runs
        subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(OUT / "tb_fpn.vvp"),
                        str(ROOT / "rtl/tb_fpn.sv"), str(ROOT / "rtl/coltrim_model.sv"),
                        str(ROOT / "rtl/ctrl_icg.sv"), str(ROOT / "rtl/coltrim_ctrl.sv")],
                       check=True)
        rev, dirty = commit()
        t_start = time.monotonic()
        mdir, t_model, c_model = signoff("model")
        params = mdir / CORNER / "model_params.txt"
        if not params.exists():
            raise ValueError(f"no {params}")
        mmdir, t_mm, c_mm = signoff("mismatch", N_COL)
        cdir, t_comp, c_comp = signoff("comp", N_COL, COMP_SEED)
        mm = samples(mmdir, ["vos_out_mv", "gain_x12"], N_COL)
        comp = samples(cdir, ["offset_signed_mv"], N_COL)[:, 0]
        cols = columns(mm, comp)
        cfile = OUT / "column_mismatch.txt"
        cfile.write_text("".join(f"{a:.9e} {b:.9e} {c:.9e}\n" for a, b, c in cols))
        a = run_tb(params, cfile, True)
        a0 = run_tb(params, cfile, False)
    except (ValueError, OSError, subprocess.CalledProcessError) as e:
        die(str(e))
    s, s0 = stats(a), stats(a0)
    hdr = ("col,vos_u_mm_v,vos_c_mm_v,gain_err,gain,before_v,code,codeh,sat,after_v,"
           "after_no_noise_v")
    np.savetxt(OUT / "columns.csv", np.column_stack([np.arange(N_COL), a, a0[:, 8]]),
               delimiter=",", header=hdr, comments="", fmt="%.9g")
    has_png = plot(a, ROOT / "doc/fpn_offsets.png")
    p = {k: float(v) for k, v in (ln.split() for ln in params.read_text().splitlines())}
    for k, v in s.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"worst_after_no_noise_mv = {s0['worst_after_mv']:.4g}")
    run = {"rev": rev, "dirty": dirty, "cmds": (c_model, c_mm, c_comp),
           "times": (t_model, t_mm, t_comp), "total": time.monotonic() - t_start}
    write_md(s, s0, p, mm, comp, run, has_png)


def write_md(s, s0, p, mm, comp, run, has_png):
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    t_model, t_mm, t_comp = run["times"]
    c_model, c_mm, c_comp = run["cmds"]
    tree = "with changes not yet committed" if run["dirty"] else "clean"
    png = ("![150 columns' offsets before and after trim](fpn_offsets.png)\n" if has_png else
           "No plot: matplotlib is not installed.\n")
    md = f"""Generated by make fpn (scripts/fpn.py) on {date}, corner {CORNER}, from commit
{run['rev']} (work tree {tree}), run folder build/fpn, {run['total'] / 60:.0f} min; do not edit.

# Column fixed-pattern noise

You see 150 columns of the channel model (rtl/coltrim_model.sv), each with its own ctrl
(rtl/coltrim_ctrl.sv), through one power-up calibration at x12 (rtl/tb_fpn.sv). Column k takes
its untrimmed offset and its gain from sample k of the mismatch bench's {N_COL}, and its
comparator offset from sample k of the comp bench's {N_COL} (seed {COMP_SEED}, another draw than
the mismatch bench's), as deviations about the samples' means: 150 independent columns, no sample
used twice. Each has its own frozen AZ sample at every AZ and its own comparator and amplify
noise at every decision (seeds {NOISE_SEED} + column), design review R9.
The model's other parameters are the model bench's fit at {CORNER}. Offsets are out - vdark
without temporal noise, at the reference code (before) and at the held value (after): the held
code with the half-step plate as codeh holds it, code - codeh/2 steps (design review R20).

{png}
| figure | before trim | after trim | after, no temporal noise |
|---|---|---|---|
| column FPN, mV rms | {s['fpn_before_mv']:.3f} | {s['fpn_after_mv']:.3f} | {s0['fpn_after_mv']:.3f} |
| column FPN, % of the {SWING} V swing | {s['fpn_before_pct']:.4f} | {s['fpn_after_pct']:.4f} | {s0['fpn_after_pct']:.4f} |
| worst column, mV | {s['worst_before_mv']:.3f} | {s['worst_after_mv']:.3f} (column {s['worst_col']}) | {s0['worst_after_mv']:.3f} |
| held value (code - codeh/2), steps | 16 | {s['held_min']:.1f} to {s['held_max']:.1f}, {s['held_sd']:.2f} rms | {s0['held_min']:.1f} to {s0['held_max']:.1f}, {s0['held_sd']:.2f} rms |
| columns held with the half step (codeh) | — | {s['codeh']} | {s0['codeh']} |
| saturated searches (sat) | — | {s['sat']} | {s0['sat']} |
| column gain spread, % rms | {s['gain_sd_pct']:.4f} | {s['gain_sd_pct']:.4f} | {s0['gain_sd_pct']:.4f} |
| column gain span, % | {s['gain_span_pct']:.4f} | {s['gain_span_pct']:.4f} | {s0['gain_span_pct']:.4f} |

The trim moves the offset, not the gain: the gain spread is the same before and after.

## The fitted parameters (model bench, {CORNER})

| parameter | value |
|---|---|
| gain at x12 | {p['cin_cf_111'] / (1 + 1 / (p['a0'] * p['beta'])):.5f} |
| tau, ns | {p['tau'] * 1e9:.1f} |
| slew, V/us | {p['slew'] * 1e-6:.3f} |
| vos_u (systematic), mV | {p['vos_u'] * 1e3:.4f} |
| trim step w0, mV | {p['w0'] * 1e3:.4f} |
| half step, mV | {p['w_half'] * 1e3:.4f} |
| frozen AZ sample sig_az, uV rms at out | {p['sig_az'] * 1e6:.0f} |
| amplify sample sig_amp, uV rms at out | {p['sig_amp'] * 1e6:.0f} |
| comparator noise sig_c, uV rms | {p['sig_c'] * 1e6:.0f} |

## The samples

| bench | samples | spread | wall time | command |
|---|---|---|---|---|
| mismatch (untrimmed offset, gain) | {N_COL} | {np.std(mm[:, 0], ddof=1):.3f} mV, {np.std(mm[:, 1], ddof=1) / np.mean(mm[:, 1]) * 100:.4f} % | {t_mm:.0f} s | `{c_mm}` |
| comp (comparator offset) | {N_COL} | {np.std(comp, ddof=1):.3f} mV | {t_comp:.0f} s | `{c_comp}` |
| model (the fit) | 1 | — | {t_model:.0f} s | `{c_model}` |

Each sign-off run uses two cores (-j 2). The columns run in Icarus from build/fpn/tb_fpn.vvp
with the fit's build/fpn/model/spec/model/{CORNER}/model_params.txt and
build/fpn/column_mismatch.txt; the per-column table is build/fpn/columns.csv.
"""
    (ROOT / "doc/fpn.md").write_text(md)


if __name__ == "__main__":
    main()
