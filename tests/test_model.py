"""Tests of the channel model: scripts/model_fit.py and rtl/coltrim_model.sv."""
import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as mb  # noqa: E402
import model_fit as mf  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


# ---- figures from a log
def test_figures_last_value_and_exponent():
    f = mf.figures((CASES / "model_log_ok.txt").read_text(), ["vn_amp_uv", "vn_az_uv", "g_x12"])
    assert f == {"vn_amp_uv": 91.5, "vn_az_uv": pytest.approx(48.107), "g_x12": 11.981}


def test_figures_missing_fails():
    with pytest.raises(ValueError, match="vn_az_uv"):
        mf.figures((CASES / "model_log_missing.txt").read_text(), ["vn_amp_uv", "vn_az_uv"])


def test_figures_nan_fails():
    with pytest.raises(ValueError, match="not a number"):
        mf.figures((CASES / "model_log_nan.txt").read_text(), ["vn_amp_uv"])


# ---- the settling law and its fit
def test_settle_time_known_values():
    # a step far below slew tau: tau ln(step / band), the tanh near zero being linear
    assert mf.settle_time(1e-2, 1e9, 100e-9, 1e-5) == pytest.approx(100e-9 * math.log(1000),
                                                                     rel=1e-6)
    # the tanh law's closed form: tau ln(sinh(1 V / a) / sinh(1 mV / a)), a = slew tau = 0.4 V
    a = 4e6 * 100e-9
    assert mf.settle_time(1.0, 4e6, 100e-9, 1e-3) == pytest.approx(
        100e-9 * math.log(math.sinh(1.0 / a) / math.sinh(1e-3 / a)))
    # a large step: slewing at slew, then the tail
    # a large step: about slewing at slew, then the tail (tanh(1 V / a) is 0.987, not 1)
    assert mf.settle_time(10.0, 4e6, 100e-9, 1e-3) == pytest.approx(
        (10.0 - 1.0) / 4e6 + mf.settle_time(1.0, 4e6, 100e-9, 1e-3), rel=1e-3)
    # the sign of the step does not matter
    assert mf.settle_time(-1.0, 4e6, 100e-9, 1e-3) == mf.settle_time(1.0, 4e6, 100e-9, 1e-3)


def test_settle_is_continuous_and_slews_below_slew():
    t = np.linspace(0, 2e-6, 200001)
    v = mf.settle(t, 0.9, 1.9, 4e6, 100e-9)
    slope = np.diff(v) / 1e-11
    # the steepest slope is slew tanh(1 V / (slew tau)), at the start
    assert np.max(slope) == pytest.approx(4e6 * math.tanh(1.0 / 0.4), rel=1e-3)
    assert v[0] == 0.9 and v[-1] == pytest.approx(1.9, abs=1e-4)


def test_settle_obeys_its_law():
    # dv/dt = slew tanh((vf - v) / (slew tau)) at every point, either sign
    t = np.linspace(0, 1e-6, 200001)
    for vs, vf in [(0.9, 1.9), (1.9, 0.9), (0.9, 0.92)]:
        v = mf.settle(t, vs, vf, 4e6, 100e-9)
        dv = np.gradient(v, t)
        law = 4e6 * np.tanh((vf - v) / 0.4)
        assert np.max(np.abs(dv[10:-10] - law[10:-10])) < 1e-3 * 4e6


@pytest.mark.parametrize("vs, vf", [(0.9, 1.9), (1.9, 0.9)])
def test_fit_step_recovers_slew_and_tau(vs, vf):
    t = np.arange(0, 3e-6, 1e-9)
    t_step = 0.5e-6
    v = mf.settle(t - t_step - 7e-9, vs, vf, 4e6, 100e-9)
    f = mf.fit_step(t, v, t_step)
    assert f["tau"] == pytest.approx(100e-9, rel=0.01)
    assert f["slew"] == pytest.approx(4e6, rel=0.02)
    assert f["delay"] == pytest.approx(7e-9, abs=2e-9)


def test_fit_step_too_small_fails():
    t = np.arange(0, 3e-6, 1e-9)
    v = mf.settle(t - 0.5e-6, 0.9, 0.95, 4e6, 100e-9)
    with pytest.raises(ValueError, match="too small"):
        mf.fit_step(t, v, 0.5e-6)


def test_fit_step_nan_fails():
    t = np.arange(0, 3e-6, 1e-9)
    v = mf.settle(t - 0.5e-6, 0.9, 1.9, 4e6, 100e-9)
    v[1200] = np.nan
    with pytest.raises(ValueError):
        mf.fit_step(t, v, 0.5e-6)


