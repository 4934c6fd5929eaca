#!/usr/bin/env python3
"""The model's parameters, fitted from the block runs of the model benches (model/decks/*.sp).

    fit.py RUNS PARAMS --corner NAME --run TEXT

RUNS holds one folder per block run, each with the file its deck writes:
    levels/levels_wave.txt      DC levels at 80 MS/s, a long stop, 20 MS/s (model/decks/levels.sp)
    tracking/tracking_wave.txt  38.75 MHz sine, 64 samples after 4 lead-in cycles (tracking.sp)
    supply/supply_wave.txt      20 mV 10 MHz on VDD, no signal (supply.sp)
    noise/noise.txt             .noise integrated: kT/C at the held node, follower at OUT (noise.sp)
PARAMS is written as `name value` lines under a '#' header naming the generator, the corner and
the run; model/anaswitch_hold.sv reads it. Each fit follows the model's equations (its header):

  timing     the phases' 50 % edges against CLK's 50 % edges, median over the 80 MS/s cycles
  static     per side, held = c0 + c1 u + c2 u^2 + c3 u^3 + mem u_prev over the DC levels
             (u = V(IN) - vcm; odd-symmetric pairs set the even terms apart from the odd ones)
  tracking   per side, on the sine: the held value of the model's own switch (a first-order
             switch with tau(u) = tau0 + tau1 u + tau2 u^2, integrated as the model does) with
             c0 and c1 from the levels; tau0, tau1, tau2, c2 and c3 by Gauss-Newton, with an
             offset and a gain of the sine run's own (left out of the model)
  coth       per side, C_L dV/dt = I1 - k (V - V_G - V_TH)^2: alpha = I1/C_L from the output's
             rise just above its held value once GON has fallen (MF off: MCS alone charges C_L);
             then over the windows dV/dt against w = V(OUT) - V(VG) is the parabola
             alpha - beta (w - theta)^2, beta = k/C_L and theta by least squares with alpha given
  bias step  per side, held minus the 80 MS/s model: the first sample after the long stop
             (stepstop), the mean of the 20 MS/s samples (step20), each at its measured gap
  supply     per side, held = const + kvdd dVDD(held) + kvdds dVDD(sampling instant) + a term in
             the bias's own drift (VDD - VBP, left out of the model)
  noise      the .noise estimates, rms per side (an estimate: ngspice has no periodic noise)

Any missing, short or garbled record, or a fit that does not converge, is an error (exit 2).
"""
import argparse
import math
import os
import sys

import numpy as np

MODEL_DT_NS = 0.001            # the switch integrated on a 1 ps grid, as the model's benches feed it
HELD_NS = 5.0                  # every row's held instant after CLK's 50 % rise
VCM = 0.15                     # the benches' input common mode (V)


class FitError(Exception):
    """A record or a fit that can't give a parameter."""


# ---- records ---------------------------------------------------------------------------------

