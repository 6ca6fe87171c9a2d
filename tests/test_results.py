"""Tests of scripts/results.py."""
import json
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


def _case():
    return (results.load_rows(CASES / "rows.toml"), results.load_values(CASES / "values.csv"),
            results.load_status(CASES / "report.json"))


def test_status_from_case():
    st = results.load_status(CASES / "report.json")
    assert st["noise_x12"] == ("met", "142.417 uV rms (at most 150) at ff_hot; 3 values from 127.03 to 142.42")
    assert st["settle_x12"][0] == "missed, pending: the OTA's second stage is not resized yet"
    assert st["pm_az"][0] == "missed"
    assert st["noise_x12_typ"] == ("missed (stretch)", "127.031 uV rms (at most 80) at tt")
    assert st["vaz"][0] == "reported"
    # the corners' own item is not a row
    assert "corners" not in st


def test_table_from_case():
    t = results.table(*_case())
    assert "| noise_x12 | ≤ 150 | uV rms | 127 | 142.4 (ff_hot) | 5 % | schematic | met |" in t
    assert ("| settle_x12 | ≤ 1.5 | us | 1.222 | 1.536 (ff_hot_chigh) | -2 % | schematic | "
            "missed, pending: the OTA's second stage is not resized yet |") in t
    assert ("| pm_az | ≥ 60 | deg | — | — | — | — | missed: 1 of 1 runs gave no value: at tt, "
            "no line 'pm_deg = number' was printed |") in t
    assert "| noise_x12_typ | ≤ 80 | uV rms | 127 | 127 (tt) | -59 % | schematic | missed (stretch) |" in t
    assert "| vaz | — | mV | 0.0238 | 0.0238 (tt) | — | schematic | reported |" in t


def _report(tmp_path, items, notes=()):
    p = tmp_path / "report.json"
    p.write_text(json.dumps({"verdict": "PASS",
                             "checks": {"spec": {"items": items, "notes": list(notes)}}}))
    return p


def test_status_is_the_reports_not_the_values(tmp_path):
    # values.csv puts settle_x12 over its limit; the report's word stands, both ways
    rows, vals, _ = _case()
    rows = {k: rows[k] for k in ("noise_x12", "settle_x12")}
    st = results.load_status(_report(tmp_path, [
        {"name": "noise_x12", "status": "fail", "text": "142 uV rms (at most 150) at ff_hot"},
        {"name": "settle_x12", "status": "pass", "text": "1.5 us (at most 1.5) at ff_hot_chigh"}]))
    t = results.table(rows, vals, st)
    assert "| 1.536 (ff_hot_chigh) | -2 % | schematic | met |" in t
    assert "| 142.4 (ff_hot) | 5 % | schematic | missed: 142 uV rms (at most 150) at ff_hot |" in t


def test_row_missing_from_report_fails(tmp_path):
    rows, vals, _ = _case()
    st = results.load_status(_report(tmp_path, [{"name": "noise_x12", "status": "pass", "text": "x"}]))
    with pytest.raises(KeyError, match="settle_x12"):
        results.table(rows, vals, st)


def test_row_unknown_to_config_fails(tmp_path):
    rows, vals, st = _case()
    st = dict(st, other=("met", "x"))
    with pytest.raises(KeyError, match="other"):
        results.table(rows, vals, st)


@pytest.mark.parametrize("item", [
    {"name": "noise_x12", "status": "n/a", "text": "x"},
    {"name": "noise_x12", "status": "open", "text": "x"},
    {"name": "noise_x12", "text": "x"},
    {"name": "noise_x12", "status": "pass", "text": "x", "pending": "met yet pending"}])
def test_unknown_status_fails(tmp_path, item):
    with pytest.raises(ValueError):
        results.load_status(_report(tmp_path, [item]))


@pytest.mark.parametrize("note", [
    "stretch row vaz, waived: 0.02 mV at tt",
    "stretch row vaz measured 0.02 mV"])
def test_unknown_stretch_note_fails(tmp_path, note):
    with pytest.raises(ValueError):
        results.load_status(_report(tmp_path, [], [note]))


def test_row_named_twice_fails(tmp_path):
    with pytest.raises(ValueError):
        results.load_status(_report(tmp_path, [{"name": "vaz", "status": "pass", "text": "x"}],
                                    ["stretch row vaz, measured: 0.02 mV (no limit) at tt"]))


def test_report_without_spec_check_fails(tmp_path):
    p = tmp_path / "report.json"
    p.write_text(json.dumps({"verdict": "ERROR", "checks": {}}))
    with pytest.raises(ValueError):
        results.load_status(p)
    with pytest.raises(FileNotFoundError):
        results.load_status(tmp_path / "none.json")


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
    rows, vals, st = _case()
    out = results.fill("a {{noise_x12:tt}} b {{noise_x12:worst}}", rows, vals, st)
    assert out == "a 127 b 142.4 (ff_hot)"
    out = results.fill("{{settle_x12:status}}; {{vaz:text}}", rows, vals, st)
    assert out == ("missed, pending: the OTA's second stage is not resized yet; "
                   "0.0238 mV (no limit) at tt; 2 values from 0.0222 to 0.0238")


def test_fill_missing_figure_fails():
    rows, vals, st = _case()
    with pytest.raises(KeyError):
        results.fill("{{noise_x12:ss_cold}}", rows, vals, st)
    with pytest.raises(KeyError):
        results.fill("{{pm_az:tt}}", rows, vals, st)
    with pytest.raises(KeyError):
        results.fill("{{ghost_x12:status}}", rows, vals, st)


def test_printed_reads_and_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise tt: x\ncg_uv_e = 6.708\nvn_e = 16.35\nother = 1\n")
    got = results.printed(log, ["cg_uv_e", "vn_e"])
    assert got == {"cg_uv_e": 6.708, "vn_e": 16.35}
    with pytest.raises(KeyError):
        results.printed(log, ["vn_chan_uv"])
