"""Channel model fit."""
import math
import re

import numpy as np
from scipy.optimize import least_squares

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"


def figures(text, names):
    """The last `name = number` of each name in an ngspice log; missing or not finite fails."""
    out = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUM})\s*$", text, re.M | re.I)
        if not hits:
            raise ValueError(f"no figure {name} in the log")
        val = float(hits[-1])
        if not math.isfinite(val):
            raise ValueError(f"{name} = {hits[-1]} is not a number")
        out[name] = val
    return out


def lnsinh(x):
    """ln(sinh(x)) for x > 0, without overflow."""
    x = np.asarray(x, dtype=float)
    return x + np.log1p(-np.exp(-2.0 * x)) - math.log(2.0)


def asinh_exp(l):
    """asinh(exp(l)), without overflow."""
    l = np.asarray(l, dtype=float)
    big = l > 0
    lb = np.where(big, l, 0.0)
    return np.where(big, lb + np.log1p(np.sqrt(1.0 + np.exp(-2.0 * lb))), np.arcsinh(np.exp(np.minimum(l, 0.0))))


def settle(t, vs, vf, slew, tau):
    """out after a target step vs -> vf at t = 0: dv/dt = slew tanh((vf - v) / (slew tau)), the
    input pair's tanh; exact: e(t) = a asinh(sinh(e0 / a) exp(-t / tau)), a = slew tau."""
    t = np.asarray(t, dtype=float)
    e = vf - vs
    if e == 0.0:
        return np.full_like(t, vf)
    sgn = 1.0 if e > 0 else -1.0
    a = slew * tau
    err = a * asinh_exp(lnsinh(abs(e) / a) - np.clip(t, 0.0, None) / tau)
    return np.where(t < 0, vs, vf - sgn * err)


def settle_time(step, slew, tau, band):
    """Time for a step of `step` V to stay within `band` V of its final value (the tanh law)."""
    a = abs(step)
    if a <= band:
        return 0.0
    s = slew * tau
    return float(tau * (lnsinh(a / s) - lnsinh(band / s)))


def fit_step(t, v, t_step, vs=None, lo=0.5e-3, hi=20e-3):
    """Slew (V/s), tau (s) and delay (s) of a step in v that starts at t_step.

    tau from the exponential tail (error between lo and hi), then slew and the delay by least
    squares over the whole step with tau held.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 10 or t.size != v.size or not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)):
        raise ValueError("step: too few or non-finite samples")
    if vs is None:
        before = v[t <= t_step]
        if before.size == 0:
            raise ValueError("step: no sample before the step")
        vs = before[-1]
    m = t >= t_step
    tt, vv = t[m] - t_step, v[m]
    vf = vv[-1]
    step = vf - vs
    if abs(step) < 10 * hi:
        raise ValueError(f"step: {step:.4g} V is too small to fit")
    err = np.abs(vv - vf)
    # the tail: the last stretch where the error stays below hi
    above = np.nonzero(err > hi)[0]
    start = above[-1] + 1 if above.size else 0
    k = np.arange(start, err.size)
    k = k[(err[k] > lo) & (err[k] < hi)]
    if k.size < 5:
        raise ValueError("step: no exponential tail between the bounds")
    slope, _ = np.polyfit(tt[k], np.log(err[k]), 1)
    if not slope < 0:
        raise ValueError("step: the tail does not decay")
    tau = -1.0 / slope
    # slew and delay, tau held
    dvdt = np.abs(np.diff(vv)) / np.maximum(np.diff(tt), 1e-15)
    s0 = max(float(np.percentile(dvdt, 99)), abs(step) / (10 * tau))
    res = least_squares(
        lambda p: settle(tt - p[1], vs, vf, p[0], tau) - vv,
        x0=[s0, 0.0], bounds=([1e3, -tt[-1] / 10], [1e12, tt[-1] / 2]), x_scale=[s0, tau])
    if not res.success:
        raise ValueError("step: the slew fit did not converge")
    slew, delay = res.x
    return {"slew": float(slew), "tau": float(tau), "delay": float(delay), "vs": float(vs),
            "vf": float(vf), "rms": float(np.sqrt(np.mean(res.fun ** 2)))}


def equiv_tau(t, v, t_step, frac=0.01):
    """The time constant of a first-order step that enters the same band, frac of the step, at
    the same time: for a response that rings (the AZ loop), where fit_step's tail is no law."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 10 or not (np.all(np.isfinite(v)) and np.all(np.isfinite(t))):
        raise ValueError("equiv_tau: too few or non-finite samples")
    before = v[t <= t_step]
    if before.size == 0:
        raise ValueError("equiv_tau: no sample before the step")
    m = t >= t_step
    vf = v[m][-1]
    step = vf - before[-1]
    out = np.nonzero(np.abs(v[m] - vf) > frac * abs(step))[0]
    if out.size == 0:
        raise ValueError("equiv_tau: no step")
    ts = t[m][min(out[-1] + 1, v[m].size - 1)] - t_step
    if ts > 0.8 * (t[-1] - t_step):                 # in the band for the last fifth at least
        raise ValueError("equiv_tau: the step does not settle into its band")
    return float(ts / math.log(1 / frac))