# ---- agreement
def test_agreement_worst_in_both_orders():
    a, b = [0.9, 1.5, 2.1], [0.9005, 1.497, 2.1012]
    assert mf.agreement_mv(a, b) == pytest.approx(3.0)
    assert mf.agreement_mv(b, a) == pytest.approx(3.0)
    assert mf.agreement_mv(a[::-1], b[::-1]) == pytest.approx(3.0)


def test_agreement_bad_inputs_fail():
    with pytest.raises(ValueError):
        mf.agreement_mv([0.9, 1.2], [0.9])
    with pytest.raises(ValueError):
        mf.agreement_mv([], [])
    with pytest.raises(ValueError):
        mf.agreement_mv([0.9, float("nan")], [0.9, 1.2])


def test_at_outside_run_fails():
    with pytest.raises(ValueError):
        mf.at([0.0, 1e-6], [0.0, 1.0], 2e-6)


# ---- the SystemVerilog model in Icarus, ideal defaults
@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    d = tmp_path_factory.mktemp("model")
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(d / "t.vvp"),
                    str(CASES / "model_tb.sv"), str(ROOT / "rtl/coltrim_model.sv")], check=True)
    p = subprocess.run(["vvp", "-n", str(d / "t.vvp")], capture_output=True, text=True, check=True)
    return p.stdout


def val(log, name):
    m = re.search(rf"^{name} ([-\d.]+)$", log, re.M)
    assert m, f"{name} not printed"
    return float(m.group(1))


def test_model_levels(model_run):
    assert val(model_run, "dark") == pytest.approx(0.902, abs=1e-6)
    assert val(model_run, "code17") == pytest.approx(0.9004, abs=1e-6)
    assert val(model_run, "half") == pytest.approx(0.8996, abs=1e-6)
    # the stage inverts: light (vin < 0) moves out up by G |vin|
    assert val(model_run, "lit") == pytest.approx(1.902, abs=1e-5)
    assert val(model_run, "static") == pytest.approx(1.902, abs=1e-9)
    assert val(model_run, "x2") == pytest.approx(0.902 + 2.0 / 12, abs=1e-5)


def test_model_settles_by_its_law(model_run):
    # from 0.8996 V to 1.902 V at slew 10 V/us and tau 100 ns (a = slew tau = 1 V): after one
    # tau the tanh law leaves a asinh(sinh(e0 / a) / e); the port is refreshed every ns, so it
    # may be one ns old (about 4 mV/ns there)
    e0, a = 1.902 - 0.8996, 10e6 * 100e-9
    want = 1.902 - a * math.asinh(math.sinh(e0 / a) * math.exp(-1))
    assert val(model_run, "t100x") == pytest.approx(want, abs=1e-6)
    assert val(model_run, "t100") == pytest.approx(want, abs=5e-3)


def test_model_comparator_swap_and_delay(model_run):
    got = re.findall(r"^cmp (\d) (\d)$", model_run, re.M)
    # out 0.4 mV above vdark, then 1.2 mV below; swap exchanges the inputs
    assert got == [("0", "1"), ("1", "0"), ("0", "0"), ("1", "1")]
    early = re.findall(r"^cmp_early (\d) (\d)$", model_run, re.M)
    # 10 ns after the strobe (t_dec 30 ns) cmp still holds the previous decision
    assert [e[1] for e in early] == ["0", "1", "0", "0"]


def test_equiv_tau_of_a_first_order_step():
    t = np.arange(0, 2e-6, 0.5e-9)
    v = mf.settle(t - 0.5e-6, 1.9, 0.9, 1e9, 50e-9)
    assert mf.equiv_tau(t, v, 0.5e-6) == pytest.approx(50e-9, rel=0.02)


def test_equiv_tau_unsettled_fails():
    t = np.arange(0, 2e-6, 0.5e-9)
    v = np.where(t < 0.5e-6, 0.9, 1.9 + 0.1 * np.sin(t * 1e7))
    with pytest.raises(ValueError):
        mf.equiv_tau(t, v, 0.5e-6)


# ---- the model's load(): every fitted name, the banks the ctrl never drives from the fitted four
PARAMS = {"a0": 1e9, "beta": 0.0675, "cin_cf_000": 2.002, "cin_cf_001": 4.001,
          "cin_cf_011": 7.996, "cin_cf_111": 11.993, "tau": 1e-7, "tau_az": 5e-8, "slew": 4e6,
          "v_az": 0.0, "vos_u": 0.0, "w0": 1.6e-3, "w1": 3.2e-3, "w2": 6.4e-3, "w3": 12.8e-3,
          "w4": 25.6e-3, "w_half": 0.8e-3, "vos_c": 0.0, "sig_c": 0.0, "sig_az": 0.0,
          "sig_amp": 0.0, "t_dec": 15e-9}


