"""Tests of the datasheet generator (scripts/datasheet.py)."""
import json
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402
import results  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_folder_names():
    assert datasheet.folder("tt") == "tt"
    assert datasheet.folder("ss_cold vdd=3.0") == "ss_cold_vdd_3.0"


def test_figures_reads_last_and_skips_words(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("t1                  =  3.062867e-06\nfoo = bar\nt1 = 4e-06\npm_deg = 78.9\n")
    f = datasheet.figures(log)
    assert f == {"t1": 4e-06, "pm_deg": 78.9}
    with pytest.raises(KeyError):
        datasheet.need(f, ["t1", "fu_mhz"], log)


def test_columns_refuses_nan_and_short(tmp_path):
    p = tmp_path / "a.txt"
    p.write_text("1 2\n2 3\n3 nan\n")
    with pytest.raises(ValueError):
        datasheet.columns(p, 2)
    p.write_text("1 2\n2 3\n")
    with pytest.raises(ValueError):
        datasheet.columns(p, 2)
    p.write_text("1 2\n2 3\n3 4\n")
    assert datasheet.columns(p, 2).shape == (3, 2)


def test_printed_table_keeps_full_rows_only(tmp_path):
    p = tmp_path / "inl_points.txt"
    p.write_text("  title\n----\nIndex   time            col_v           out_v           err_v\n----\n"
                 "0\t0.0\t1.5\t0.9\t1e-4\n1\t1e-9\t1.4\t1.0\t-2e-5\n2\t2e-9\t1.3\t1.1\t3e-5\n"
                 "3\t3e-9\t\t\t\n4\t4e-9\n")
    t = datasheet.printed_table(p)
    assert list(t) == ["time", "col_v", "out_v", "err_v"]
    np.testing.assert_allclose(t["out_v"], [0.9, 1.0, 1.1])
    np.testing.assert_allclose(t["err_v"], [1e-4, -2e-5, 3e-5])
    p.write_text("no header\n0 1 2\n")
    with pytest.raises(ValueError):
        datasheet.printed_table(p)


def test_fill_needs_every_token():
    assert datasheet.fill("a {{x}} b", {"x": "1"}) == "a 1 b"
    with pytest.raises(KeyError):
        datasheet.fill("a {{x}} {{y}}", {"x": "1"})


def test_netlist_from(tmp_path):
    d = tmp_path / "spec" / "settle" / "tt"
    d.mkdir(parents=True)
    (d / "cells.spice").write_text("* The cells of bench settle\n* core, extracted by Magic\n"
                                   ".subckt core a b\n.ends\n* csink\n.subckt csink a\n.ends\n")
    assert datasheet.netlist_from(tmp_path, "settle", "tt") == "extracted core, schematic blocks"
    (d / "cells.spice").write_text("* The cells of bench comp\n* comp\n.subckt comp a\n.ends\n")
    assert datasheet.netlist_from(tmp_path, "settle", "tt") == "schematic"
    assert datasheet.netlist_from(tmp_path, "model", "tt").startswith("model")
    with pytest.raises(FileNotFoundError):
        datasheet.netlist_from(tmp_path, "noise", "tt")


def _settle_run(tmp, where, t_settle_us, tau):
    """A synthetic 1 V step: TX falls at 2 us, out = 1.9 - exp(-t/tau)."""
    d = tmp / "spec" / "settle" / where
    d.mkdir(parents=True)
    t = np.linspace(0, 6e-6, 3001)
    v = np.where(t < 2e-6, 0.9, 1.9 - np.exp(-(t - 2e-6) / tau))
    np.savetxt(d / "settle_out.txt", np.column_stack([t, v]))
    (d / "run.log").write_text(f"t1 = {2e-6 + t_settle_us * 1e-6}\nt_settle_us = {t_settle_us}\n")
    (d / "cells.spice").write_text("* core, extracted by Magic\n")


def test_settle_plot_picks_the_worst_corner(tmp_path):
    # unequal values in both orders: the slower corner is named whichever comes first
    for order in (("ss_hot", 1.3, "ff_hot", 1.1), ("ff_hot", 1.1, "ss_hot", 1.3)):
        run = tmp_path / order[0]
        _settle_run(run, "tt", 1.0, 140e-9)
        _settle_run(run, order[0], order[1], 180e-9)
        _settle_run(run, order[2], order[3], 180e-9)
        values = {"settle_x12": [("tt", 1.0, "s"), (order[0], order[1], "s"),
                                 (order[2], order[3], "s")]}
        used = datasheet.plot_settle(run, values, run / "s.png")
        assert used == ["spec/settle/tt", "spec/settle/ss_hot"]
        assert (run / "s.png").stat().st_size > 5000


def test_loop_plot_picks_the_least_margin(tmp_path):
    for bench, vals in (("pm_az", [("tt", 79.0), ("ff_hot", 76.4)]),
                        ("pm_x2", [("ff_hot", 87.3), ("tt", 87.8)])):
        for where, pm in vals:
            d = tmp_path / "spec" / bench / where
            d.mkdir(parents=True)
            f = np.logspace(1, 9, 50)
            t = 1e4 / (1 + 1j * f / 1e3) / (1 + 1j * f / 5e7)
            np.savetxt(d / "loop_gain.txt",
                       np.column_stack([f, abs(t), f, np.degrees(np.unwrap(np.angle(t)))]))
            (d / "run.log").write_text(f"pm_deg = {pm}\n")
    values = {"pm_az": [("tt", 79.0, "s"), ("ff_hot", 76.4, "s")],
              "pm_x2": [("ff_hot", 87.3, "s"), ("tt", 87.8, "s")]}
    used = datasheet.plot_loop(tmp_path, values, tmp_path / "l.png")
    assert used == ["spec/pm_az/ff_hot", "spec/pm_x2/ff_hot"]


def test_missing_run_folder_fails(tmp_path):
    values = {"settle_x12": [("tt", 1.0, "s")]}
    with pytest.raises(FileNotFoundError):
        datasheet.plot_settle(tmp_path, values, tmp_path / "s.png")
    with pytest.raises(KeyError):
        datasheet.plot_settle(tmp_path, {}, tmp_path / "s.png")


def test_corners_table_from_the_lock():
    t = datasheet.corners_table(ROOT / "signoff" / "coltrimamp.limits.toml")
    assert "| ss_cold | ss | 2.97 V | 1.62 V | -20 C | high, high |" in t
    assert t.count("\n") == 6


def test_results_table_marks_a_miss(tmp_path):
    spec = tmp_path / "spec"
    (spec / "settle" / "ss_hot").mkdir(parents=True)
    (spec / "settle" / "ss_hot" / "cells.spice").write_text("* core, extracted by Magic\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "settle_x12,tt,1.0,us,schematic\n"
                                     "settle_x12,ss_hot,1.6,us,schematic\n")
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"status": "fail", "items": [
        {"name": "settle_x12", "status": "fail", "text": "1.6 us (at most 1.5) at ss_hot"}],
        "notes": []}}}))
    t = datasheet.results_table(ROOT / "signoff" / "coltrimamp.toml", tmp_path)
    line = [l for l in t.splitlines() if l.startswith("| settle_x12")][0]
    assert "**missed**" in line and "1.6 (ss_hot)" in line and "spec/settle/ss_hot" in line
    assert "-7 %" in line


def test_results_table_needs_the_sign_offs_status(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nsettle_x12,tt,1.0,us,schematic\n")
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"status": "pass",
                                                                          "items": [], "notes": []}}}))
    with pytest.raises(ValueError):
        datasheet.results_table(ROOT / "signoff" / "coltrimamp.toml", tmp_path)


def test_strip_title_demotes_and_drops_the_generated_line():
    md = "Generated by make fpn on a day; do not edit.\n\n# Column FPN\n\nText ![x](doc/a.png)\n## Sub\n"
    assert datasheet.strip_title(md) == "Text ![x](a.png)\n### Sub"
    assert datasheet.strip_title("# T\n\nBody\n") == "Body"
