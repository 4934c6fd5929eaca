"""Tests of the model's fitting code (model/fit.py) and the bench's deck reading (model/bench.py):
signals with known answers, tight enough to catch a factor of 2 or a swapped sign, and missing or
garbled records, which must fail. The bench's spectra are scripts/spectrum.py's (test_spectrum.py)."""
import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench      # noqa: E402
import fit        # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def integrate(v0, a, i1, k, c_l, t_end, n=200000):
    """C_L dV/dt = I1 - k (V - a)^2 by fourth-order Runge-Kutta (times in ns, C_L in pF, I in mA:
    V/ns), the follower off (k = 0) below a as in the model."""
    def f(v):
        return (i1 - (k * (v - a) ** 2 if v > a else 0.0)) / c_l
    h = t_end / n
    v, out = v0, [v0]
    for _ in range(n):
        k1 = f(v)
        k2 = f(v + h / 2 * k1)
        k3 = f(v + h / 2 * k2)
        k4 = f(v + h * k3)
        v += h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        out.append(v)
    return np.linspace(0, t_end, n + 1), np.array(out)


class CothBranch(unittest.TestCase):
    # the reference notes' Fig. 4 numbers: k 0.625 A/V^2, I1 4 mA, V_TH 0.2 V, C_L 2.5 pF
    k, i1, c_l = 0.625, 4.0, 2.5          # mA/V^2 as A/V^2 x 1e3 / 1e3 (mA, pF, ns)
    vg, vth = 0.3, 0.2

    def curve(self, v0, t):
        a = self.vg + self.vth
        alpha, beta = self.i1 / self.c_l, self.k / self.c_l
        return fit.coth_curve(t, v0, a, alpha, beta)

    def test_from_vdd_above_a_plus_s(self):
        a, s = self.vg + self.vth, math.sqrt(self.i1 / self.k)
        v0 = 1.2 + a + s                                  # well above a + s: the coth branch
        t, v = integrate(v0, a, self.i1, self.k, self.c_l, 3.0)
        self.assertGreater(v0, a + s)
        self.assertLess(np.max(np.abs(self.curve(v0, t) - v)), 1e-9)

    def test_from_below_a_plus_s_tanh(self):
        a, s = self.vg + self.vth, math.sqrt(self.i1 / self.k)
        v0 = a + 0.3 * s                                  # between a and a + s: the tanh branch
        t, v = integrate(v0, a, self.i1, self.k, self.c_l, 3.0)
        self.assertLess(np.max(np.abs(self.curve(v0, t) - v)), 1e-9)

    def test_from_below_a_ramp_then_tanh(self):
        a = self.vg + self.vth
        v0 = a - 0.2                                      # follower off: I1/C_L, then tanh
        t, v = integrate(v0, a, self.i1, self.k, self.c_l, 3.0)
        self.assertLess(np.max(np.abs(self.curve(v0, t) - v)), 1e-6)

    def test_tanh_form_fails_from_above(self):
        # the log argument of (3-a)/(3-b) is below -1 from above a + s: no real value (DR6)
        a, s = self.vg + self.vth, math.sqrt(self.i1 / self.k)
        v0 = a + 2 * s
        arg = -1 + 2 * s / (a + s - v0)
        self.assertLess(arg, -1)


class FollowerFit(unittest.TestCase):
    """alpha = I1/C_L from the recharge once GON has fallen; beta and theta with alpha given."""
    alpha, beta, theta, vdd = 0.26, 16.0, 0.24, 1.32

    def windows(self, n=6):
        """n windows 12.5 ns apart: from VDD at GON's rise (0.7 ns) the coth branch to a + s, held;
        GON falls at 6.8 ns, then the output dips 5 mV for 0.1 ns and ramps at alpha to VDD."""
        t = np.arange(0, 12.5 * n, 0.001)                 # ns
        out, vg = np.full_like(t, self.vdd), np.full_like(t, self.vdd)
        s = math.sqrt(self.alpha / self.beta)
        held = []
        for k in range(n):
            r = 12.5 * k
            target = 0.45 + 0.02 * k
            a = target - s
            on = (t >= r + 0.7) & (t < r + 6.8)
            out[on] = fit.coth_curve(t[on] - r - 0.7, self.vdd, a, self.alpha, self.beta)
            vg[on] = a - self.theta
            v_end = out[on][-1]
            off = (t >= r + 6.8) & (t < r + 12.5)
            tt = t[off] - r - 6.8
            ramp = v_end - 0.005 + self.alpha * np.maximum(tt - 0.1, 0)
            out[off] = np.minimum(np.where(tt < 0.1, v_end - 0.05 * tt, ramp), self.vdd)
            held.append(r + 5.0)
        wave = {"t": t * 1e-9, "OUTP": out, "VGP": vg}
        rises = 12.5 * np.arange(n)
        return wave, rises, np.array(held)

    def test_recharge_reads_alpha(self):
        wave, rises, held = self.windows()
        got = fit.recharge_alpha(wave, "P", held * 1e-9, (rises + 6.8) * 1e-9, (rises + 12.5) * 1e-9)
        self.assertAlmostEqual(got, self.alpha, delta=1e-3)   # not half, not twice

    def test_recharge_needs_three_windows(self):
        wave, rises, held = self.windows(2)
        with self.assertRaises(fit.FitError):
            fit.recharge_alpha(wave, "P", held * 1e-9, (rises + 6.8) * 1e-9, (rises + 12.5) * 1e-9)

    def test_beta_and_theta_with_alpha_given(self):
        wave, rises, held = self.windows()
        beta, theta, rms = fit.coth_fit(wave, "P", (rises + 0.75) * 1e-9, held * 1e-9, self.vdd, self.alpha)
        self.assertAlmostEqual(beta, self.beta, delta=0.05)
        self.assertAlmostEqual(theta, self.theta, delta=1e-3)
        self.assertLess(rms, 0.01)
        # a wrong alpha (half) fits worse and moves beta
        beta2, _, rms2 = fit.coth_fit(wave, "P", (rises + 0.75) * 1e-9, held * 1e-9, self.vdd, self.alpha / 2)
        self.assertGreater(rms2, 2 * rms)
        self.assertGreater(abs(beta2 - self.beta), 0.5)


