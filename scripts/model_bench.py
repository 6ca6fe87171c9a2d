#!/usr/bin/env python3
"""Model bench: fit, bounds, agreement."""
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_fit as mf  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
REF = 16
VCM = 0.9                 # core_bench.spice
US = 1e-6
BANKS = {"x2": "000", "x4": "001", "x8": "011", "x12": "111"}

# ---- fit run (x12, col driven): AZ, then trim codes held H each, read at the end of each hold
T_AZ = 1.0 * US
H = 3.0 * US              # 26 mV to 5 uV / 0.3 us needs 2.9 us at tau 315 ns (ota_tail_slip)
CODES = [(REF, 0), (17, 0), (18, 0), (20, 0), (24, 0), (REF, 0), (0, 0), (REF, 1), (REF, 0)]
T_STEP = T_AZ + len(CODES) * H   # col steps DCOL_X12: about 1 V up at out
HS = 5.0 * US             # a 1 V step settles to 5 uV / 0.3 us in about 4 us at tau 315 ns
T_AZ2 = T_STEP + HS       # az rises: out relaxes to vcm + v_az
T_END = T_AZ2 + 1.5 * US
COL0 = 1.8
# col steps for about 1 V at out (stimulus only: the fit uses the step that was driven)
DCOL = {"x2": -0.5, "x4": -0.25, "x8": -0.125, "x12": -1.0 / 12}

# ---- gains run (col driven): per gain, AZ TA, hold HG, col step, hold HS
TA = 1.0 * US
HG = 2.5 * US
T_GAIN = TA + HG + HS     # one gain's share of the run

# ---- settled reads: out moved at most SETTLE_DV in the SETTLE_DT before the read. For an
# exponential tail that leaves at most SETTLE_DV / (exp(SETTLE_DT / tau) - 1): 0.25 uV at
# tau 100 ns, 3 uV at 315 ns, a five-hundredth of the smallest trim step.
SETTLE_DT = 0.3 * US
SETTLE_DV = 5e-6

# ---- agreement runs: packets 1 us apart from 2 us, levels read 50 ns before the next; at x12
# a second AZ and a packet for about 1 V at out, read early and to its settling
QSTEP = 0.615             # fC a packet at x12, about 0.3 V at out (inl.sp: 0.205 for 0.1 V)
QBIG = 2.05               # fC, about 1 V at out at x12
T_AZ_AGREE = 0.9 * US           # readout.spice's t0row
T_READ = [(1.95 + k) * US for k in range(5)]
T_AZB = (6.0 * US, 7.0 * US)     # the second AZ
T_BIG = 8.0 * US                 # the big packet starts
T_BIG_END = 12.0 * US            # its final value
T_EARLY = [0.3 * US, 0.4 * US]       # early reads after T_BIG
GRID = 2e-9                      # the model is driven and read on this grid

# ---- bounds of each fitted value against its block run. The block runs (ac_deck) are the OTA's
# open loop inside the core (A0), the capacitances on x in amplify (Cin at each gain, Cf, all of
# x, the trim units) and the small-signal bandwidths of the closed loop at x12 and of the AZ loop.
# A0 and beta = Cf / C_Sigma are taken from them; the rest is fitted from the transient reads and
# must lie near what the block run predicts. At the five corners (signoff sim model, 2026-12-23)
# the fits lay within 0.07 % (Cin/Cf: the gain over a 1 V step against the small-signal ratio,
# the MIM's and junctions' voltage dependence), 0.01 % (trim weights, half step), 0.984 to 0.992
# (tau: the non-dominant poles), 1.04 to 1.10 (slew: the tanh law's asymptote against the pair's
# steepest slope, which a step of 1 V reaches below it; the hard-clamp law before it gave 0.72 to
# 0.75, with the bound 0.6 to 0.9) and 3.7 to 6.4 (tau_az: the 1 % time of a 1 V
# relaxation, mostly slewing, against the small-signal loop). Each bound is several times that
# spread and far inside what a nonsense fit gives: with ota_tail_slip, Cin/Cf fell 0.4 % (A0
# drops along the step) and tau_az 0.81 of its loop.
B_CIN = 0.3e-2            # Cin/Cf from the gain against the capacitances' ratio
B_W = 1e-2                # trim weights against Ct (vtrimh - vtriml) / Cf
B_WH = 2e-2               # half step against its plate, sign included
B_TAU = (0.9, 1.1)        # tau over 1/(2 pi f_3dB) of the closed loop at x12
B_SLEW = (0.85, 1.3)      # slew over the steepest slope (10 ns) of the same step
B_TAU_AZ = (0.5, 10.0)    # tau_az over 1/(2 pi f_3dB) of the AZ loop