@pytest.fixture(scope="module")
def load_vvp(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    d = tmp_path_factory.mktemp("load")
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(d / "t.vvp"),
                    str(CASES / "model_load_tb.sv"), str(ROOT / "rtl/coltrim_model.sv")],
                   check=True)
    return d


def run_load(d, params):
    f = d / "p.txt"
    f.write_text("".join(f"{k} {v:.9e}\n" for k, v in params.items()))
    return subprocess.run(["vvp", "-n", str(d / "t.vvp"), f"+params={f}"], capture_output=True,
                          text=True)


def test_load_sets_the_fitted_ratios(load_vvp):
    p = run_load(load_vvp, PARAMS)
    assert p.returncode == 0, p.stdout + p.stderr
    g = {int(k): float(v) for k, v in re.findall(r"^g(\d) ([-\d.]+)$", p.stdout, re.M)}
    assert g[0] == pytest.approx(2.002, abs=1e-5) and g[7] == pytest.approx(11.993, abs=1e-5)
    # bank 010 is A + C: 000 + (011 - 001); 100 is A + D: 000 + (111 - 011)
    assert g[2] == pytest.approx(2.002 + 7.996 - 4.001, abs=1e-5)
    assert g[4] == pytest.approx(2.002 + 11.993 - 7.996, abs=1e-5)


@pytest.mark.parametrize("name", ["cin_cf_011", "a0", "w_half"])
def test_load_without_a_fitted_name_fails(load_vvp, name):
    p = run_load(load_vvp, {k: v for k, v in PARAMS.items() if k != name})
    assert p.returncode != 0 or "FATAL" in p.stdout + p.stderr
    assert f"has no {name}" in p.stdout + p.stderr


# ---- the bench's reads and bounds
def test_settled_read_passes_a_flat_tail_and_fails_a_moving_one():
    t = np.arange(0, 4e-6, 1e-9)
    v = mf.settle(t - 1e-6, 0.9, 0.926, 1e9, 100e-9)
    assert mb.settled(t, v, 3.99e-6) == pytest.approx(0.926, abs=1e-7)
    mb.BROKEN.clear()
    mb.settled(t, v, 1.9e-6)
    assert len(mb.BROKEN) == 1 and mb.BROKEN[0].startswith("read at")
    mb.BROKEN.clear()


def test_bound_counts_outside_and_fails_on_nan():
    mb.BROKEN.clear()
    assert mb.bound("w0", 1.62e-3, 1.60e-3, 0.97, 1.03) == pytest.approx(1.0125)
    assert mb.BROKEN == []
    assert mb.bound("w_half", -0.7e-3, 0.82e-3, 0.9, 1.1) == pytest.approx(-0.7 / 0.82)
    assert mb.BROKEN == ["w_half"]
    mb.BROKEN.clear()
    with pytest.raises(ValueError, match="not a number"):
        mb.bound("tau", float("nan"), 1e-7, 0.7, 1.3)


def test_events_reference_col_where_az_falls():
    t = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    col = np.array([1.8, 1.8, 1.7, 1.7, 1.6])
    az = [(0.0, 1), (1e-6, 0), (2.5e-6, 1), (3e-6, 0)]
    grid, text = mb.events(t, col, 4e-6, az)
    vin = {round(float(x) * 1e9): float(v) for x, v in re.findall(r"^vin (\S+) (\S+)$", text,
                                                                   re.M)}
    assert vin[0] == pytest.approx(0.0) and vin[2000] == pytest.approx(-0.1)
    # in the second AZ, and after it, against col where it falls (1.7 V)
    assert vin[2600] == pytest.approx(0.0) and vin[4000] == pytest.approx(-0.1)
    assert text.count("read ") == grid.size


def test_band_exit_and_peak_slope_of_a_known_step():
    t = np.arange(0, 3e-6, 1e-9)
    v = mf.settle(t - 0.5e-6, 0.9, 1.9, 4e6, 100e-9)
    assert mf.band_exit(t, v, 0.5e-6, 1e-3) == pytest.approx(
        mf.settle_time(1.0, 4e6, 100e-9, 1e-3), abs=2e-9)
    # the tanh law's steepest slope, at the start: slew tanh(1 V / (slew tau))
    assert mf.peak_slope(t, v, 10e-9) == pytest.approx(4e6 * math.tanh(1.0 / 0.4), rel=2e-3)
    with pytest.raises(ValueError, match="does not settle"):
        mf.band_exit(t[:700], v[:700], 0.5e-6, 1e-3)


def test_rescore_of_an_unknown_name_fails(tmp_path):
    (tmp_path / "model_params.txt").write_text("tau 1.0e-07\n")
    with pytest.raises(ValueError, match="no fitted taux"):
        mb.rescore(tmp_path, ["taux=1.5"])