def read_wave(path, names):
    """A wrdata file of len(names) vectors: {'t': time (s), name: values}; all finite, time rising."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise FitError(f"{path}: can't read the record ({e})") from e
    if data.shape[0] < 100 or data.shape[1] != 2 * len(names):
        raise FitError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                       f"at least 100 rows of {2 * len(names)} expected")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    t = data[:, 0]
    for i in range(1, len(names)):
        if not np.array_equal(data[:, 2 * i], t):
            raise FitError(f"{path}: the vectors have different time points")
    if np.any(np.diff(t) <= 0):
        raise FitError(f"{path}: time does not rise")
    wave = {"t": t}
    for i, name in enumerate(names):
        wave[name] = data[:, 2 * i + 1]
    return wave


def crossings(t, v, level, rising=True):
    """Times (interpolated) at which v crosses level, upward or downward."""
    if rising:
        k = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        k = np.where((v[:-1] > level) & (v[1:] <= level))[0]
    return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


def at(wave, name, times):
    """Values of one vector at the given times, linear between points (as ngspice's meas find)."""
    if np.any(times < wave["t"][0]) or np.any(times > wave["t"][-1]):
        raise FitError(f"a sample time of {name} lies outside the run")
    return np.interp(times, wave["t"], wave[name])


def clock_edges(wave, vdd, cycles):
    """CLK's 50 % rises and falls; exactly `cycles` rises are expected."""
    rises = crossings(wave["t"], wave["clks"], vdd / 2, True)
    falls = crossings(wave["t"], wave["clks"], vdd / 2, False)
    if len(rises) != cycles:
        raise FitError(f"{len(rises)} CLK rises, {cycles} expected")
    return rises, falls


# ---- timing ----------------------------------------------------------------------------------

def phase_timing(wave, vdd, rises, falls, cycles):
    """Median delays (ns) of GON's rise, TRK's rise and fall after CLK's rise, and of GON's fall
    after CLK's fall, over the given cycles (indices into rises)."""
    out = {}
    half = vdd / 2

    def after(edges, refs, name):
        d = []
        for r in refs:
            later = edges[edges > r]
            if not len(later):
                raise FitError(f"no {name} edge after CLK's edge at {r * 1e9:.3f} ns")
            d.append(later[0] - r)
        return float(np.median(d)) * 1e9

    r = rises[cycles]
    out["t_gon_on_ns"] = after(crossings(wave["t"], wave["GON"], half, True), r, "GON rise")
    out["t_trk_on_ns"] = after(crossings(wave["t"], wave["TRK"], half, True), r, "TRK rise")
    out["t_trk_off_ns"] = after(crossings(wave["t"], wave["TRK"], half, False), r, "TRK fall")
    f = np.array([falls[falls > x][0] for x in r])
    out["t_gon_off_ns"] = after(crossings(wave["t"], wave["GON"], half, False), f, "GON fall")
    if not 0 < out["t_gon_on_ns"] < out["t_trk_on_ns"] < out["t_trk_off_ns"] < HELD_NS:
        raise FitError(f"the phases are out of order: {out}")
    return out


# ---- the switch (the model's own equation) ----------------------------------------------------

def tau_of(taus, u):
    """tau(u) = tau0 + tau1 u + tau2 u^2 (ns), never below 1 fs, as in the model."""
    return np.maximum(taus[0] + u * (taus[1] + u * taus[2]), 1e-6)


def tracked(u_of_t, t_on, t_off, taus, u_first=0.0, dt=MODEL_DT_NS, start=(1.0, 0.0)):
    """The held input-equivalent u_s of each window, as the model's switch gives it.

    u_of_t(t) is the input (V from vcm) at absolute times t (ns); t_on and t_off are arrays of
    each window's TRK edges (ns). Each window starts from start[0] u_prev + start[1] (the held
    node back near the last sample u_prev, the first window's u_prev being u_first) and follows
    du/dt = (u_in - u)/tau(u_in) exactly for an input held over each dt step (the input taken at
    the step's middle, as the model's benches feed it).
    """
    n = len(t_on)
    u_s = np.empty(n)
    prev = u_first
    steps = int(round((t_off[0] - t_on[0]) / dt))
    for k in range(n):
        state = start[0] * prev + start[1]
        edges = np.linspace(t_on[k], t_off[k], steps + 1)
        mids = 0.5 * (edges[:-1] + edges[1:])
        u_in = u_of_t(mids)
        decay = np.exp(-np.diff(edges) / tau_of(taus, u_in))
        for j in range(steps):
            state = u_in[j] + (state - u_in[j]) * decay[j]
        u_s[k] = prev = state
    return u_s


def tracked_fast(u_of_t, t_on, t_off, taus, u_first=0.0, dt=MODEL_DT_NS, start=(1.0, 0.0)):
    """tracked() vectorised over windows, each from its own start value.

    The start of window k is start[0] u_s[k-1] + start[1]: the windows' drives are summed at
    once, then chained in order (the same result as tracked(), checked in tests/)."""
    steps = int(round((t_off[0] - t_on[0]) / dt))
    frac = (np.arange(steps) + 0.5) / steps
    mids = t_on[:, None] + frac[None, :] * (t_off - t_on)[:, None]
    u_in = u_of_t(mids)
    h = ((t_off - t_on) / steps)[:, None]
    decay = np.exp(-h / tau_of(taus, u_in))
    # u_s = sum_j u_in[j] (1 - d_j) prod_{i>j} d_i + start prod_i d_i
    tail = np.cumprod(decay[:, ::-1], axis=1)[:, ::-1]       # prod_{i>=j} d_i
    after = np.concatenate([tail[:, 1:], np.ones((len(t_on), 1))], axis=1)   # prod_{i>j}
    drive = np.sum(u_in * (1 - decay) * after, axis=1)
    whole = tail[:, 0]
    u_s = np.empty(len(t_on))
    prev = u_first
    for k in range(len(t_on)):
        u_s[k] = prev = drive[k] + (start[0] * prev + start[1]) * whole[k]
    return u_s


# ---- fits ------------------------------------------------------------------------------------

def lstsq(columns, y, what):
    a = np.array(columns, dtype=float).T
    if a.shape[0] < a.shape[1] + 2:
        raise FitError(f"{what}: {a.shape[0]} points for {a.shape[1]} unknowns")
    c, _, rank, _ = np.linalg.lstsq(a, y, rcond=None)
    if rank < a.shape[1]:
        raise FitError(f"{what}: the fit is singular")
    return c, y - a @ c


def static_fit(u, u_prev, held, shift):
    """held = c0 + c1 u + c2 u^2 + c3 u^3 + mem u_prev + kb shift: ((c0, c1, c2, c3, mem), kb,
    rms residue, largest residue)."""
    c, e = lstsq([np.ones_like(u), u, u ** 2, u ** 3, u_prev, shift], held, "static fit")
    return c[:5], float(c[5]), float(np.sqrt(np.mean(e ** 2))), float(np.max(np.abs(e)))


def tracking_fit(u_of_t, t_on, t_off, held, c0, c1, mem, tau0, start=(1.0, 0.0), iterations=200):
    """Levenberg-Marquardt on the model's own switch: (aperture, tau1, tau2, c2, c3), rms residue.

    held[k] = c0 + n0 + (c1 + g) u_s + c2 u_s^2 + c3 u_s^3 + mem u_s[k-1], u_s the switch's state
    at t_off + aperture (the effective sampling instant after TRK's 50 % fall), tau0 given; the
    first sample given is a lead-in (its u_s starts the chain) and is left out of the residue.
    n0 and g are the sine run's own offset and gain, printed and left out of the model (they
    stay near zero where the model holds).
    """
    p = np.zeros(7)   # aperture tau1 tau2 c2 c3 n0 g

    def residue(p):
        u = tracked_fast(u_of_t, t_on, t_off + p[0], np.array([tau0, p[1], p[2]]), start=start)
        model = (c0 + p[5] + (c1 + p[6]) * u + p[3] * u ** 2 + p[4] * u ** 3
                 + mem * np.concatenate([[0.0], u[:-1]]))
        return (held - model)[1:]

    steps = np.array([1e-4, 1e-4, 1e-3, 1e-4, 1e-4, 1e-6, 1e-6])
    r = residue(p)
    lam = 1e-3
    history = [np.sum(r ** 2)]
    for _ in range(iterations):
        # a long, slow descent has converged when 20 steps gained less than 0.1 %
        if len(history) > 20 and history[-21] - history[-1] < 1e-3 * history[-1]:
            break
        jac = np.empty((len(r), len(p)))
        for i in range(len(p)):
            q = p.copy()
            q[i] += steps[i]
            jac[:, i] = (residue(q) - r) / steps[i]
        scale = np.linalg.norm(jac, axis=0)
        if not np.all(scale > 0):
            raise FitError("tracking fit: a parameter has no effect on the held samples")
        js = jac / scale
        a = js.T @ js
        dp = np.linalg.solve(a + lam * np.diag(np.diag(a)), -js.T @ r) / scale
        r_new = residue(p + dp)
        if np.sum(r_new ** 2) < np.sum(r ** 2):
            done = np.sum(r ** 2) - np.sum(r_new ** 2) < 1e-7 * np.sum(r ** 2)
            p, r, lam = p + dp, r_new, max(lam / 10, 1e-12)
            history.append(np.sum(r ** 2))
            if done:
                break
        else:
            lam *= 10
            if lam > 1e8:
                break
    else:
        raise FitError(f"tracking fit: no convergence in {iterations} steps")
    return p[:5], float(np.sqrt(np.mean(r ** 2))), p[5:]


def switch_start(wave, side, src, rises, t_on_ns, ks):
    """Where the held node starts tracking: V(VG) just before TRK's rise against the last held
    V(VG), both input-equivalent (V(VG) = VG0 + g u over the held instants), fitted as
    start = lam u_prev + b. Returns lam, b (V), rms (V)."""
    th = rises + HELD_NS * 1e-9
    vg_h = at(wave, "VG" + side, th)
    u = at(wave, src, th) - VCM
    c, _ = lstsq([np.ones_like(u[ks]), u[ks]], vg_h[ks], "held node against input")
    vg0, g = c
    before = at(wave, "VG" + side, rises + (t_on_ns - 0.02) * 1e-9)
    k = np.array([x for x in ks if x >= 1])
    start = (before[k] - vg0) / g
    prev = (vg_h[k - 1] - vg0) / g
    c, e = lstsq([prev, np.ones_like(prev)], start, "switch start")
    return float(c[0]), float(c[1]), float(np.sqrt(np.mean(e ** 2)))


def switch_tau(wave, side, rises, t_on_ns, t_off_ns, ks):
    """tau0 of the switch (ns) from the held node's steps in the DC windows: the time from 80 % to
    30 % of the step in V(VG), over ln(8/3), median over the windows whose step exceeds 0.1 V
    (30 %, not 10 %: a slow switch still gets there inside the track phase)."""
    t, vg = wave["t"], wave["VG" + side]
    taus = []
    for k in ks:
        a, b = rises[k] + t_on_ns * 1e-9, rises[k] + t_off_ns * 1e-9
        m = (t >= a) & (t <= b)
        tt, v = t[m], vg[m]
        final = float(np.interp(b - 0.1e-9, t, vg))
        step = v[0] - final
        if abs(step) < 0.1:
            continue
        e = (v - final) / step
        t80 = crossings(tt, e, 0.8, False)
        t30 = crossings(tt, e, 0.3, False)
        if len(t80) and len(t30) and t30[0] > t80[0]:
            taus.append((t30[0] - t80[0]) * 1e9 / math.log(8 / 3))
    if len(taus) < 3:
        raise FitError(f"switch tau of side {side}: {len(taus)} steps found, 3 or more expected")
    return float(np.median(taus))


RECHARGE_FROM_V, RECHARGE_TO_V = 0.02, 0.10   # the span above the held value where alpha is read


def recharge_alpha(wave, side, held_times, gon_falls, next_rises):
    """alpha = I1/C_L (V/ns) of one side: the output's rise from 20 to 100 mV above its held value
    after GON has fallen (MF off, MCS in saturation charging C_L at the held level's current),
    median over the windows. held_times, gon_falls and next_rises (s) give each window's held
    instant, GON's fall and the next CLK rise, before which the span must be crossed."""
    t, out = wave["t"], wave["OUT" + side]
    rates = []
    for th, gf, nr in zip(held_times, gon_falls, next_rises):
        held = float(np.interp(th, t, out))
        m = (t >= gf) & (t <= nr)
        t1 = crossings(t[m], out[m], held + RECHARGE_FROM_V, True)
        t2 = crossings(t[m], out[m], held + RECHARGE_TO_V, True)
        if len(t1) and len(t2) and t2[0] > t1[0]:
            rates.append((RECHARGE_TO_V - RECHARGE_FROM_V) / (t2[0] - t1[0]) * 1e-9)
    if len(rates) < 3:
        raise FitError(f"recharge of side {side}: {len(rates)} windows crossed the span, 3 or more expected")
    return float(np.median(rates))


def coth_fit(wave, side, t_start, t_stop, vdd, alpha):
    """beta = k/C_L (1/(V ns)) and theta (V) of one side with alpha = I1/C_L given, from the
    windows [t_start, t_stop] (s): dV/dt = alpha - beta (w - theta)^2 with w = V(OUT) - V(VG),
    over the points where the follower is on (OUT more than 50 mV below VDD). For each theta,
    beta is linear (least squares); theta by a 2 mV grid over the span of w, then golden sections.
    Returns beta, theta, rms (V/ns)."""
    t = wave["t"]
    out, vg = wave["OUT" + side], wave["VG" + side]
    ws, ys = [], []
    for a, b in zip(t_start, t_stop):
        m = (t >= a) & (t <= b)
        tt, vo, gg = t[m], out[m], vg[m]
        if len(tt) < 20:
            raise FitError(f"coth fit: {len(tt)} points in a window")
        dv = np.diff(vo) / np.diff(tt) * 1e-9            # V/ns
        mid_v = 0.5 * (vo[1:] + vo[:-1])
        mid_g = 0.5 * (gg[1:] + gg[:-1])
        on = mid_v < vdd - 0.05
        ws.append((mid_v - mid_g)[on])
        ys.append(dv[on])
    w, y = np.concatenate(ws), np.concatenate(ys)
    if len(w) < 20:
        raise FitError(f"coth fit of side {side}: {len(w)} points with the follower on")

    def at_theta(theta):
        x = (w - theta) ** 2
        beta = -float(np.sum(x * (y - alpha)) / np.sum(x * x))
        return float(np.sqrt(np.mean((y - alpha + beta * x) ** 2))), beta

    grid = np.arange(float(np.min(w)) - 0.5, float(np.max(w)) + 0.002, 0.002)
    k = int(np.argmin([at_theta(x)[0] for x in grid]))
    lo, hi = grid[max(k - 1, 0)], grid[min(k + 1, len(grid) - 1)]
    g = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        x1, x2 = hi - g * (hi - lo), lo + g * (hi - lo)
        if at_theta(x1)[0] < at_theta(x2)[0]:
            hi = x2
        else:
            lo = x1
    theta = (lo + hi) / 2
    rms, beta = at_theta(theta)
    if not beta > 0:
        raise FitError(f"coth fit of side {side}: k/C_L = {beta:g} is not positive")
    return beta, theta, rms


def coth_curve(t_ns, v0, a, alpha, beta):
    """The model's follower from V(0) = v0 with a constant a: coth above a + s, tanh between a and
    a + s, the ramp at alpha below a (the reference notes, Section III)."""
    s = math.sqrt(alpha / beta)
    r = math.sqrt(alpha * beta)
    x = (v0 - a) / s
    t_ns = np.asarray(t_ns, dtype=float)
    if x > 1:
        return a + s / np.tanh(r * t_ns + 0.5 * math.log((x + 1) / (x - 1)))
    if x == 1:
        return np.full_like(t_ns, a + s)
    if x >= 0:
        return a + s * np.tanh(r * t_ns + 0.5 * math.log((1 + x) / (1 - x)))
    t_on = (a - v0) / alpha
    return np.where(t_ns <= t_on, v0 + alpha * t_ns, a + s * np.tanh(r * np.maximum(t_ns - t_on, 0)))


# ---- the runs ------------------------------------------------------------------------------------

LEVELS_NAMES = "clks inps inns OUTP OUTN VDD PON GON TRK VGP VGN VBP".split()
TRACKING_NAMES = "clks inps inns OUTP OUTN VDD VGP VGN VBP".split()
SUPPLY_NAMES = "clks inps inns OUTP OUTN VDD VBP".split()
LEVELS_CYCLES, LEVELS_A = 37, range(1, 27)     # burst A: cycles 0..26 (0 starts from the operating point)
LEVELS_STOP, LEVELS_20 = 27, range(31, 37)     # first after the stop; the 20 MS/s burst
TRACKING_CYCLES, TRACKING_LEAD = 68, 4
SUPPLY_CYCLES, SUPPLY_LEAD = 20, 2


def bias_shift(rises_ns, q, tau):
    """The lasting part of VBP's kicks at each window's start: shift[i] = (shift[i-1] + q)
    exp(-(t[i] - t[i-1])/tau), from zero before the first window (the model's recursion)."""
    shift = np.zeros(len(rises_ns))
    for i in range(1, len(rises_ns)):
        shift[i] = (shift[i - 1] + q) * math.exp(-(rises_ns[i] - rises_ns[i - 1]) / tau)
    return shift


def bias_fit(rises_ns, vbp_held, vbp_before):
    """VBP at the held instants = VBP before the first window + kick + shift(q, tau): the in-window
    kick at 5 ns, the lasting kick q per window and its recovery tau (ns) through the bias diode;
    tau by a search over 5 to 2000 ns (a grid, then golden sections), the rest by least squares.
    Returns kick, q, tau, rms."""
    best = None
    for tau in np.exp(np.linspace(math.log(5.0), math.log(2000.0), 600)):
        unit = bias_shift(rises_ns, 1.0, tau)
        c, e = lstsq([np.ones_like(unit), unit], vbp_held - vbp_before, "bias fit")
        rms = float(np.sqrt(np.mean(e ** 2)))
        if best is None or rms < best[3]:
            best = (float(c[0]), float(c[1]), float(tau), rms)
    def rms_at(tau):
        unit = bias_shift(rises_ns, 1.0, tau)
        c, e = lstsq([np.ones_like(unit), unit], vbp_held - vbp_before, "bias fit")
        return float(np.sqrt(np.mean(e ** 2))), float(c[0]), float(c[1])

    # golden-section search on log(tau) between the grid's neighbours of the best
    lo, hi = math.log(best[2]) - 0.02, math.log(best[2]) + 0.02
    g = (math.sqrt(5) - 1) / 2
    x1, x2 = hi - g * (hi - lo), lo + g * (hi - lo)
    f1, f2 = rms_at(math.exp(x1))[0], rms_at(math.exp(x2))[0]
    for _ in range(60):
        if f1 < f2:
            hi, x2, f2 = x2, x1, f1
            x1 = hi - g * (hi - lo)
            f1 = rms_at(math.exp(x1))[0]
        else:
            lo, x1, f1 = x1, x2, f2
            x2 = lo + g * (hi - lo)
            f2 = rms_at(math.exp(x2))[0]
    tau = math.exp((lo + hi) / 2)
    rms, kick, q = rms_at(tau)
    if rms <= best[3]:
        best = (kick, q, tau, rms)
    if not best[2] < 1999.0:
        raise FitError(f"bias fit: no recovery time below 2 us ({best})")
    return best


def steady_shift(q, tau, period):
    """The shift at a window's start in steady clocking at `period` (ns): q / (exp(T/tau) - 1)."""
    return q / math.expm1(period / tau)


def fit_levels(path, vdd, t_sample=None):
    """Timing, bias, static terms, coth and the switch's tau0 from the levels run. The static fit
    takes each sample as the model's switch holds it (tracked from the last sample with tau0 up
    to t_sample, TRK's fall until the tracking fit gives the aperture), so that a slow switch's
    residue is not counted twice (in the switch and in mem)."""
    w = read_wave(path, LEVELS_NAMES)
    rises, falls = clock_edges(w, vdd, LEVELS_CYCLES)
    a = np.array(LEVELS_A)
    p = phase_timing(w, vdd, rises, falls, a[2:])
    th = rises + HELD_NS * 1e-9
    res = {"timing": p, "sides": {}}
    r_ns = rises * 1e9
    res["t80_ns"] = float(np.median(np.diff(r_ns[a])))
    kick, q, tau, brms = bias_fit(r_ns, at(w, "VBP", th), float(at(w, "VBP", np.array([rises[0] - 1e-9]))[0]))
    res["bias"] = {"kick": kick, "q": q, "tau": tau, "rms": brms}
    shift = bias_shift(r_ns, q, tau) - steady_shift(q, tau, res["t80_ns"])
    every = np.arange(1, LEVELS_CYCLES)       # each cycle but the first (no last sample before it)
    for side, src in (("p", "inps"), ("n", "inns")):
        tau0 = switch_tau(w, side.upper(), rises, p["t_trk_on_ns"], p["t_trk_off_ns"], a)
        lam, b, srms = switch_start(w, side.upper(), src, rises, p["t_trk_on_ns"], a)
        ts = t_sample[side] if t_sample else p["t_trk_off_ns"]
        source = w[src] - VCM
        u_of_t = lambda tn, source=source: np.interp(tn * 1e-9, w["t"], source)
        u = tracked_fast(u_of_t, r_ns + p["t_trk_on_ns"], r_ns + ts, np.array([tau0, 0.0, 0.0]),
                         start=(lam, b))
        held = at(w, "OUT" + side.upper(), th)
        c, kb, rms, worst = static_fit(u[every], u[every - 1], held[every], shift[every])
        t_on = rises[a] + p["t_gon_on_ns"] * 1e-9 + 0.05e-9
        gon_falls = np.array([falls[falls > x][0] for x in rises[a]]) + p["t_gon_off_ns"] * 1e-9
        alpha = recharge_alpha(w, side.upper(), th[a], gon_falls, rises[a + 1])
        beta, theta, crms = coth_fit(w, side.upper(), t_on, th[a], vdd, alpha)
        res["sides"][side] = {
            "static": c, "kb": kb, "static_rms_v": rms, "static_max_v": worst, "alpha": alpha, "beta": beta,
            "theta": theta, "coth_rms": crms, "tau0": tau0, "start": (lam, b), "start_rms": srms}
    return res


def fit_tracking(path, vdd, lv):
    w = read_wave(path, TRACKING_NAMES)
    rises, _ = clock_edges(w, vdd, TRACKING_CYCLES)
    th = rises + HELD_NS * 1e-9
    r_ns = rises * 1e9
    b = lv["bias"]
    shift = (bias_shift(r_ns, b["q"], b["tau"]) - steady_shift(b["q"], b["tau"], lv["t80_ns"]))[TRACKING_LEAD - 1:]
    res = {}
    t_on = r_ns + lv["timing"]["t_trk_on_ns"]
    t_off = r_ns + lv["timing"]["t_trk_off_ns"]
    k = slice(TRACKING_LEAD - 1, None)
    for side, src in (("p", "inps"), ("n", "inns")):
        # the input of each side from the deck's own source node (a sine, fitted, so nothing is retyped)
        u_of_t = sine_of(w["t"], w[src] - VCM)
        L = lv["sides"][side]
        held = at(w, "OUT" + side.upper(), th)[k] - L["kb"] * shift
        c = L["static"]
        q, rms, nuis = tracking_fit(u_of_t, t_on[k], t_off[k], held, c[0], c[1], c[4], L["tau0"], L["start"])
        res[side] = {"aperture": q[0], "tau": [L["tau0"], q[1], q[2]], "c2": q[3], "c3": q[4],
                     "rms_v": rms, "n0": nuis[0], "g": nuis[1]}
    return res


def sine_of(t, v):
    """A function u(t_ns) of the sine in the samples v(t): frequency from the zero crossings,
    amplitude and phase by least squares (the source of the deck, sin(cm amp f))."""
    z = crossings(t, v, 0.0, True)
    if len(z) < 3:
        raise FitError("the tracking record's input has fewer than 3 periods")
    f = (len(z) - 1) / (z[-1] - z[0])
    c, e = lstsq([np.sin(2 * np.pi * f * t), np.cos(2 * np.pi * f * t), np.ones_like(t)], v, "input sine")
    if np.sqrt(np.mean(e ** 2)) > 1e-6:
        raise FitError(f"the tracking record's input is no sine (rms residue {np.sqrt(np.mean(e ** 2)):.3g} V)")
    fn = f * 1e-9
    return lambda tn: c[0] * np.sin(2 * np.pi * fn * tn) + c[1] * np.cos(2 * np.pi * fn * tn) + c[2]


def fit_supply(path, vdd, lv):
    """Per side: held = const + kvdd dVDD(held) + kvdds dVDD(sampling instant), after the model's
    bias term (kb times the VBP shift) is taken off."""
    w = read_wave(path, SUPPLY_NAMES)
    rises, _ = clock_edges(w, vdd, SUPPLY_CYCLES)
    th = rises + HELD_NS * 1e-9
    k = slice(SUPPLY_LEAD, None)
    b = lv["bias"]
    shift = (bias_shift(rises * 1e9, b["q"], b["tau"]) - steady_shift(b["q"], b["tau"], lv["t80_ns"]))[k]
    dv_h = at(w, "VDD", th)[k] - vdd
    res = {}
    for side in "pn":
        ts = rises + lv["t_sample_ns"][side] * 1e-9
        dv_s = at(w, "VDD", ts)[k] - vdd
        y = at(w, "OUT" + side.upper(), th)[k] - lv["sides"][side]["kb"] * shift
        c, e = lstsq([np.ones_like(y), dv_h, dv_s], y, "supply fit")
        res[side] = {"kvdd": float(c[1]), "kvdds": float(c[2]), "rms_v": float(np.sqrt(np.mean(e ** 2)))}
    return res


def read_pairs(path, want):
    """Lines `name value` ('#' lines are comments): {name: value} for each wanted name, each a
    positive finite number."""
    try:
        with open(path, encoding="ascii") as f:
            lines = [x.split() for x in f.read().splitlines() if x.strip() and not x.startswith("#")]
    except (OSError, UnicodeDecodeError) as e:
        raise FitError(f"{path}: can't read the record ({e})") from e
    got = {}
    for fields in lines:
        if len(fields) != 2:
            raise FitError(f"{path}: garbled line {' '.join(fields)!r}")
        try:
            got[fields[0]] = float(fields[1])
        except ValueError as e:
            raise FitError(f"{path}: not a number: {' '.join(fields)!r}") from e
    missing = [x for x in want if x not in got]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    if not all(math.isfinite(got[x]) and got[x] > 0 for x in want):
        raise FitError(f"{path}: a figure is not a positive number")
    return got


def dominant_pole_noise(path):
    """kT/C from a held node's noise spectrum (wrdata: frequency, V/sqrt(Hz)): S0^2 (pi/2) f3,
    S0 the density at the lowest frequency and f3 the frequency where it has fallen to S0/sqrt(2)
    (log-interpolated); the rms that one resistance on one capacitance gives. Returns (rms, f3)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise FitError(f"{path}: can't read the spectrum ({e})") from e
    if data.shape[0] < 20 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: not a spectrum of 20 or more points")
    f, sd = data[:, 0], data[:, 1]
    if not np.all(np.diff(f) > 0) or not np.all(sd > 0):
        raise FitError(f"{path}: frequencies do not rise or a density is not positive")
    s0 = sd[0]
    if abs(sd[min(20, len(sd) - 1)] / s0 - 1) > 0.01:
        raise FitError(f"{path}: the density is not flat at low frequency")
    below = np.where(sd < s0 / math.sqrt(2))[0]
    if not len(below) or below[0] == 0:
        raise FitError(f"{path}: the density never falls by 3 dB")
    k = below[0]
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = math.log(sd[k - 1]), math.log(sd[k])
    f3 = math.exp(x0 + (math.log(s0 / math.sqrt(2)) - y0) / (y1 - y0) * (x1 - x0))
    return math.sqrt(s0 ** 2 * math.pi / 2 * f3), f3


def fit_all(runs, vdd):
    """Every block run's fit: (parameters, diagnostics)."""
    levels = os.path.join(runs, "levels", "levels_wave.txt")
    tracking = os.path.join(runs, "tracking", "tracking_wave.txt")
    # two passes: the static terms with the sampling instant at TRK's fall, the tracking terms
    # (and the aperture), then both again with the fitted sampling instant
    lv = fit_levels(levels, vdd)
    tr = fit_tracking(tracking, vdd, lv)
    t_sample = {s: lv["timing"]["t_trk_off_ns"] + tr[s]["aperture"] for s in "pn"}
    lv = fit_levels(levels, vdd, t_sample)
    tr = fit_tracking(tracking, vdd, lv)
    lv["t_sample_ns"] = {s: lv["timing"]["t_trk_off_ns"] + tr[s]["aperture"] for s in "pn"}
    su = fit_supply(os.path.join(runs, "supply", "supply_wave.txt"), vdd, lv)
    fol = read_pairs(os.path.join(runs, "noise", "noise.txt"), ["fol_p", "fol_n"])
    ktc = {s: dominant_pole_noise(os.path.join(runs, "noise", f"noise_vg{s}.txt")) for s in "pn"}
    t = lv["timing"]
    p = {"vdd_v": vdd, "vcm_v": VCM, "t_gon_on_ns": t["t_gon_on_ns"], "t_trk_on_ns": t["t_trk_on_ns"],
         "t_trk_fall_ns": t["t_trk_off_ns"], "t_gon_off_ns": t["t_gon_off_ns"], "t80_ns": lv["t80_ns"],
         "vbp_q_v": lv["bias"]["q"], "vbp_tau_ns": lv["bias"]["tau"]}
    diag = {"bias_kick_uv": lv["bias"]["kick"] * 1e6, "bias_rms_uv": lv["bias"]["rms"] * 1e6}
    for s in "pn":
        L, T, S = lv["sides"][s], tr[s], su[s]
        c = L["static"]
        p[f"t_sample_{s}_ns"] = lv["t_sample_ns"][s]
        p[f"c0_{s}"], p[f"c1_{s}"], p[f"c2_{s}"], p[f"c3_{s}"] = c[0], c[1], T["c2"], T["c3"]
        p[f"mem_{s}"] = c[4]
        p[f"tau0_{s}_ns"], p[f"tau1_{s}_ns"], p[f"tau2_{s}_ns"] = T["tau"]
        p[f"lam_{s}"], p[f"ustart_{s}_v"] = L["start"]
        p[f"alpha_{s}"], p[f"beta_{s}"] = L["alpha"], L["beta"]
        p[f"kb_{s}"] = L["kb"]
        p[f"kvdd_{s}"], p[f"kvdds_{s}"] = S["kvdd"], S["kvdds"]
        p[f"ktc_{s}_uv"], p[f"fol_{s}_uv"] = ktc[s][0] * 1e6, fol[f"fol_{s}"] * 1e6
        diag.update({f"{k}_{s}": v for k, v in {
            "static_rms_uv": L["static_rms_v"] * 1e6, "static_max_uv": L["static_max_v"] * 1e6,
            "tracking_rms_uv": T["rms_v"] * 1e6, "tracking_n0_uv": T["n0"] * 1e6, "tracking_g": T["g"],
            "supply_rms_uv": S["rms_v"] * 1e6, "coth_rms_v_per_ns": L["coth_rms"], "theta_v": L["theta"],
            "c2_levels": c[2], "c3_levels": c[3], "ktc_f3_ghz": ktc[s][1] * 1e-9,
            "start_rms_uv": L["start_rms"] * 1e6}.items()})
    return {k: float(v) for k, v in p.items()}, {k: float(v) for k, v in diag.items()}


# The parameter file: each name and its meaning (units in the name: _v, _ns, _uv; others given)
PARAMS = [
    ("vdd_v", "the corner's supply, the reference of the supply terms"),
    ("vcm_v", "input common mode of the block runs; u = V(IN) - vcm_v"),
    ("t_gon_on_ns", "GON's rise after CLK's rise (50 %): the follower turns on"),
    ("t_trk_on_ns", "TRK's rise after CLK's rise: the switch starts to track"),
    ("t_trk_fall_ns", "TRK's fall after CLK's rise (50 %), for reference"),
    ("t_gon_off_ns", "GON's fall after CLK's fall: the held output is valid until then"),
    ("t80_ns", "the clock period at which the static terms were taken (80 MS/s)"),
    ("vbp_q_v", "lasting VBP kick per window (the bias step, DR1)"),
    ("vbp_tau_ns", "VBP's recovery through the bias diode"),
]
SIDE = [
    ("t_sample_{s}_ns", "effective sampling instant after CLK's rise: TRK's fall + the aperture fitted on the sine"),
    ("c0_{s}", "P(u): offset, V"), ("c1_{s}", "P(u): gain, V/V"), ("c2_{s}", "P(u): u^2, 1/V"),
    ("c3_{s}", "P(u): u^3, 1/V^2"), ("mem_{s}", "trace of the last sample, V/V"),
    ("tau0_{s}_ns", "switch time constant"), ("tau1_{s}_ns", "its slope in u, ns/V"),
    ("tau2_{s}_ns", "its curvature in u, ns/V^2"),
    ("lam_{s}", "the held node at TRK's rise: lam u_prev + ustart (V/V)"),
    ("ustart_{s}_v", "the held node at TRK's rise: its offset, input-equivalent"),
    ("alpha_{s}", "I1/C_L, V/ns"), ("beta_{s}", "k/C_L, 1/(V ns)"),
    ("kb_{s}", "held output per volt of VBP shift, V/V"),
    ("kvdd_{s}", "held output per volt on VDD at the held instant, V/V"),
    ("kvdds_{s}", "held output per volt on VDD at the sampling instant, V/V"),
    ("ktc_{s}_uv", "kT/C at the held node, rms (.noise estimate)"),
    ("fol_{s}_uv", "follower with MCS at OUT, rms (.noise estimate)"),
]


def param_names():
    return [n for n, _ in PARAMS] + [n.format(s=s) for s in "pn" for n, _ in SIDE]


def write_params(path, p, header):
    with open(path, "w", encoding="ascii") as f:
        for line in header:
            f.write(f"# {line}\n")
        f.write("#\n")
        for n, what in PARAMS:
            f.write(f"# {n}: {what}\n")
        for n, what in SIDE:
            f.write(f"# {n.format(s='p')}, {n.format(s='n')}: {what}\n")
        for n in param_names():
            f.write(f"{n} {p[n]:.12g}\n")


def read_params(path):
    """A parameter file back: {name: value}; every name of param_names() must be there."""
    try:
        with open(path, encoding="ascii") as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise FitError(f"{path}: can't read the parameters ({e})") from e
    got = {}
    for n, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            got[fields[0]] = float(fields[1])
        except ValueError as e:
            raise FitError(f"{path}:{n}: garbled line {line!r}") from e
    missing = [x for x in param_names() if x not in got]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    return got


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("runs")
    ap.add_argument("params")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--run", required=True, help="what made the block runs (named in the header)")
    ap.add_argument("--vdd", type=float, required=True)
    a = ap.parse_args(argv[1:])
    try:
        p, diag = fit_all(a.runs, a.vdd)
    except FitError as e:
        print(f"fit.py: {e}", file=sys.stderr)
        return 2
    write_params(a.params, p, [
        "anaswitch_hold model parameters, one `name value` a line",
        "generator: model/fit.py",
        f"corner: {a.corner}",
        f"run: {a.run}",
        "block runs: model/decks/levels.sp, tracking.sp, supply.sp, noise.sp",
        "noise: ktc and fol are estimates from .noise, not a transient noise simulation"])
    for k, v in diag.items():
        print(f"# fit {k} {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