def die(msg):
    print(f"model_bench: {msg}", file=sys.stderr)
    sys.exit(1)


def ngspice(run, name, deck):
    """Runs one deck in the run folder; an ngspice error or a failed measure fails."""
    sp = run / f"{name}.sp"
    sp.write_text(deck)
    p = subprocess.run(["ngspice", "-b", str(sp)], cwd=run, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run / f"{name}.log").write_text(log)
    if p.returncode != 0:
        raise ValueError(f"{name}: ngspice exited {p.returncode}")
    bad = [ln for ln in log.splitlines() if re.match(r"\s*error", ln, re.I)
           or re.search(r"measure.*failed|out of interval", ln, re.I)]
    if bad:
        raise ValueError(f"{name}: {bad[0].strip()}")
    return log


def head(header, netlist, title):
    return (f"* {title}\n.include {header}\n.include {netlist}\n")


def from_bench(path, header, netlist):
    """A bench deck of the project with the corner's header and netlist in place of its own."""
    lines = path.read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for ln in lines[1:]:
        if re.match(r"\s*\.lib\s", ln, re.I) or re.match(r"\s*\.include\s+cells/", ln, re.I):
            continue
        out.append(re.sub(r"^(\s*\.include\s+)(benches/)", rf"\g<1>{ROOT}/\g<2>", ln))
    return "\n".join(out) + "\n"


def pwl(points, lo, hi, edge=2e-9):
    """PWL text of a logic level: points are (t, bit) changes."""
    s = [f"0 {hi if points[0][1] else lo}"]
    for t, b in points[1:]:
        s.append(f"{t:.4e} {hi if not b else lo} {t + edge:.4e} {hi if b else lo}")
    return "pwl(" + " ".join(s) + ")"


def logic(name, pts):
    """A 3.3 V control line and its complement, changes only."""
    pts = [pts[0]] + [p for i, p in enumerate(pts[1:], 1) if p[1] != pts[i - 1][1]]
    return (f"v{name} {name} 0 {pwl(pts, '0', '{vdd}')}\n"
            f"v{name}b {name}b 0 {pwl([(t, 1 - b) for t, b in pts], '0', '{vdd}')}\n")


def col_pwl(points, edge=1e-9):
    """PWL text of a driven col: points are (t, level) changes."""
    s = [f"0 {points[0][1]}"]
    for (t, v), (_, v0) in zip(points[1:], points):
        s.append(f"{t:.4e} {v0} {t + edge:.4e} {v}")
    return "pwl(" + " ".join(s) + ")"


# ---- decks
def fit_deck(header, netlist):
    seq = [(0.0, REF, 0)] + [(T_AZ + k * H, c, h) for k, (c, h) in enumerate(CODES)]
    src = "".join(logic(f"d{b}", [(t, (c >> b) & 1) for t, c, _ in seq]) for b in range(5))
    src += logic("dh", [(t, h) for t, _, h in seq])
    src += logic("az", [(0.0, 1), (T_AZ, 0), (T_AZ2, 1)])
    col = col_pwl([(0.0, COL0), (T_STEP, COL0 + DCOL["x12"])])
    return head(header, netlist, "model fit: core at x12 with col driven") + f"""\
.include {ROOT}/benches/include/core_bench.spice
vcol col 0 {col}
{src}xcore col out out vcm vcm nbias az azb bon boff bon boff bon boff
+ d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b dh dhb vtrimh vtrimm vtriml vdda 0 core
* the comparator as in readout: cal low, both swap paths open
xcomp out vdark boff bon boff bon dec vdda 0 comp
.tran 1n {T_END:.4e} 0 2n
.control
set num_threads=1
save v(out)
run
wrdata fit.txt v(out)
.endc
.end
"""


def gains_deck(header, netlist):
    gains = ["x2", "x4", "x8"]
    az, col, bank = [(0.0, 1)], [(0.0, COL0)], {0: [], 1: [], 2: []}
    for k, g in enumerate(gains):
        t0 = k * T_GAIN
        az += [(t0, 1), (t0 + TA, 0)]
        col += [(t0 + 50e-9, COL0), (t0 + TA + HG, COL0 + DCOL[g])]
        for b in range(3):
            bank[b].append((t0 + 20e-9 if k else 0.0, int(BANKS[g][2 - b])))
    col = [col[0]] + [p for i, p in enumerate(col[1:], 1) if p[1] != col[i - 1][1]]
    src = "".join(logic(f"bank{b}", bank[b]) for b in range(3)) + logic("az", az[1:])
    return head(header, netlist, "model gains: core at x2, x4, x8 with col driven") + f"""\
.include {ROOT}/benches/include/core_bench.spice
vcol col 0 {col_pwl(col)}
{src}xcore col out out vcm vcm nbias az azb bank0 bank0b bank1 bank1b bank2 bank2b
+ boff bon boff bon boff bon boff bon bon boff boff bon vtrimh vtrimm vtriml vdda 0 core
xcomp out vdark boff bon boff bon dec vdda 0 comp
.tran 1n {len(gains) * T_GAIN:.4e} 0 2n
.control
set num_threads=1
save v(out)
run
wrdata gains.txt v(out)
.endc
.end
"""