class StaticFit(unittest.TestCase):
    def test_known_polynomial_memory_and_bias(self):
        rng = np.random.default_rng(1)
        u = rng.uniform(-0.125, 0.125, 40)
        u_prev = np.concatenate([[0.0], u[:-1]])
        shift = 1e-4 * np.exp(-np.arange(40) / 8.0)
        c = [0.607, 0.967, 0.0165, -0.03, -0.002]
        held = c[0] + c[1] * u + c[2] * u ** 2 + c[3] * u ** 3 + c[4] * u_prev - 0.65 * shift
        got, kb, rms, worst = fit.static_fit(u, u_prev, held, shift)
        self.assertLess(worst, 1e-12)
        for g, w in zip(got, c):
            self.assertAlmostEqual(g, w, places=9)
        self.assertAlmostEqual(kb, -0.65, places=6)

    def test_sign_of_memory(self):
        u = np.random.default_rng(4).permutation(np.linspace(-0.1, 0.1, 21))
        u_prev = np.concatenate([[0.0], u[:-1]])
        held = 0.6 + 0.97 * u - 0.002 * u_prev
        got, _, _, _ = fit.static_fit(u, u_prev, held, np.linspace(0, 1, 21) ** 2)
        self.assertAlmostEqual(got[4], -0.002, places=9)


class TrackingFit(unittest.TestCase):
    def test_known_switch_terms(self):
        f, amp = 38.75e-3, 0.125                          # GHz (1/ns), V
        u_of_t = lambda t: amp * np.sin(2 * np.pi * f * t)
        rises = 2.0625 + 12.5 * np.arange(40)
        t_on, t_off = rises + 0.967, rises + 2.21
        true = dict(ap=0.2, tau1=0.017, tau2=0.008, c2=0.0163, c3=0.0032)
        c0, c1, mem, tau0 = 0.607, 0.967, -0.002, 0.08
        u = fit.tracked_fast(u_of_t, t_on, t_off + true["ap"], np.array([tau0, true["tau1"], true["tau2"]]))
        held = c0 + c1 * u + true["c2"] * u ** 2 + true["c3"] * u ** 3 + mem * np.concatenate([[0.0], u[:-1]])
        p, rms, nuis = fit.tracking_fit(u_of_t, t_on, t_off, held, c0, c1, mem, tau0)
        self.assertLess(rms, 1e-9)
        self.assertAlmostEqual(p[0], true["ap"], delta=1e-4)
        self.assertAlmostEqual(p[1], true["tau1"], delta=2e-4)
        self.assertAlmostEqual(p[2], true["tau2"], delta=2e-3)
        self.assertAlmostEqual(p[3], true["c2"], delta=2e-5)
        self.assertAlmostEqual(p[4], true["c3"], delta=2e-4)
        self.assertLess(abs(nuis[0]), 1e-8)
        self.assertLess(abs(nuis[1]), 1e-6)

    def test_fast_matches_stepwise(self):
        u_of_t = lambda t: 0.1 * np.sin(2 * np.pi * 0.038 * t)
        rises = 12.5 * np.arange(6)
        taus = np.array([0.08, 0.02, -0.01])
        a = fit.tracked(u_of_t, rises + 1.0, rises + 2.4, taus)
        b = fit.tracked_fast(u_of_t, rises + 1.0, rises + 2.4, taus)
        self.assertLess(np.max(np.abs(a - b)), 1e-12)


class BiasFit(unittest.TestCase):
    def test_known_kick_and_recovery(self):
        rises = np.concatenate([2 + 12.5 * np.arange(27), 339.5 + 400 + 12.5 * np.arange(4),
                                789.5 + 50 * np.arange(6)])
        q, tau, kick, before = 2.0e-4, 71.0, -1.66e-3, 0.6629
        vbp = before + kick + fit.bias_shift(rises, q, tau)
        k2, q2, tau2, rms = fit.bias_fit(rises, vbp, before)
        self.assertAlmostEqual(k2, kick, delta=1e-8)
        self.assertAlmostEqual(q2, q, delta=1e-7)
        self.assertAlmostEqual(tau2, tau, delta=0.5)

    def test_steady_shift(self):
        q, tau, T = 2e-4, 70.0, 12.5
        r = 12.5 * np.arange(400)
        self.assertAlmostEqual(fit.bias_shift(r, q, tau)[-1], fit.steady_shift(q, tau, T), places=12)