def at(t, v, when):
    """v at time `when` by linear interpolation; outside the run fails."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"t = {when:g} s is outside the run")
    val = float(np.interp(when, t, v))
    if not math.isfinite(val):
        raise ValueError(f"v({when:g}) is not a number")
    return val


def agreement_mv(model, xtor):
    """The largest |model - transistors| in mV over equal lists of outputs in V."""
    a = np.asarray(model, dtype=float)
    b = np.asarray(xtor, dtype=float)
    if a.size == 0 or a.shape != b.shape:
        raise ValueError("agreement: the two lists differ in length or are empty")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("agreement: a value is not a number")
    return float(np.max(np.abs(a - b)) * 1e3)


def read_wrdata(path, ncols):
    """ngspice wrdata: pairs of (time, value) columns; returns t and the values."""
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 2 * ncols:
        raise ValueError(f"{path}: {d.shape[1]} columns, expected {2 * ncols}")
    if not np.all(np.isfinite(d)):
        raise ValueError(f"{path}: a value is not a number")
    return d[:, 0], [d[:, 2 * k + 1] for k in range(ncols)]


def peak_slope(t, v, window):
    """The steepest |dv/dt| over `window` s (a difference across the window, on a uniform
    resample at a tenth of it), V/s."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 10 or not (np.all(np.isfinite(v)) and np.all(np.isfinite(t))):
        raise ValueError("peak_slope: too few or non-finite samples")
    g = np.arange(t[0], t[-1], window / 10)
    if g.size < 20:
        raise ValueError("peak_slope: the run is shorter than twice the window")
    u = np.interp(g, t, v)
    return float(np.max(np.abs(u[10:] - u[:-10])) / (g[10] - g[0]))


def band_exit(t, v, t_step, frac):
    """Time from t_step to the last exit of v from frac of its step about its final value (the
    last sample); the step is the last value less the last one at or before t_step."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 10 or t.size != v.size or not np.all(np.isfinite(v)):
        raise ValueError("band_exit: too few or non-finite samples")
    before = v[t <= t_step]
    if before.size == 0:
        raise ValueError("band_exit: no sample before the step")
    vf = v[-1]
    step = vf - before[-1]
    if step == 0:
        raise ValueError("band_exit: no step")
    m = t >= t_step
    out = np.nonzero(np.abs(v[m] - vf) > frac * abs(step))[0]
    if out.size == 0:
        return 0.0
    k = out[-1] + 1
    if k >= v[m].size - 1:
        raise ValueError("band_exit: the step does not settle into its band")
    return float(t[m][k] - t_step)
