"""Datasheet generator."""
import argparse
import datetime
import json
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import results  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_hot_chigh"]

# what a command bench simulates, for the results table's 'from' column
COMMAND_FROM = {"model": "model against extracted core",
                "ctrl_tb": "RTL in Icarus, around the model",
                "ctrl_synth": "synthesised netlist",
                "ctrl_flow": "routed ctrl"}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")


def folder(where):
    """values.csv's 'where' (tt, 'ss_cold vdd=3.0', 'tt sample 3') -> the run's folder name."""
    return re.sub(r"[ =]+", "_", where.strip())


def run_dir(run, bench, where):
    d = pathlib.Path(run) / "spec" / bench / folder(where)
    if not d.is_dir():
        raise FileNotFoundError(f"{d}: no run folder for bench {bench} at {where}")
    return d


def figures(log):
    """Every 'name = number' line of a run.log; the last one of a name wins."""
    got = {}
    for line in pathlib.Path(log).read_text(errors="replace").splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                got[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    return got


def bench_log(d):
    """A run folder's log: run.log of a deck, command.log of a command bench."""
    for name in ("run.log", "command.log"):
        if (pathlib.Path(d) / name).is_file():
            return pathlib.Path(d) / name
    raise FileNotFoundError(f"{d}: no run.log or command.log")


def need(figs, names, where):
    missing = [n for n in names if n not in figs]
    if missing:
        raise KeyError(f"{where}: no figure {', '.join(missing)}")
    return [figs[n] for n in names]


def columns(path, ncol):
    """A whitespace table of numbers (wrdata) -> array (rows, ncol); too few rows is an error."""
    a = np.loadtxt(path, ndmin=2)
    if a.shape[1] < ncol or a.shape[0] < 3:
        raise ValueError(f"{path}: expected at least 3 rows of {ncol} columns, got {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{path}: holds nan or inf")
    return a


def printed_table(path):
    """ngspice's 'print a b c > file' listing -> {name: array} of its full rows.

    In a transient plot the listing runs on over the scale's points with empty columns; only
    rows with a number in every column count."""
    names, rows = None, []
    for line in pathlib.Path(path).read_text().splitlines():
        parts = line.split()
        if parts and parts[0] == "Index":
            names = parts[1:]
        elif names and parts and parts[0].isdigit() and len(parts) == len(names) + 1:
            rows.append([float(x) for x in parts[1:]])
    if names is None or len(rows) < 3:
        raise ValueError(f"{path}: no header or fewer than 3 full rows")
    a = np.array(rows)
    return {n: a[:, k] for k, n in enumerate(names)}


def where_of(values, row, pick):
    """The corner of a row's worst figure, or 'tt'."""
    vals = values.get(row)
    if not vals:
        raise KeyError(f"no figure for row {row}")
    if pick == "tt":
        return "tt"
    return pick(vals)[0]


# ---------------------------------------------------------------- tables

def corners_table(limits):
    data = tomllib.loads(pathlib.Path(limits).read_text())
    out = ["| corner | devices | vdda | vddd | temperature | resistors, capacitors |",
           "|---|---|---|---|---|---|"]
    for c in data["corner"]:
        rc = f"{c['res']}, {c['cap']}" if "res" in c else "typical"
        out.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} V | "
                   f"{c['params']['vddd']:g} V | {c['temp']:g} C | {rc} |")
    return "\n".join(out)


def netlist_from(run, bench, where):
    """What a figure was simulated on: the bench's cells file says which cells are extracted."""
    if bench in COMMAND_FROM:
        return COMMAND_FROM[bench]
    cells = run_dir(run, bench, where) / "cells.spice"
    if not cells.is_file():
        raise FileNotFoundError(f"{cells}: missing, so the netlist of {bench} is unknown")
    text = cells.read_text(errors="replace")
    if "extracted by Magic" in text:
        return "extracted core" + (", schematic blocks" if re.search(r"^\* (csink|comp|ls_)", text, re.M) else "")
    return "schematic"


