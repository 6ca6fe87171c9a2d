"""Tests of scripts/fpn.py."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import fpn  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def test_columns_sorted_and_stats():
    a = fpn.parse_columns((CASES / "model_fpn_cols.txt").read_text(), 3)
    assert list(a[:, 4] * 1e3) == pytest.approx([-2.0, 1.0, 1.0])
    s = fpn.stats(a)
    # before: -2, 1, 1 mV: rms about the mean sqrt(2) mV
    assert s["fpn_before_mv"] == pytest.approx(np.sqrt(2.0))
    assert s["worst_before_mv"] == pytest.approx(2.0)
    # after: -0.4, -0.6, 1.0 mV: the worst is column 2 with +1.0 mV, not the most negative
    assert s["worst_after_mv"] == pytest.approx(1.0)
    assert s["worst_col"] == 2
    # held values: column 0 holds 17 with the half step (16.5), columns 1 and 2 hold 15
    assert list(fpn.held(a)) == [16.5, 15.0, 15.0]
    assert (s["held_min"], s["held_max"], s["codeh"], s["sat"]) == (15.0, 16.5, 1, 1)
    assert s["fpn_before_pct"] == pytest.approx(np.sqrt(2.0) / 1200 * 100)
    assert s["gain_span_pct"] == pytest.approx(0.012 / 12.004 * 100)


def test_columns_missing_fails():
    with pytest.raises(ValueError, match="2 columns"):
        fpn.parse_columns((CASES / "model_fpn_cols_missing.txt").read_text(), 3)


def test_columns_without_codeh_fail():
    # a line of the old layout, code without codeh, is one value short
    text = "col 0 -2.0e-03 0 0 12.0 -2.0e-03 17 0 -0.4e-03\n"
    with pytest.raises(ValueError, match="column 0: bad line"):
        fpn.parse_columns(text, 1)


def test_columns_nan_fails():
    with pytest.raises(ValueError, match="column 1"):
        fpn.parse_columns((CASES / "model_fpn_cols_nan.txt").read_text(), 3)


def test_columns_pair_sample_k_with_sample_k():
    mm = np.array([[1.0, 12.0], [3.0, 12.0], [-1.0, 12.024]])
    comp = np.array([2.0, -2.0, 3.0])
    a = fpn.columns(mm, comp)
    assert a.shape == (3, 3)
    # deviations about the means, in V, each sample once and in order
    assert list(np.round(a[:, 0] * 1e3, 9)) == [0.0, 2.0, -2.0]
    assert list(np.round(a[:, 1] * 1e3, 9)) == [-1.0, 3.0, -2.0]
    assert a[2, 2] == pytest.approx(12.024 / 12.008 - 1)


def test_columns_comparator_offset_is_minus_the_trip_point():
    mm = np.array([[0.0, 12.0], [0.0, 12.0], [0.0, 12.0]])
    comp = np.array([3.0, 3.0, -6.0])          # trip points, mean 0
    a = fpn.columns(mm, comp)
    assert list(np.round(a[:, 1] * 1e3, 9)) == [-3.0, -3.0, 6.0]


def test_columns_unequal_samples_fail():
    # fewer comp samples than columns would need a draw with replacement
    with pytest.raises(ValueError, match="3 mismatch samples against 2"):
        fpn.columns(np.zeros((3, 2)), np.zeros(2))


def test_commit_names_the_head():
    rev, dirty = fpn.commit()
    assert len(rev) >= 7 and isinstance(dirty, bool)


def test_samples_in_seed_order_and_counted(tmp_path):
    for seed, v in [(20002, 2.0), (20010, 10.0), (20001, 1.0)]:
        d = tmp_path / f"tt_sample_{seed}"
        d.mkdir()
        (d / "run.log").write_text(f"offset_signed_mv = {v}\n")
    a = fpn.samples(tmp_path, ["offset_signed_mv"], 3)
    assert list(a[:, 0]) == [1.0, 2.0, 10.0]
    with pytest.raises(ValueError, match="3 sample runs"):
        fpn.samples(tmp_path, ["offset_signed_mv"], 4)