def ac_deck(header, netlist):
    """The OTA's open loop inside the core, the capacitances on x, the two loops' bandwidths."""
    setb = []
    for g, bits in BANKS.items():
        setb.append(f"* ---- Cin at {g}\n" + "".join(
            f"alter vb{b} dc={'$s_vdd' if bits[2 - b] == '1' else 0}\n"
            f"alter vb{b}b dc={'0' if bits[2 - b] == '1' else '$s_vdd'}\n" for b in range(3))
            + f"""alter vcol acmag=1
ac lin 1 10k 10k
let c = imag(vxf#branch)/(2*pi*frequency)
let cin_{g}_ff = c*1e15
echo "cin_{g}_ff = $&cin_{g}_ff"
alter vcol acmag=0
""")
    code = []
    for name, c, h in [("c0", 0, 0), ("b0", 1, 0), ("b1", 2, 0), ("b2", 4, 0), ("b3", 8, 0),
                       ("b4", 16, 0), ("h", 0, 1)]:
        # vtrimm moves by half of vtrimh (its midpoint), so the half step's plate counts half
        code.append(f"* ---- vtrimh (and vtrimm by half) to x, code {c}, dh {h}\n" + "".join(
            f"alter vd{b} dc={'$s_vdd' if (c >> b) & 1 else 0}\n"
            f"alter vd{b}b dc={'0' if (c >> b) & 1 else '$s_vdd'}\n" for b in range(5))
            + f"""alter vdh dc={'$s_vdd' if h else 0}
alter vdhb dc={'0' if h else '$s_vdd'}
alter vtrh acmag=1
alter vtrm acmag=0.5
ac lin 1 10k 10k
let c = imag(vxf#branch)/(2*pi*frequency)
let ct_{name}_ff = c*1e15
echo "ct_{name}_ff = $&ct_{name}_ff"
alter vtrh acmag=0
alter vtrm acmag=0
""")
    return head(header, netlist, "model ac: the OTA in the core, the capacitances on x") + f"""\
.include {ROOT}/benches/include/core_bench.spice
vcol col 0 dc {COL0} ac 0
vaz az 0 dc {{vdd}}
vazb azb 0 dc 0
vb0 bank0 0 dc {{vdd}}
vb0b bank0b 0 dc 0
vb1 bank1 0 dc {{vdd}}
vb1b bank1b 0 dc 0
vb2 bank2 0 dc {{vdd}}
vb2b bank2b 0 dc 0
vd0 d0 0 dc 0
vd0b d0b 0 dc {{vdd}}
vd1 d1 0 dc 0
vd1b d1b 0 dc {{vdd}}
vd2 d2 0 dc 0
vd2b d2b 0 dc {{vdd}}
vd3 d3 0 dc 0
vd3b d3b 0 dc {{vdd}}
vd4 d4 0 dc {{vdd}}
vd4b d4b 0 dc 0
vdh dh 0 dc 0
vdhb dhb 0 dc {{vdd}}
* the OTA's + input on its own source, for the AZ loop's response
vinp inp vcm dc 0 ac 0
xcore col out oo vcm inp nbias az azb bank0 bank0b bank1 bank1b bank2 bank2b
+ d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b dh dhb vtrimh vtrimm vtriml vdda 0 core
xcomp out vdark boff bon boff bon dec vdda 0 comp
* the loop broken between oo and out: closed at DC through 1 GH, out = sx + vac (ota_ol's
* servo); rlink closes it, and a 1 aF csx lets go of sx, for the other runs
lserv oo sx 1e9
csx sx 0 1
vac out sx dc 0 ac 0
rlink oo out 1e15
* x's DC path in amplify (noise.sp's), and the holds on x and out (open until set)
rdc xcore.x out 1T
rxf xcore.x nxf 1e15
vxf nxf 0 dc 0.9 ac 0
rof out nof 1e15
vof nof 0 dc 0.9 ac 0
.control
set num_threads=1
op
let vdd_v = v(vdda)
set s_vdd = "$&vdd_v"
let dv_trim = v(vtrimh) - v(vtriml)
echo "dv_trim_v = $&dv_trim"
* ---- the OTA's open-loop gain at 1 Hz, in AZ (x on out through the switch), out near vcm
let vout_ol = v(out)
echo "vout_ol_v = $&vout_ol"
alter vac acmag=1
ac lin 1 1 1
let a0 = abs(v(oo)/(v(out)-v(sx)))
let a0_db = 20*log10(a0)
echo "a0_ol = $&a0"
echo "a0_ol_db = $&a0_db"
alter vac acmag=0
* ---- the AZ loop closed: out over the + input (sx no longer held: the servo drops out)
alter csx capacitance=1e-18
alter rlink = 1m
alter vinp acmag=1
ac dec 50 10k 1g
let haz = abs(v(out)/v(inp))
meas ac haz0 find haz at=10k
let haz3 = haz0/sqrt(2)
meas ac f3az when haz=haz3 fall=1
echo "f3_az_mhz = $&f3az"
let tau_az_ac = 1/(2*pi*f3az)
echo "tau_az_ac = $&tau_az_ac"
* ---- the amplify loop closed at x12: out over col
alter vaz dc=0
alter vazb dc=$s_vdd
alter vinp acmag=0
alter vcol acmag=1
ac dec 50 1k 1g
let hcl = abs(v(out)/v(col))
meas ac g0 find hcl at=10k
let g3 = g0/sqrt(2)
meas ac f3cl when hcl=g3 fall=1
let tau_ac = 1/(2*pi*f3cl)
echo "g_x12_ac = $&g0"
echo "tau_ac = $&tau_ac"
alter vcol acmag=0
* ---- capacitances, amplify phase: x and out (oo on it) held at 0.9 V, 10 kHz
alter rxf = 1m
alter rof = 1m
alter vxf acmag=1
ac lin 1 10k 10k
let csig = -imag(vxf#branch)/(2*pi*frequency)
let csig_ff = csig*1e15
echo "csig_ff = $&csig_ff"
alter vxf acmag=0
alter vof acmag=1
ac lin 1 10k 10k
let cf = imag(vxf#branch)/(2*pi*frequency)
let cf_ff = cf*1e15
echo "cf_ff = $&cf_ff"
alter vof acmag=0
{''.join(setb)}{''.join(code)}.endc
.end
"""