def results_table(config, run):
    rows = results.load_rows(config)
    values = results.load_values(pathlib.Path(run) / "spec" / "values.csv")
    # met or missed as the sign-off decided it (report.json), never judged here
    status_of = results.load_status(pathlib.Path(run) / "report.json")
    out = ["| row | limit | unit | typical (tt) | worst (where) | margin | simulated on | run folder |",
           "|---|---|---|---|---|---|---|---|"]
    for name, spec in rows.items():
        vals = values.get(name)
        unit = spec.get("unit", "")
        bench = spec["figure"].split(".")[0]
        if not vals:
            out.append(f"| {name} | {results.limit_text(spec)} | {unit} | — | — | — | — | "
                       f"no figure in this run |")
            continue
        tt = [v for w, v, _ in vals if w == "tt"]
        w, v, _ = results.worst(spec, vals)
        m = results.margin_pct(spec, v)
        st = status_of.get(name)
        if st is None:
            raise ValueError(f"{run}/report.json: no status for row {name}")
        word = st[0].split(",")[0].replace(" (stretch)", "")
        status = "" if word in ("met", "reported") else f" **{word}**"
        if spec.get("stretch"):
            status = f" (stretch, {word})"
        mtxt = "—" if m is None else f"{m:.0f} %"
        try:
            src = netlist_from(run, bench, w)
            rdir = f"spec/{bench}/{folder(w)}"
        except FileNotFoundError:
            src, rdir = "—", f"spec/{bench}"
        out.append(f"| {name}{status} | {results.limit_text(spec)} | {unit} | "
                   f"{results.fmt(tt[0]) if tt else '—'} | {results.fmt(v)} ({w}) | {mtxt} | "
                   f"{src} | {rdir} |")
    return "\n".join(out)


# ---------------------------------------------------------------- curves

def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    _plt().close(fig)


def _finish(fig, axes, out):
    for ax in axes:
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=8)
    _save(fig, out)


