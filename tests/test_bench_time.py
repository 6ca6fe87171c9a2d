"""Tests of scripts/bench_time.py on small made-up run folders."""
import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import bench_time as bt  # noqa: E402


def make_run(root, bench, run, start, end):
    d = root / "spec" / bench / run
    d.mkdir(parents=True)
    (d / "run.sp").write_text("* deck\n")
    (d / "run.log").write_text("log\n")
    os.utime(d / "run.sp", (start, start))
    os.utime(d / "run.log", (end, end))


def test_spans_add_up_per_bench(tmp_path):
    make_run(tmp_path, "noise", "tt", 1000, 1010)
    make_run(tmp_path, "noise", "ss_hot", 1000, 1030)
    make_run(tmp_path, "settle", "tt", 2000, 2005)
    secs = bt.bench_seconds(tmp_path)
    assert sorted(secs["noise"]) == [10, 30]
    assert secs["settle"] == [5]
    body, total = bt.table(secs)
    assert total == 45
    assert body.splitlines()[2].startswith("| noise | 2 | 40 | 30 |")


def test_missing_or_empty_run_fails(tmp_path):
    with pytest.raises(ValueError):
        bt.bench_seconds(tmp_path)
    (tmp_path / "spec" / "noise" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        bt.bench_seconds(tmp_path)


def test_splice_needs_both_markers():
    text = f"a\n{bt.BEGIN}\nold\n{bt.END}\nb\n"
    assert "new" in bt.splice(text, "new") and "old" not in bt.splice(text, "new")
    with pytest.raises(ValueError):
        bt.splice("no markers", "x")