def agree_deck(header, netlist, gain):
    """The bench pixel drives col as inl.sp does; at x12 a second AZ and the big packet."""
    q = QSTEP * 12 / {"x2": 2, "x4": 4, "x8": 8, "x12": 12}[gain]   # stimulus size only
    tq = 50e-9
    pk = [(2e-6 + k * 1e-6, q) for k in range(4)]
    t_end = 6.0 * US
    az = [(0.0, 1), (T_AZ_AGREE, 0)]
    if gain == "x12":
        pk.append((T_BIG, QBIG))
        az += [(T_AZB[0], 1), (T_AZB[1], 0)]
        t_end = T_BIG_END + 50e-9
    ph = ["0 0"]
    for t, qq in pk:
        v = qq * 1e-15 / (1e-6 * tq)
        ph.append(f"{t:.4e} 0 {t + 1e-9:.4e} {v:.6g} {t + tq - 1e-9:.4e} {v:.6g} "
                  f"{t + tq:.4e} 0")
    bits = BANKS[gain]
    bk = " ".join(f"{'bon boff' if bits[2 - b] == '1' else 'boff bon'}" for b in range(3))
    return head(header, netlist, f"model agreement: {gain}, the bench pixel on col") + f"""\
.include {ROOT}/benches/include/readout.spice
.include {ROOT}/benches/include/core_bench.spice
xpix colfar rs rst tx ph vdda 0 benchpix
xline colfar col colrc
vrs rs 0 {{vdd+vboost}}
vrst rst 0 pwl(0 {{vdd+vboost}} {{trst}} {{vdd+vboost}} {{trst+tedge}} 0)
vtx tx 0 0
vph ph 0 pwl({' '.join(ph)})
{logic("az", az)}xcore col out out vcm vcm nbias az azb {bk}
+ boff bon boff bon boff bon boff bon bon boff boff bon vtrimh vtrimm vtriml vdda 0 core
xcomp out vdark boff bon boff bon dec vdda 0 comp
.tran 2n {t_end:.4e} 0 2n
.control
set num_threads=1
save v(out) v(col)
run
wrdata agree_{gain}.txt v(out) v(col)
.endc
.end
"""


# ---- reads
def settled(t, v, when):
    """v at `when`, which must be settled: it moved at most SETTLE_DV in SETTLE_DT before; a read
    that moved more is counted (the row model_fit_broken) and named on stderr."""
    a = mf.at(t, v, when)
    moved = abs(a - mf.at(t, v, when - SETTLE_DT))
    if moved > SETTLE_DV:
        BROKEN.append(f"read at {when / US:.3f} us")
        print(f"model_bench: the read at {when / US:.3f} us is not settled: out moved "
              f"{moved * 1e6:.2f} uV in the {SETTLE_DT / US:.1f} us before it "
              f"(at most {SETTLE_DV * 1e6:.0f})", file=sys.stderr)
    return a


