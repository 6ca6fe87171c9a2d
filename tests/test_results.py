"""Tests of scripts/results.py."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import results  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def test_worst_max_row_either_order():
    spec = {"max": 150}
    a = [("tt", 120.0, "schematic"), ("ff_hot", 140.0, "schematic")]
    assert results.worst(spec, a)[0] == "ff_hot"
    assert results.worst(spec, a[::-1])[0] == "ff_hot"


def test_worst_min_row_either_order():
    spec = {"min": 60}
    a = [("tt", 86.0, "x"), ("ff_hot", 84.0, "x")]
    assert results.worst(spec, a)[0] == "ff_hot"
    assert results.worst(spec, a[::-1])[0] == "ff_hot"


def test_margin_known_values():
    assert results.margin_pct({"max": 150}, 135.0) == pytest.approx(10.0)
    assert results.margin_pct({"min": 60}, 66.0) == pytest.approx(10.0)
    assert results.margin_pct({"max": 1.5}, 1.65) == pytest.approx(-10.0)


def test_table_from_case():
    rows = results.load_rows(CASES / "rows.toml")
    vals = results.load_values(CASES / "values.csv")
    t = results.table(rows, vals)
    assert "| noise_x12 | ≤ 150 | uV rms | 127 | 142.4 (ff_hot) | 5 % | schematic | met |" in t
    assert "| settle_x12 | ≤ 1.5 | us | 1.222 | 1.536 (ff_hot_chigh) | -2 % | schematic | missed |" in t
    assert "| pm_az | ≥ 60 | deg | — | — | — | — | no figure in this run |" in t


def test_garbled_value_fails(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\nnoise_x12,tt,abc,uV rms,schematic\n")
    with pytest.raises(ValueError):
        results.load_values(p)


def test_missing_header_fails(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,value\nnoise_x12,1\n")
    with pytest.raises(ValueError):
        results.load_values(p)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results.load_values(tmp_path / "none.csv")


def test_splice_needs_markers():
    with pytest.raises(ValueError):
        results.splice("no markers", "x")
    s = results.splice(f"a\n{results.BEGIN}\nold\n{results.END}\nb", "new")
    assert "new" in s and "old" not in s


def test_fill_tokens():
    rows = results.load_rows(CASES / "rows.toml")
    vals = results.load_values(CASES / "values.csv")
    out = results.fill("a {{noise_x12:tt}} b {{noise_x12:worst}}", rows, vals)
    assert out == "a 127 b 142.4 (ff_hot)"


def test_fill_missing_figure_fails():
    rows = results.load_rows(CASES / "rows.toml")
    vals = results.load_values(CASES / "values.csv")
    with pytest.raises(KeyError):
        results.fill("{{noise_x12:ss_cold}}", rows, vals)
    with pytest.raises(KeyError):
        results.fill("{{pm_az:tt}}", rows, vals)


def test_zero_bound_row_is_judged(tmp_path):
    rows = {"fails": {"max": 0, "unit": "cases"}}
    ok = results.table(rows, {"fails": [("tt", 0.0, "configured")]})
    bad = results.table(rows, {"fails": [("tt", 3.0, "configured")]})
    assert "| met |" in ok and "| missed |" in bad


def test_printed_reads_and_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise tt: x\ncg_uv_e = 6.708\nvn_e = 16.35\nother = 1\n")
    got = results.printed(log, ["cg_uv_e", "vn_e"])
    assert got == {"cg_uv_e": 6.708, "vn_e": 16.35}
    with pytest.raises(KeyError):
        results.printed(log, ["vn_chan_uv"])