class SupplyFit(unittest.TestCase):
    def test_known_coupling(self):
        # a synthetic supply run: 20 cycles, VDD with 20 mV at 10 MHz, each side's output
        # const + kvdd dVDD(t) (the held instant) + kvdds dVDD(sampling instant)
        vdd, t = 1.2, np.arange(0, 245e-9, 10e-12)
        dv = 0.02 * np.sin(2 * np.pi * 10e6 * t)
        clk = np.zeros_like(t)
        for k in range(20):
            r = 2e-9 + k * 12.5e-9
            clk[(t >= r) & (t < r + 6.25e-9)] = vdd
        lv = {"bias": {"q": 0.0, "tau": 70.0}, "t80_ns": 12.5, "t_sample_ns": {"p": 2.43, "n": 2.43},
              "sides": {"p": {"kb": 0.0}, "n": {"kb": 0.0}}}
        dv_s = np.interp(t - 5e-9 + 2.43e-9, t, dv)        # dVDD at the sampling instant of each held time
        outs = {"p": 0.607 + 0.0597 * dv - 0.0484 * dv_s, "n": 0.607 - 0.03 * dv + 0.01 * dv_s}
        cols = [t, clk, t, 0 * t + 0.15, t, 0 * t + 0.15, t, outs["p"], t, outs["n"], t, vdd + dv, t, 0 * t + 0.66]
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "supply_wave.txt")
            np.savetxt(path, np.column_stack(cols))
            res = fit.fit_supply(path, vdd, lv)
        # the held instant is 5 ns after the 50 % rise, the sampling instant 2.43 ns: the
        # synthetic outputs take dVDD at (held - 5 + 2.43) ns, which is the sampling instant
        self.assertAlmostEqual(res["p"]["kvdd"], 0.0597, delta=5e-4)
        self.assertAlmostEqual(res["p"]["kvdds"], -0.0484, delta=5e-4)
        self.assertAlmostEqual(res["n"]["kvdd"], -0.03, delta=5e-4)
        self.assertAlmostEqual(res["n"]["kvdds"], 0.01, delta=5e-4)


class Noise(unittest.TestCase):
    def test_dominant_pole_is_kt_over_c(self):
        k_b, temp, r, c = 1.380649e-23, 300.15, 111.0, 0.5e-12
        f = np.logspace(3, 12, 181)
        s = np.sqrt(4 * k_b * temp * r) / np.sqrt(1 + (2 * np.pi * f * r * c) ** 2)
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "noise_vgp.txt")
            np.savetxt(path, np.column_stack([f, s]))
            rms, f3 = fit.dominant_pole_noise(path)
        self.assertAlmostEqual(rms / math.sqrt(k_b * temp / c), 1.0, delta=0.01)
        self.assertAlmostEqual(f3 / (1 / (2 * math.pi * r * c)), 1.0, delta=0.01)

    def test_missing_name_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_pairs(os.path.join(CASES, "model_noise_short.txt"), ["fol_p", "fol_n"])


class Records(unittest.TestCase):
    def test_missing_record_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_wave(os.path.join(CASES, "no_such_wave.txt"), fit.SUPPLY_NAMES)

    def test_garbled_record_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_wave(os.path.join(CASES, "model_wave_garbled.txt"), fit.SUPPLY_NAMES)

    def test_short_record_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_wave(os.path.join(CASES, "model_wave_short.txt"), fit.SUPPLY_NAMES)

    def test_garbled_params_fail(self):
        with self.assertRaises(fit.FitError):
            fit.read_params(os.path.join(CASES, "model_params_garbled.txt"))

    def test_committed_params_read(self):
        p = fit.read_params(os.path.join(ROOT, "model", "params", "typical.txt"))
        self.assertEqual(set(p), set(fit.param_names()))


class Decks(unittest.TestCase):
    def test_sfdr_deck_params(self):
        q = bench.spice_params(os.path.join(ROOT, "benches", "sfdr.sp"))
        self.assertAlmostEqual(q["fin"], 38.125e6)
        self.assertAlmostEqual(q["pw"] + q["tr"], 6.25e-9)
        self.assertAlmostEqual(q["amp"], 0.125)

    def test_function_record(self):
        q = bench.spice_params(os.path.join(ROOT, "benches", "function.sp"))
        lines, levels = bench.function_record(q, 1.2)
        self.assertEqual(len(levels), 16)
        self.assertEqual(sorted(round(v * 60) for v in levels), [-15 + 2 * j for j in range(16)])
        self.assertEqual(sum(x.startswith("sample") for x in lines), 16)


if __name__ == "__main__":
    unittest.main()