BROKEN = []               # fitted values outside their bounds and unsettled reads: fit_broken


def bound(name, value, ref, lo, hi):
    """value / ref must lie in [lo, hi]; ref is the block run's figure. A value outside is
    counted (the row model_fit_broken) and named on stderr; a value that is not a number fails."""
    if not (math.isfinite(value) and math.isfinite(ref) and ref != 0):
        raise ValueError(f"{name}: {value:.6g} or its block run's {ref:.6g} is not a number")
    r = value / ref
    if not lo <= r <= hi:
        BROKEN.append(name)
        print(f"model_bench: {name} = {value:.6g} is {r:.4f} of its block run's {ref:.6g} "
              f"(bound {lo:.4g} to {hi:.4g})", file=sys.stderr)
    return r


def fit(run, header, netlist):
    """The model's parameters at this corner, each bounded against its block run."""
    p, fig = {}, {}
    # ---- the block runs: the OTA in open loop, the capacitances on x, the loops' bandwidths
    log = ngspice(run, "ac", ac_deck(header, netlist))
    ac = mf.figures(log, ["a0_ol", "a0_ol_db", "vout_ol_v", "dv_trim_v", "tau_az_ac", "tau_ac",
                          "g_x12_ac", "csig_ff", "cf_ff"]
                    + [f"cin_{g}_ff" for g in BANKS]
                    + [f"ct_{k}_ff" for k in ("c0", "b0", "b1", "b2", "b3", "b4", "h")])
    p["a0"] = ac["a0_ol"]
    p["beta"] = ac["cf_ff"] / ac["csig_ff"]
    corr = 1 + 1 / (p["a0"] * p["beta"])            # G = (Cin/Cf) / corr
    fig.update({k: ac[k] for k in ("a0_ol_db", "csig_ff", "cf_ff")})
    fig["tau_ac_ns"] = ac["tau_ac"] * 1e9
    fig["tau_az_ac_ns"] = ac["tau_az_ac"] * 1e9
    # ---- fit run: trim codes, the step, AZ
    ngspice(run, "fit", fit_deck(header, netlist))
    t, (vo,) = mf.read_wrdata(run / "fit.txt", 1)
    rd = [T_AZ + (k + 1) * H - 10e-9 for k in range(len(CODES))]
    o = [settled(t, vo, x) for x in rd]
    ib = [k for k, (c, h) in enumerate(CODES) if c == REF and not h]

    def base(x):                                   # REF baseline, its drift interpolated
        return float(np.interp(x, [rd[k] for k in ib], [o[k] for k in ib]))
    p["vos_u"] = o[0] - VCM
    p["v_az"] = settled(t, vo, T_AZ - 10e-9) - VCM
    for k, x in zip(range(4), (1, 2, 3, 4)):       # codes 17, 18, 20, 24: out down by w
        p[f"w{k}"] = base(rd[x]) - o[x]
    p["w4"] = o[6] - base(rd[6])                   # code 0: bit 4 off, out up by w4
    # the top level drives the core's dh with the ctrl's complement (cells/coltrimamp.spice):
    # the core's dh high is the ctrl's dh low
    p["w_half"] = base(rd[7]) - o[7]
    fig["drift_uv"] = (o[ib[-1]] - o[ib[0]]) * 1e6
    # the step: read settled at both ends, then tau from its tail and slew by least squares
    v_before = o[-1]
    v_after = settled(t, vo, T_AZ2 - 10e-9)
    m = (t >= T_STEP - 0.2 * US) & (t <= T_AZ2 - 10e-9)
    st = mf.fit_step(t[m], vo[m], T_STEP, vs=v_before)
    p["tau"], p["slew"] = st["tau"], st["slew"]
    fig["step_fit_rms_mv"] = st["rms"] * 1e3
    fig["peak_slope_v_us"] = mf.peak_slope(t[m], vo[m], 10e-9) * 1e-6
    g = {"x12": (v_after - v_before) / -DCOL["x12"]}
    m = t >= T_AZ2 - 0.2 * US
    # the AZ loop rings (beta = 1): an equivalent time constant from its 1 % settling
    p["tau_az"] = mf.equiv_tau(t[m], vo[m], T_AZ2)
    # ---- gains run: x2, x4, x8
    ngspice(run, "gains", gains_deck(header, netlist))
    t, (vo,) = mf.read_wrdata(run / "gains.txt", 1)
    for k, gn in enumerate(("x2", "x4", "x8")):
        t0 = k * T_GAIN + TA + HG
        g[gn] = (settled(t, vo, t0 + HS - 10e-9) - settled(t, vo, t0 - 10e-9)) / -DCOL[gn]
    # ---- bounds against the block runs
    for gn, bits in BANKS.items():
        p[f"cin_cf_{bits}"] = g[gn] * corr
        fig[f"gain_{gn}"] = g[gn]
        fig[f"cin_cf_{gn}"] = p[f"cin_cf_{bits}"]
        fig[f"cin_cf_{gn}_ac"] = ac[f"cin_{gn}_ff"] / ac["cf_ff"]
        r = bound(f"Cin/Cf at {gn}", p[f"cin_cf_{bits}"], fig[f"cin_cf_{gn}_ac"],
                  1 - B_CIN, 1 + B_CIN)
        fig[f"cin_cf_{gn}_dev_pct"] = (r - 1) * 100
    unit = ac["dv_trim_v"] / ac["cf_ff"] / corr     # V at out per fF moved on x
    for k in range(5):
        w_ac = (ac[f"ct_b{k}_ff"] - ac["ct_c0_ff"]) * unit
        fig[f"w{k}_ac_mv"] = w_ac * 1e3
        fig[f"w{k}_dev_pct"] = (bound(f"w{k}", p[f"w{k}"], w_ac, 1 - B_W, 1 + B_W) - 1) * 100
    wh_ac = (ac["ct_h_ff"] - ac["ct_c0_ff"]) * unit
    fig["w_half_ac_mv"] = wh_ac * 1e3
    fig["w_half_dev_pct"] = (bound("w_half", p["w_half"], wh_ac, 1 - B_WH, 1 + B_WH) - 1) * 100
    fig["tau_ratio"] = bound("tau", p["tau"], ac["tau_ac"], *B_TAU)
    fig["slew_ratio"] = bound("slew", p["slew"], fig["peak_slope_v_us"] * 1e6, *B_SLEW)
    fig["tau_az_ratio"] = bound("tau_az", p["tau_az"], ac["tau_az_ac"], *B_TAU_AZ)
    # ---- noise: the frozen and amplify terms
    log = ngspice(run, "noise", from_bench(ROOT / "benches/noise.sp", header, netlist))
    n = mf.figures(log, ["vn_amp_uv", "vn_az_uv", "vn_ktc_uv", "g_x12"])
    # output-referred: the frozen sample (AZ term and kT/C) and the amplify sample (vn_amp_uv:
    # the CDS-weighted part below the split and the ADC's sample above it, each counted once,
    # R17), so that sig_az^2 + sig_amp^2 is G^2 vn_in^2
    p["sig_az"] = n["g_x12"] * math.hypot(n["vn_az_uv"], n["vn_ktc_uv"]) * 1e-6
    p["sig_amp"] = n["g_x12"] * n["vn_amp_uv"] * 1e-6
    # ---- comparator
    log = ngspice(run, "comp", from_bench(ROOT / "benches/comp.sp", header, netlist))
    c = mf.figures(log, ["offset_signed_mv", "noise_uv", "t_dec_ns"])
    p["vos_c"] = -c["offset_signed_mv"] * 1e-3    # trip point at +offset: in+ - in- + vos_c
    p["sig_c"] = c["noise_uv"] * 1e-6
    p["t_dec"] = c["t_dec_ns"] * 1e-9
    return p, fig


