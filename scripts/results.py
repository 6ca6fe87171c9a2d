"""Results table from a sign-off run."""
import argparse
import re
import csv
import json
import math
import pathlib
import sys
import tomllib

BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"


def load_rows(config):
    """Rows of a configuration and its includes: name -> dict(min, max, unit, stretch, figure)."""
    config = pathlib.Path(config)
    data = tomllib.loads(config.read_text())
    rows = {}
    inc = data.get("include")
    for path in ([inc] if isinstance(inc, str) else inc or []):
        rows.update(load_rows(pathlib.Path(path)))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def load_values(path):
    """values.csv -> {row: [(where, value, netlist)]}; an unparsed line is an error."""
    values = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        need = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not need <= set(reader.fieldnames):
            raise ValueError(f"{path}: header must hold {sorted(need)}")
        for n, rec in enumerate(reader, start=2):
            try:
                v = float(rec["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{n}: value {rec['value']!r} is not a number")
            if math.isnan(v):
                raise ValueError(f"{path}:{n}: value is nan")
            values.setdefault(rec["row"], []).append((rec["where"], v, rec["netlist"]))
    return values


def worst(spec, vals):
    """The value that lies closest to (or furthest past) the row's bound."""
    if "max" in spec and "min" not in spec:
        return max(vals, key=lambda r: r[1])
    if "min" in spec and "max" not in spec:
        return min(vals, key=lambda r: r[1])
    if "max" in spec and "min" in spec:
        return min(vals, key=lambda r: min(spec["max"] - r[1], r[1] - spec["min"]))
    return max(vals, key=lambda r: abs(r[1]))


def margin_pct(spec, value):
    """Distance from the bound as a share of it; positive is inside."""
    if "max" in spec and spec["max"] != 0:
        return 100.0 * (spec["max"] - value) / abs(spec["max"])
    if "min" in spec and spec["min"] != 0:
        return 100.0 * (value - spec["min"]) / abs(spec["min"])
    return None


def limit_text(spec):
    if "max" in spec and "min" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "max" in spec:
        return f"≤ {spec['max']:g}"
    if "min" in spec:
        return f"≥ {spec['min']:g}"
    return "—"


def fmt(v):
    return f"{v:.4g}"


# report.json: a row's item status in the spec check, and the word of a stretch row's note
ITEM_STATUS = {"pass": "met", "fail": "missed"}
STRETCH_STATUS = {"met": "met (stretch)", "missed": "missed (stretch)", "measured": "reported"}
STRETCH_NOTE = re.compile(r"^stretch row ([A-Za-z0-9_]+), ([a-z ]+?)(?: on the [a-z ]+)?: (.*)$")
# spec items that are not rows: the corners' own item, and a pending row's item
NOT_ROWS = re.compile(r"^(corners|pending/.*)$")


def load_status(path):
    """report.json -> {row: (status, text)}, as the sign-off decided them.

    Binding rows are the spec check's items (status pass or fail, a pending reason where the
    pending list holds the row); stretch rows are its notes 'stretch row NAME, WORD...: TEXT'.
    Any other item, status or stretch word is an error, and so is a row named twice."""
    report = json.loads(pathlib.Path(path).read_text())
    try:
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec["notes"]
    except (KeyError, TypeError):
        raise ValueError(f"{path}: no spec check with items and notes")
    out = {}

    def put(name, status, text):
        if name in out:
            raise ValueError(f"{path}: row {name} stands twice")
        out[name] = (status, text)

    for item in items:
        name, st, text = item.get("name"), item.get("status"), item.get("text", "")
        if NOT_ROWS.match(name or ""):
            continue
        if st not in ITEM_STATUS:
            raise ValueError(f"{path}: row {name} has status {st!r}, which results.py does not know")
        status = ITEM_STATUS[st]
        if "pending" in item:
            if st != "fail":
                raise ValueError(f"{path}: row {name} is pending with status {st!r}")
            status = f"missed, pending: {item['pending']}"
        put(name, status, text)
    for note in notes:
        if not note.startswith("stretch row "):
            continue
        m = STRETCH_NOTE.match(note)
        if not m or m.group(2) not in STRETCH_STATUS:
            raise ValueError(f"{path}: stretch note not understood: {note!r}")
        put(m.group(1), STRETCH_STATUS[m.group(2)], m.group(3))
    return out


def row_status(status, name):
    """A row's (status, text) from load_status; a row the report does not hold is an error."""
    if name not in status:
        raise KeyError(f"row {name} is not in the sign-off's report")
    return status[name]


def cell(s):
    return s.replace("|", "\\|").replace("\n", " ")


def table(rows, values, status):
    """The README's table: figures from values.csv, each row's status from the report."""
    extra = sorted(set(status) - set(rows))
    if extra:
        raise KeyError(f"the report holds rows that the configuration does not: {', '.join(extra)}")
    out = ["| row | limit | unit | at tt | worst (where) | margin | netlist | status |",
           "|---|---|---|---|---|---|---|---|"]
    for name, spec in rows.items():
        st, text = row_status(status, name)
        vals = values.get(name)
        unit = spec.get("unit", "")
        # a missed binding row carries the sign-off's words on it
        stxt = f"{st}: {text}" if st == "missed" else st
        if not vals:
            out.append(f"| {name} | {limit_text(spec)} | {unit} | — | — | — | — | {cell(stxt)} |")
            continue
        tt = [v for w, v, _ in vals if w == "tt"]
        w, v, net = worst(spec, vals)
        m = margin_pct(spec, v)
        mtxt = "—" if m is None else f"{m:.0f} %"
        nets = sorted({n for _, _, n in vals})
        out.append(f"| {name} | {limit_text(spec)} | {unit} | {fmt(tt[0]) if tt else '—'} | "
                   f"{fmt(v)} ({w}) | {mtxt} | {', '.join(nets)} | {cell(stxt)} |")
    return "\n".join(out)


def printed(log, names):
    """Figures 'name = number' that a bench printed in its run.log; each one must be there."""
    got = {}
    for line in pathlib.Path(log).read_text().splitlines():
        m = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if m and m.group(1) in names:
            got[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in got]
    if missing:
        raise KeyError(f"{log}: no figure {', '.join(missing)}")
    return got


PIXEL = [("cg_uv_e", "conversion gain at col", "uV/e-"),
         ("vn_in_uv", "the noise row", "uV rms"),
         ("vn_e", "the noise row in electrons", "e- rms"),
         ("vn_chan_uv", "the channel's own noise, without the pixel's follower and row select",
          "uV rms")]


def pixel_table(run_dir, corners):
    names = [n for n, _, _ in PIXEL]
    logs = {c: printed(pathlib.Path(run_dir) / "spec" / "noise" / c / "run.log", names)
            for c in corners}
    out = ["| figure | unit | " + " | ".join(corners) + " |",
           "|---|---|" + "---|" * len(corners)]
    for n, text, unit in PIXEL:
        out.append(f"| {text} | {unit} | " + " | ".join(fmt(logs[c][n]) for c in corners) + " |")
    return "\n".join(out)


def render(config, run_dir):
    run_dir = pathlib.Path(run_dir)
    rows = load_rows(config)
    values = load_values(run_dir / "spec" / "values.csv")
    status = load_status(run_dir / "report.json")
    report = json.loads((run_dir / "report.json").read_text())
    verdict = report["verdict"]
    data = tomllib.loads(pathlib.Path(config).read_text())
    drawn = [c["name"] for c in data.get("cell", []) if c.get("layout")]
    head = (f"From the sign-off run `signoff run {config}` whose report is {run_dir}/report.json "
            f"(verdict {verdict}); written by `make results`. Margin is the distance from the "
            f"limit as a share of it.")
    if drawn:
        head += (f" Every bench that holds the {', '.join(drawn)} simulates it extracted from its "
                 f"drawn layout; the cells with no layout (the sink, the comparator, the level "
                 f"shifters) are schematics, so the sign-off's netlist column says 'schematic' "
                 f"for any bench that holds one of them.")
    corners = sorted({w for v in values.get("noise_x12", []) for w in [v[0]]},
                     key=["tt", "ss_hot", "ss_cold", "ff_hot", "ff_hot_chigh"].index)
    pix = ("\n\nThe bench pixel (benches/include/readout.spice), from noise.sp in the same run:\n\n"
           + pixel_table(run_dir, corners))
    return head + "\n\n" + table(rows, values, status) + pix


TOKEN = re.compile(r"\{\{([A-Za-z0-9_]+):([A-Za-z0-9_]+)\}\}")


def fill(template, rows, values, status):
    """Replace {{row:corner}} by the row's figure there, {{row:worst}} by 'figure (corner)',
    {{row:status}} and {{row:text}} by the row's status and text in the sign-off's report.

    A token whose row or corner has no figure is an error, never left blank."""
    def one(m):
        row, where = m.group(1), m.group(2)
        if where in ("status", "text"):
            st, text = row_status(status, row)
            return st if where == "status" else text
        vals = values.get(row)
        if not vals:
            raise KeyError(f"no figure for row {row}")
        if where == "worst":
            w, v, _ = worst(rows.get(row, {}), vals)
            return f"{fmt(v)} ({w})"
        hit = [v for w, v, _ in vals if w == where]
        if not hit:
            raise KeyError(f"no figure for row {row} at {where}")
        return fmt(hit[0])
    return TOKEN.sub(one, template)


def splice(text, body):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError("the README must hold each results marker once")
    a = text.index(BEGIN) + len(BEGIN)
    b = text.index(END)
    return text[:a] + "\n" + body + "\n" + text[b:]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--config", default="signoff/coltrimamp.toml")
    ap.add_argument("--run", default="build/signoff/coltrimamp")
    ap.add_argument("--readme", default="README.md")
    ap.add_argument("--review", default="doc/design_review.rst",
                    help="written from REVIEW.in with its {{row:corner}} tokens filled")
    a = ap.parse_args(argv)
    body = render(a.config, a.run)
    p = pathlib.Path(a.readme)
    p.write_text(splice(p.read_text(), body))
    print(f"results: {a.readme} written from {a.run}")
    tpl = pathlib.Path(a.review + ".in")
    if a.review:
        rows = load_rows(a.config)
        values = load_values(pathlib.Path(a.run) / "spec" / "values.csv")
        status = load_status(pathlib.Path(a.run) / "report.json")
        head = (f".. Written by `make results` (scripts/results.py) from {tpl} and the sign-off "
                f"run in {a.run}; edit the template, not this file.\n\n")
        pathlib.Path(a.review).write_text(head + fill(tpl.read_text(), rows, values, status))
        print(f"results: {a.review} written from {tpl}")


if __name__ == "__main__":
    sys.exit(main())
