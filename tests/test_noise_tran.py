"""Tests of the noise estimate's transient check (scripts/noise_tran.py) and its decks."""
import pathlib
import re
import sys

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import noise_tran as nt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
NOISE = (ROOT / "benches/noise.sp").read_text()
TRAN = (ROOT / "benches/noise_tran.sp").read_text()


def write_raw(path, names, data, flags="real", points=None):
    """A binary rawfile as ngspice writes one (header, then doubles point by point)."""
    npt = data.shape[0] if points is None else points
    head = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves",
            f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {npt}", "Variables:"]
    head += [f"\t{j}\t{n}\tvoltage^2-density" for j, n in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


def test_read_raw_and_totals(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise.m.xa.m1", "onoise.m.xa.m1.id",
             "onoise.m.xa.m1.1overf", "onoise.m.xb.m2"]
    data = np.arange(24, dtype=float).reshape(4, 6)
    write_raw(tmp_path / "a.raw", names, data)
    r = nt.read_raw(tmp_path / "a.raw")
    assert list(r) == names
    assert np.array_equal(r["onoise.m.xa.m1.id"], data[:, 3])
    assert sorted(nt.device_totals(r)) == ["m.xa.m1", "m.xb.m2"]


def test_read_raw_refuses_short_and_complex(tmp_path):
    write_raw(tmp_path / "s.raw", ["frequency", "onoise_spectrum"], np.ones((3, 2)), points=4)
    with pytest.raises(nt.CheckError):
        nt.read_raw(tmp_path / "s.raw")
    write_raw(tmp_path / "c.raw", ["frequency", "onoise_spectrum"], np.ones((3, 2)),
              flags="complex")
    with pytest.raises(nt.CheckError):
        nt.read_raw(tmp_path / "c.raw")
    (tmp_path / "t.raw").write_text("Title: ascii\nValues:\n")
    with pytest.raises(nt.CheckError):
        nt.read_raw(tmp_path / "t.raw")


LISTING = """\
  2569 : m.xpix.xsf.msky130_fd_pr__nfet_g5v0d10v5 vdda xpix.fd xpix.sfo 0 xpix.xsf:nhv_model l= 1
  2569 : m.xsink.xmd.msky130_fd_pr__nfet_g5v0d10v5 xsink.di nbias 0 0 xsink.xmd:nhv_model l= 4
  2569 : m.xsink.xms.msky130_fd_pr__nfet_g5v0d10v5 xsink.nsd nbias 0 0 xsink.xms:nhv_model l= 4
  8369 : r.xsink.rtie ibias nbias sky130_fd_pr__res_generic_m1 w=0.5 l=0.5
  2569 : m.xcore.x4.msky130_fd_pr__pfet_g5v0d10v5 xcore.xota_tail inp xcore.xota_f1 xcore.xota_tail m
  2569 : m.xcore.x0.msky130_fd_pr__nfet_g5v0d10v5 xcore.xota_f2 nbias 0 0 m
  2569 : m.xcore.x5.msky130_fd_pr__nfet_g5v0d10v5 xcore.xcap_pd bank2 col 0 m
  2569 : m.xcore.x2.msky130_fd_pr__nfet_g5v0d10v5 xcore.xtrim_b1 d1b vtriml 0 m
  2569 : m.xcore.x19.msky130_fd_pr__nfet_g5v0d10v5 xcore.x az out 0 m
  2569 : m.xcore.xota.xmp1.msky130_fd_pr__pfet_g5v0d10v5 xcore.xota.f1 inp xcore.xota.tail x m
  2569 : m.xcore.xcap.xsbn.msky130_fd_pr__nfet_g5v0d10v5 xcore.xcap.pb bank0 col 0 m
  2569 : m.xcomp.xt1n.msky130_fd_pr__nfet_g5v0d10v5 out xcomp.e0 xcomp.inp 0 m
"""


def test_groups_by_bench_part_and_nets():
    nodes = nt.listing_nodes(LISTING)
    assert "r.xsink.rtie" not in nodes
    assert nodes["m.xcore.x19.msky130_fd_pr__nfet_g5v0d10v5"] == ["xcore.x", "az", "out", "0"]
    want = {"m.xpix.xsf": "col", "m.xsink.xmd": "nb", "m.xsink.xms": "col",
            "m.xcore.x4": "ota", "m.xcore.x0": "ota", "m.xcore.x5": "col", "m.xcore.x2": "col",
            "m.xcore.x19": "other", "m.xcore.xota.xmp1": "ota", "m.xcore.xcap.xsbn": "col",
            "m.xcomp.xt1n": "other"}
    got = {re.sub(r"\.msky130.*", "", d): nt.group_of(d, n) for d, n in nodes.items()}
    assert got == want


def test_grouped_puts_the_remainder_on_col_and_needs_every_device():
    f = np.array([1.0, 2.0])
    raw = {"frequency": f, "onoise_spectrum": np.array([10.0, 10.0]),
           "onoise.m.xcore.x4.msky130_fd_pr__pfet_g5v0d10v5": np.array([3.0, 4.0]),
           "onoise.m.xpix.xsf.msky130_fd_pr__nfet_g5v0d10v5": np.array([5.0, 5.0])}
    nodes = nt.listing_nodes(LISTING)
    g, rest = nt.grouped(raw, nodes)
    assert np.allclose(g["ota"], [3, 4]) and np.allclose(g["col"], [7, 6])
    assert np.allclose(rest, [2, 1]) and np.allclose(g["nb"], 0)
    raw["onoise.m.xnew.m9"] = np.array([1.0, 1.0])
    with pytest.raises(nt.CheckError):
        nt.grouped(raw, nodes)


def test_terms_of_flat_densities():
    tcds, g, ron, cin = 2.6e-6, 12.0, 3e3, 3.6e-12
    fc = 0.5 / tcds
    fl = np.linspace(1, fc, 20001)
    fh = np.linspace(fc, 1e8, 20001)
    s = 1e-16
    cds, smp, az = nt.terms((fl, s + 0 * fl), (fh, s + 0 * fh), (fh, s + 0 * fh), g, ron, cin,
                            tcds)
    # int_0^fc 4 sin^2(pi f T) df = 2 fc - sin(2 pi fc T)/(pi T) = 2 fc at f_c = 1/(2T)
    assert cds == pytest.approx(2 * (fc - 1) * s / g ** 2, rel=1e-4)
    assert smp == pytest.approx((1e8 - fc) * s / g ** 2, rel=1e-9)
    assert az == pytest.approx(s / (2 * np.pi * ron * cin) ** 2 * (1 / fc - 1e-8), rel=1e-3)


def test_shaped_noise_has_the_density():
    dt, n = 2.5e-9, 2 ** 18
    rng = np.random.default_rng(1)

    def dens(f):
        return 1e-16 * (1 + 1e5 / f) * nt.band(f)
    x = nt.shaped(dens, n, dt, rng)
    assert abs(np.mean(x)) < 1e-12
    f, p = signal.welch(x, fs=1 / dt, nperseg=4096)
    want = dens(f[1:]) / np.sinc(f[1:] * dt) ** 2
    mid = (f[1:] > 1e6) & (f[1:] < 5e7)
    assert np.median(p[1:][mid] / want[mid]) == pytest.approx(1, abs=0.05)
    # total power: the density's integral over the sampled band
    ff = np.fft.rfftfreq(n, dt)[1:]
    assert np.var(x) == pytest.approx(np.sum(dens(ff) / np.sinc(ff * dt) ** 2) / (n * dt),
                                      rel=0.02)


def test_shaped_noise_repeats_with_its_seed():
    def dens(f):
        return 1e-16 + 0 * f
    a = nt.shaped(dens, 1024, 1e-9, np.random.default_rng(nt.SEED))
    b = nt.shaped(dens, 1024, 1e-9, np.random.default_rng(nt.SEED))
    assert np.array_equal(a, b)


def test_rms_and_its_uncertainty():
    y = np.random.default_rng(3).normal(5.0, 2.0, 800)
    r, e = nt.rms_err(y)
    assert e == pytest.approx(r / np.sqrt(2 * 799))
    assert abs(r - 2.0) < 3 * e
    assert nt.rms_err(np.array([1.0, -1.0, 1.0, -1.0]))[0] == pytest.approx(np.sqrt(4 / 3))


def test_loglog_refuses_non_positive():
    assert nt.loglog(np.array([1.0, 100.0]), np.array([1.0, 100.0]), np.array([10.0]))[0] == \
        pytest.approx(10.0)
    with pytest.raises(nt.CheckError):
        nt.loglog(np.array([1.0, 2.0]), np.array([1.0, 0.0]), np.array([1.5]))


def test_figures_need_every_name():
    log = "vn_in_uv = 108.2\nx = 1\nvn_az_uv = nan\n"
    assert nt.figures(log, ["vn_in_uv"]) == {"vn_in_uv": 108.2}
    with pytest.raises(nt.CheckError):
        nt.figures(log, ["vn_in_uv", "vn_az_uv"])
    with pytest.raises(nt.CheckError):
        nt.figures(log, ["vn_smp_uv"])


def test_readout_timing():
    p = nt.readout_params((ROOT / "benches/include/readout.spice").read_text())
    assert p["trow"] == pytest.approx(3.7e-6) and p["tcds"] == pytest.approx(2.6e-6)
    assert p["tsmp"] - p["t0row"] == pytest.approx(p["tcds"])
    with pytest.raises(nt.CheckError):
        nt.readout_params(".param trow = 3.7u\n")


def test_deck_takes_the_corner_header_and_netlist():
    text = nt.deck(ROOT / "benches/noise_tran.sp", "/h/header.spice", "/h/cells.spice")
    lines = text.splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert not re.search(r"(?m)^\.lib|^\.include cells/", text)
    assert f".include {ROOT}/benches/include/readout.spice" in text
    assert ".include noise_tran_src.spice" in text


def element_nodes(text, name):
    m = re.search(rf"(?m)^{name}\s+(\S+)\s+(\S+)", text)
    assert m, name
    return m.group(1), m.group(2)


def test_transient_sources_sit_where_noise_sp_takes_their_transfers():
    """The filesource's columns, in SOURCE's order, drive the nodes of the elements whose AC
    drive gave each transfer file (a column order that once put the OTA's input-referred volts
    on nbias as amperes)."""
    m = re.search(r"(?m)^ansrc\s+\[(.*)\]\s+nsrc", TRAN)
    ports = re.findall(r"%(vd|id)\((\S+) (\S+)\)", m.group(1))
    assert len(ports) == len(nt.SOURCE)
    for (kind, a, b), src in zip(ports, nt.SOURCE.values()):
        el = nt.ELEMENT[src]
        assert (a, b) == element_nodes(NOISE, el)
        assert kind == {"v": "vd", "i": "id"}[el[0]]
        for phase in ("az", "amp"):
            assert re.search(rf"alter {el} acmag=1\n(?:.*\n){{1,2}}.*\n\s*wrdata "
                             rf"noise_tr_{phase}_{src}\.txt", NOISE), (el, phase)


def test_noise_sp_prints_the_terms_apart():
    printed = set(re.findall(r'echo "(\w+) = ', NOISE))
    for name in nt.FIGS + ["vn_amp_uv", "vn_chan_uv", "cg_uv_e", "vn_e", "n_explicit",
                           "c_sigma_pf"]:
        assert name in printed
    # one bad point voids the figure: the error branch prints none
    assert re.search(r"if nbad gt 0\n\s*echo \"Error: noise.sp", NOISE)