def events(t, vc, t_end, az):
    """The model's stimulus on GRID: az changes, vin = col less col where az last fell (while
    az is high, where it will fall next), and a read at every point."""
    grid = np.arange(0.0, t_end + GRID / 2, GRID)
    col = np.interp(grid, t, vc)
    if not np.all(np.isfinite(col)):
        raise ValueError("events: col is not a number")
    ref = np.empty_like(grid)
    for k, x in enumerate(grid):
        last = [(r, b) for r, b in az if r <= x]
        if last and last[-1][1]:                    # in AZ: the coming fall
            nxt = [r for r, b in az if not b and r > x]
            ref[k] = nxt[0] if nxt else x
        else:
            ref[k] = max([r for r, b in az if not b and r <= x] or [x])
    vin = col - np.interp(ref, t, vc)
    ev = [(x, 0, f"az {x:.9e} {b}\n") for x, b in az]
    ev += [(x, 1, f"vin {x:.9e} {v:.9e}\n") for x, v in zip(grid, vin)]
    ev += [(x, 2, f"read {x:.9e}\n") for x in grid]
    ev.sort(key=lambda e: (e[0], e[1]))
    return grid, "".join(e[2] for e in ev)


def agree(run, p, header, netlist):
    """The model against the agreement runs: figures of each gain."""
    pf = run / "model_params.txt"
    pf.write_text("".join(f"{k} {v:.9e}\n" for k, v in p.items()))
    vvp = run / "tb_agree.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(vvp),
                    str(ROOT / "benches/model/tb_agree.sv"), str(ROOT / "rtl/coltrim_model.sv")],
                   check=True)
    waves = {}
    for gn in BANKS:
        ngspice(run, f"agree_{gn}", agree_deck(header, netlist, gn))
        waves[gn] = mf.read_wrdata(run / f"agree_{gn}.txt", 2)
    return score(run, pf, waves)