def plot_noise(run, values, out):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    worst = where_of(values, "noise_x12", lambda v: max(v, key=lambda r: r[1]))
    used = []
    for where in dict.fromkeys(["tt", worst]):
        d = run_dir(run, "noise", where)
        (g,) = need(figures(d / "run.log"), ["g_x12"], d / "run.log")
        a = columns(d / "noise_out_density.txt", 2)
        ax.loglog(a[:, 0], a[:, 1] / g * 1e9, label=f"{where}")
        used.append(f"spec/noise/{folder(where)}")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred density (nV/√Hz)")
    ax.set_title("amplify phase at x12, output density / gain", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    _save(fig, out)
    return used


def plot_settle(run, values, out):
    plt = _plt()
    worst = where_of(values, "settle_x12", lambda v: max(v, key=lambda r: r[1]))
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    used = []
    for where in dict.fromkeys(["tt", worst]):
        d = run_dir(run, "settle", where)
        figs = figures(d / "run.log")
        t_settle, t1 = need(figs, ["t_settle_us", "t1"], d / "run.log")
        a = columns(d / "settle_out.txt", 2)
        t0 = t1 - t_settle * 1e-6                         # TX's fall
        t = (a[:, 0] - t0) * 1e6
        keep = (t > -1.2) & (t < 2.0)
        a1.plot(t[keep], a[keep, 1], label=where)
        err = np.abs(a[:, 1] - a[-1, 1]) * 1e3
        a2.semilogy(t[keep], np.maximum(err[keep], 1e-3), label=f"{where}: {t_settle:.3f} us")
        used.append(f"spec/settle/{folder(where)}")
    a2.axhline(1.0, color="k", lw=0.8, ls="--")
    a2.axvline(1.5, color="r", lw=0.8, ls=":")
    a1.set_ylabel("out (V)")
    a2.set_ylabel("|out − final| (mV)")
    a2.set_xlabel("time after TX falls (us)")
    a1.set_title("1 V output step at x12; band 1 mV (0.1 %), limit 1.5 us", fontsize=10)
    _finish(fig, (a1, a2), out)
    return used


def plot_loop(run, values, out):
    plt = _plt()
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    used = []
    for bench, row in (("pm_az", "pm_az"), ("pm_x2", "pm_x2")):
        where = where_of(values, row, lambda v: min(v, key=lambda r: r[1]))
        d = run_dir(run, bench, where)
        (pm,) = need(figures(d / "run.log"), ["pm_deg"], d / "run.log")
        a = columns(d / "loop_gain.txt", 4)
        f, mag, ph = a[:, 0], a[:, 1], a[:, 3]
        lab = f"{bench} ({where}): PM {pm:.1f} deg"
        a1.semilogx(f, 20 * np.log10(mag), label=lab)
        a2.semilogx(f, ph, label=lab)
        used.append(f"spec/{bench}/{folder(where)}")
    a1.axhline(0, color="k", lw=0.8)
    a2.axhline(-180, color="k", lw=0.8)
    a1.set_ylabel("|T| (dB)")
    a2.set_ylabel("phase of T (deg)")
    a2.set_xlabel("frequency (Hz)")
    a1.set_title("loop gain by Tian's method, auto-zero and x2, worst corners", fontsize=10)
    _finish(fig, (a1, a2), out)
    return used


def plot_inl(run, values, out):
    plt = _plt()
    vals = values.get("inl_x12")
    if not vals:
        raise KeyError("no figure for row inl_x12")
    where = vals[0][0]
    d = run_dir(run, "inl", where)
    a = printed_table(d / "inl_points.txt")
    (inl,) = need(figures(d / "run.log"), ["inl_pct"], d / "run.log")
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    ax.plot(a["out_v"], a["err_v"] * 1e3, "o-")
    ax.set_xlabel("out (V)")
    ax.set_ylabel("error from the best line (mV)")
    ax.set_title(f"INL at x12, {where}: {inl:.4f} % of the swing", fontsize=10)
    ax.grid(True, alpha=0.3)
    _save(fig, out)
    return [f"spec/inl/{folder(where)}"]


CURVES = [("noise_density.png", plot_noise, "Input-referred noise density of the amplify phase at x12"),
          ("settle_step.png", plot_settle, "Settling of the 1 V output step at x12"),
          ("loop_gain.png", plot_loop, "Loop gain and phase margin, auto-zero and x2"),
          ("inl.png", plot_inl, "INL over the 1.2 V swing at x12")]


def curves(run, values, docdir):
    out = []
    for name, fn, title in CURVES:
        used = fn(run, values, pathlib.Path(docdir) / name)
        out.append(f"![{title}]({name})\n\n{title}; from the run folders "
                   + ", ".join(f"`{u}`" for u in used) + ".\n")
    return "\n".join(out)


# ---------------------------------------------------------------- model, fpn, logic

MODEL_KEYS = None  # every figure the model bench prints, in its order


def model_table(run):
    base = pathlib.Path(run) / "spec" / "model"
    if not base.is_dir():
        raise FileNotFoundError(f"{base}: no model runs in the sign-off run")
    logs = {}
    for c in CORNERS:
        d = base / c
        if d.is_dir():
            logs[c] = figures(bench_log(d))
    if "tt" not in logs:
        raise FileNotFoundError(f"{base}/tt: no model run at tt")
    names = [n for n in logs["tt"]]
    if "agree_mv" not in names:
        raise KeyError(f"{base}/tt/run.log: no agree_mv")
    cs = list(logs)
    out = ["The model bench fits the model's parameters from block runs on the extracted core at "
           "each corner and compares it with a separate transistor run (rtl/coltrim_model.sv, "
           "scripts/model_bench.py; run folders `spec/model/CORNER`):", "",
           "| figure | " + " | ".join(cs) + " |", "|---|" + "---|" * len(cs)]
    for n in names:
        out.append(f"| {n} | " + " | ".join(results.fmt(logs[c][n]) if n in logs[c] else "—"
                                             for c in cs) + " |")
    return "\n".join(out)


def strip_title(md):
    """An included document's text below its title, its headings one level down.

    Lines before the first '# ' heading (a generated-by line) go with the title."""
    lines = md.splitlines()
    heads = [k for k, l in enumerate(lines[:5]) if l.startswith("# ")]
    if heads:
        lines = lines[heads[0] + 1:]
    while lines and not lines[0].strip():
        lines.pop(0)
    lines = ["#" + l if l.startswith("#") else l for l in lines]
    return "\n".join(lines).replace("](doc/", "](")


def fpn_section(docdir):
    rec = pathlib.Path(docdir) / "fpn.md"
    png = pathlib.Path(docdir) / "fpn_offsets.png"
    for p in (rec, png):
        if not p.is_file():
            raise FileNotFoundError(f"{p}: missing; run make fpn")
    gen = rec.read_text().splitlines()[0]
    return strip_title(rec.read_text()) + f"\n\nThe record's first line: {gen}"


def logic_section(run, docdir):
    ctrl = pathlib.Path(docdir) / "ctrl.md"
    if not ctrl.is_file():
        raise FileNotFoundError(f"{ctrl}: missing")
    figs = {}
    for bench in ("ctrl_tb", "ctrl_synth", "ctrl_flow"):
        log = bench_log(pathlib.Path(run) / "spec" / bench / "tt")
        for k, v in figures(log).items():
            figs[f"{bench}.{k}"] = v
    table = ["| figure | value |", "|---|---|"] + [f"| {k} | {results.fmt(v)} |" for k, v in figs.items()]
    return (strip_title(ctrl.read_text()) + "\n\nFrom the sign-off run (run folders "
            "`spec/ctrl_tb/tt`, `spec/ctrl_synth/tt`, `spec/ctrl_flow/tt`):\n\n" + "\n".join(table))


def ctrl_layout(docdir):
    p = pathlib.Path(docdir) / "ctrl_layout.png"
    if not p.is_file():
        raise FileNotFoundError(f"{p}: missing; the ctrl's flow writes it")
    return ("![the routed ctrl](ctrl_layout.png)\n\nThe ctrl, placed and routed by its OpenROAD "
            "flow (flow/, the ctrl_flow bench).")


# ---------------------------------------------------------------- the page

TOKEN = re.compile(r"\{\{([a-z_]+)\}\}")


def fill(template, parts):
    names = TOKEN.findall(template)
    missing = [n for n in names if n not in parts]
    if missing:
        raise KeyError(f"template token(s) with no content: {', '.join(missing)}")
    return TOKEN.sub(lambda m: parts[m.group(1)], template)


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def build(config, limits, run, template, docdir, at=None):
    run = pathlib.Path(run)
    report = json.loads((run / "report.json").read_text())
    values = results.load_values(run / "spec" / "values.csv")
    stamp = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime,
                                            datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    parts = {
        "generated": (f"<!-- Written by `make datasheet` (scripts/datasheet.py) from "
                      f"doc/datasheet.md.in; edit the template, not this file. -->\n"
                      f"Figures from the sign-off run `signoff run {config}` of {stamp} at commit "
                      f"{at or commit()}, verdict **{report['verdict']}**; its folder is {run}, and each "
                      f"figure below names the run folder in it that made it."),
        "corners": corners_table(limits),
        "results": results_table(config, run),
        "pixel": ("The bench pixel is a 4T cell (benches/include/readout.spice); its conversion gain "
                  "and the noise row in electrons, from noise.sp (`spec/noise/CORNER`):\n\n"
                  + results.pixel_table(run, [c for c in CORNERS
                                              if (run / "spec" / "noise" / c).is_dir()])),
        "curves": curves(run, values, docdir),
        "model": model_table(run),
        "fpn": fpn_section(docdir),
        "logic": logic_section(run, docdir),
        "ctrl_layout": ctrl_layout(docdir),
    }
    return fill(pathlib.Path(template).read_text(), parts)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--config", default="signoff/coltrimamp.toml")
    ap.add_argument("--limits", default="signoff/coltrimamp.limits.toml")
    ap.add_argument("--run", default="build/signoff/coltrimamp")
    ap.add_argument("--template", default="doc/datasheet.md.in")
    ap.add_argument("--out", default="doc/datasheet.md")
    ap.add_argument("--commit", help="the commit the run was made at, where it is not HEAD")
    a = ap.parse_args(argv)
    docdir = pathlib.Path(a.out).parent
    text = build(a.config, a.limits, a.run, a.template, docdir, a.commit)
    pathlib.Path(a.out).write_text(text)
    print(f"datasheet: {a.out} written from {a.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