def tb(run, pf, gn, evfile, settle):
    p = subprocess.run(["vvp", "-n", str(run / "tb_agree.vvp"), f"+params={pf}",
                        f"+events={evfile}", f"+bank={int(BANKS[gn], 2)}",
                        f"+settle={int(settle)}"], cwd=run, capture_output=True, text=True)
    (run / f"tb_agree_{gn}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or "FATAL" in p.stdout + p.stderr:
        raise ValueError(f"tb_agree {gn}: vvp exited {p.returncode}")
    return p.stdout


def score(run, pf, waves, tag=""):
    """Agreement figures from the transistor waveforms and the model driven by their col."""
    fig = {}
    for gn, (t, (vo, vc)) in waves.items():
        # az's edges start at these times: the charge on Cin freezes with col there
        az = [(0.0, 1), (T_AZ_AGREE, 0)]
        if gn == "x12":
            az += [(T_AZB[0], 1), (T_AZB[1], 0)]
        grid, text = events(t, vc, t[-1] - GRID, az)
        evfile = run / f"events_{gn}{tag}.txt"
        evfile.write_text(text)
        out = tb(run, pf, gn, evfile, gn == "x12")
        mt = np.array([float(x) for x in re.findall(rf"^out \S+ ({mf.NUM})$", out, re.M)])
        if mt.size != grid.size:
            raise ValueError(f"tb_agree {gn}: {mt.size} reads of {grid.size}")
        model = [float(np.interp(x, grid, mt)) for x in T_READ]
        xtor = [mf.at(t, vo, x) for x in T_READ]
        fig[f"agree_{gn}_mv"] = mf.agreement_mv(model, xtor)
        fig[f"swing_{gn}_v"] = xtor[-1] - xtor[0]
        if gn == "x12":
            for k, (a, b) in enumerate(zip(model, xtor)):
                fig[f"level{k}_xtor_v"] = b
                fig[f"level{k}_model_v"] = a
            te = [T_BIG + x for x in T_EARLY]
            me = [float(np.interp(x, grid, mt)) for x in te]
            xe = [mf.at(t, vo, x) for x in te]
            fig["early_mv"] = mf.agreement_mv(me, xe)
            for x, a, b in zip(T_EARLY, me, xe):
                fig[f"early_{x / US * 1e3:.0f}ns_mv"] = (a - b) * 1e3
            w = (grid >= T_BIG - GRID) & (grid <= T_BIG_END)
            xg = np.interp(grid[w], t, vo)
            fig["settle_xtor_us"] = mf.band_exit(grid[w], xg, T_BIG, 1e-3) / US
            fig["settle_model_us"] = mf.band_exit(grid[w], mt[w], T_BIG, 1e-3) / US
            fig["settle_err_pct"] = 100 * abs(fig["settle_model_us"] / fig["settle_xtor_us"] - 1)
            fig.update(mf.figures(out, ["t_settle_us", "gain_x12"]))
    return fig


def rescore(run, scale):
    """The agreement figures of a finished run folder again, one fitted value scaled: a review
    of what the rows catch (python3 scripts/model_bench.py --rescore RUN tau=1.5)."""
    run = pathlib.Path(run).resolve()
    p = dict(ln.split() for ln in (run / "model_params.txt").read_text().splitlines())
    for item in scale:
        name, f = item.split("=")
        if name not in p:
            raise ValueError(f"no fitted {name} in {run}/model_params.txt")
        p[name] = f"{float(p[name]) * float(f):.9e}"
    pf = run / "rescore_params.txt"
    pf.write_text("".join(f"{k} {v}\n" for k, v in p.items()))
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(run / "tb_agree.vvp"),
                    str(ROOT / "benches/model/tb_agree.sv"), str(ROOT / "rtl/coltrim_model.sv")],
                   check=True)
    waves = {gn: mf.read_wrdata(run / f"agree_{gn}.txt", 2) for gn in BANKS}
    return score(run, pf, waves, tag="_rescore")


def main():
    if len(sys.argv) > 2 and sys.argv[1] == "--rescore":
        try:
            fig = rescore(sys.argv[2], sys.argv[3:])
        except (ValueError, OSError, subprocess.CalledProcessError) as e:
            die(str(e))
        for k, v in fig.items():
            print(f"{k} = {v:.5g}")
        return
    try:
        run = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as e:
        die(f"{e} is not set: run it through `signoff sim signoff/coltrimamp.toml model`")
    try:
        p, fig = fit(run, header, netlist)
        ag = agree(run, p, header, netlist)
    except (ValueError, OSError, subprocess.CalledProcessError) as e:
        die(str(e))
    report(p, fig, ag)


def report(p, fig, ag):
    print(f"fit_broken = {len(BROKEN)}")
    for k in range(5):
        print(f"level{k}_xtor_v = {ag[f'level{k}_xtor_v']:.6f}")
        print(f"level{k}_model_v = {ag[f'level{k}_model_v']:.6f}")
    print(f"swing_v = {ag['swing_x12_v']:.4f}")
    print(f"agree_mv = {ag['agree_x12_mv']:.4f}")
    for gn in ("x2", "x4", "x8"):
        print(f"agree_{gn}_mv = {ag[f'agree_{gn}_mv']:.4f}")
        print(f"swing_{gn}_v = {ag[f'swing_{gn}_v']:.4f}")
    print(f"early_mv = {ag['early_mv']:.3f}")
    for x in T_EARLY:
        k = f"early_{x / US * 1e3:.0f}ns_mv"
        print(f"{k} = {ag[k]:.3f}")
    print(f"settle_xtor_us = {ag['settle_xtor_us']:.4f}")
    print(f"settle_model_us = {ag['settle_model_us']:.4f}")
    print(f"settle_err_pct = {ag['settle_err_pct']:.3f}")
    print(f"t_settle_us = {ag['t_settle_us']:.4f}")
    print(f"a0_db = {20 * math.log10(p['a0']):.2f}")
    print(f"beta = {p['beta']:.5f}")
    print(f"csig_ff = {fig['csig_ff']:.1f}")
    print(f"cf_ff = {fig['cf_ff']:.2f}")
    for gn in BANKS:
        print(f"gain_{gn} = {fig[f'gain_{gn}']:.5f}")
        print(f"cin_cf_{gn} = {fig[f'cin_cf_{gn}']:.5f}")
        print(f"cin_cf_{gn}_ac = {fig[f'cin_cf_{gn}_ac']:.5f}")
        print(f"cin_cf_{gn}_dev_pct = {fig[f'cin_cf_{gn}_dev_pct']:.4f}")
    print(f"tau_ns = {p['tau'] * 1e9:.2f}")
    print(f"tau_ac_ns = {fig['tau_ac_ns']:.2f}")
    print(f"tau_ratio = {fig['tau_ratio']:.4f}")
    print(f"slew_v_us = {p['slew'] * 1e-6:.3f}")
    print(f"peak_slope_v_us = {fig['peak_slope_v_us']:.3f}")
    print(f"slew_ratio = {fig['slew_ratio']:.4f}")
    print(f"tau_az_ns = {p['tau_az'] * 1e9:.2f}")
    print(f"tau_az_ac_ns = {fig['tau_az_ac_ns']:.2f}")
    print(f"tau_az_ratio = {fig['tau_az_ratio']:.4f}")
    print(f"vos_u_mv = {p['vos_u'] * 1e3:.4f}")
    print(f"v_az_mv = {p['v_az'] * 1e3:.4f}")
    for k in range(5):
        print(f"w{k}_mv = {p[f'w{k}'] * 1e3:.4f}")
        print(f"w{k}_ac_mv = {fig[f'w{k}_ac_mv']:.4f}")
        print(f"w{k}_dev_pct = {fig[f'w{k}_dev_pct']:.3f}")
    print(f"w_half_mv = {p['w_half'] * 1e3:.4f}")
    print(f"w_half_ac_mv = {fig['w_half_ac_mv']:.4f}")
    print(f"w_half_dev_pct = {fig['w_half_dev_pct']:.3f}")
    print(f"vos_c_mv = {p['vos_c'] * 1e3:.4f}")
    print(f"sig_c_uv = {p['sig_c'] * 1e6:.2f}")
    print(f"sig_az_uv = {p['sig_az'] * 1e6:.2f}")
    print(f"sig_amp_uv = {p['sig_amp'] * 1e6:.2f}")
    print(f"t_dec_ns = {p['t_dec'] * 1e9:.2f}")
    print(f"drift_uv = {fig['drift_uv']:.2f}")
    print(f"step_fit_rms_mv = {fig['step_fit_rms_mv']:.4f}")


if __name__ == "__main__":
    main()
