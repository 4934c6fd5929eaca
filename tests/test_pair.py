"""Short tests of scripts/pair.py, the pair's measurement code: known answers on synthetic
two-channel records, the interleaving arithmetic of the architecture's section 12, worst-of picks
in both orders, and bad records, which must fail with an error and print no figure.

The synthetic records are made here (a channel's held value is g (u + a3 u^3) + o, u the input at
its own sampling instant); the fixed bad records are tests/cases/pair_*.
"""
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import pair  # noqa: E402
from spectrum import RecordError  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "pair.py")
CASES = os.path.join(HERE, "cases")
A = 0.25                                   # full-scale differential peak, V


def channel(u, g=1.0, o=0.0, a3=0.0):
    return g * (u + a3 * u ** 3) + o


def sfdr_lines(a=None, b=None, skew=0.0, phase=0.4, first=6, cal_first=True):
    """pair_held.txt's lines: calibration windows 2..5, the record from window `first`.
    a, b: dicts of g, o, a3 for each channel; skew: B's sampling instant late by this (s)."""
    chans = [a or {}, b or {}]
    lines = ["# synthetic pair_held.txt"]
    cal = [(2, 1), (3, 1), (4, -1), (5, -1)]
    if cal_first:
        lines += [f"{w} {p} {channel(p * pair.CAL_V, **chans[w % 2]):.9f}" for w, p in cal]
    for n in range(pair.POINTS):
        w = first + n
        t = n * pair.TS + (skew if w % 2 else 0.0)
        u = A * math.cos(2 * math.pi * pair.FIN * t + phase)
        lines.append(f"{w} 0 {channel(u, **chans[w % 2]):.9f}")
    if not cal_first:
        lines += [f"{w + 200} {p} {channel(p * pair.CAL_V, **chans[w % 2]):.9f}" for w, p in cal]
    return lines


def write(lines):
    f = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    f.write("\n".join(lines) + "\n")
    f.close()
    return f.name


def figures_of(kind, lines):
    path = write(lines)
    try:
        return run(kind, path)
    finally:
        os.unlink(path)


def run(kind, *paths):
    p = subprocess.run([sys.executable, SCRIPT, kind, *paths], capture_output=True, text=True)
    figures = {}
    for line in p.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return p.returncode, figures, p.stderr


def sfdr(lines):
    path = write(lines)
    try:
        return pair.sfdr_figures(*pair.read_sfdr(path))
    finally:
        os.unlink(path)


def db(x):
    return 20 * math.log10(x)


class Sfdr(unittest.TestCase):
    def test_known_offset_gain_skew(self):
        f = sfdr(sfdr_lines(a=dict(g=0.97, o=2e-3), b=dict(g=0.975, o=-1e-3), skew=2e-12))
        self.assertAlmostEqual(f["gain_a"], 0.97, delta=0.0097)
        self.assertAlmostEqual(f["gain_b"], 0.975, delta=0.00975)
        self.assertAlmostEqual(f["offset_a_mv"], 2 / 0.97, delta=0.01 * 2 / 0.97)     # input-referred
        self.assertAlmostEqual(f["offset_b_mv"], -1 / 0.975, delta=0.01 / 0.975)
        self.assertAlmostEqual(f["skew_ps"], 2.0, delta=0.02)
        # calibration removes offset and gain; the skew's image stays: pi fin dt = -66.4 dBc
        self.assertAlmostEqual(f["image_dbc"], db(math.pi * pair.FIN * 2e-12), delta=0.1)
        self.assertAlmostEqual(f["sfdr_db"], -db(math.pi * pair.FIN * 2e-12), delta=0.1)
        self.assertLess(f["fs2_dbc"], -120)

    def test_swapped_channels_caught(self):
        # unequal in both orders: each channel's figures are its own, and the calibration of one
        # channel applied to the other would leave the offset difference at fs/2
        for oa, ob in ((3e-3, -1e-3), (-1e-3, 3e-3)):
            f = sfdr(sfdr_lines(a=dict(g=0.96, o=oa), b=dict(g=0.98, o=ob)))
            self.assertAlmostEqual(f["offset_a_mv"], oa / 0.96 * 1e3, delta=1e-3)
            self.assertAlmostEqual(f["offset_b_mv"], ob / 0.98 * 1e3, delta=1e-3)
            self.assertLess(f["fs2_dbc"], -120)
            self.assertLess(f["image_dbc"], -120)
            self.assertGreater(f["sfdr_db"], 120)

    def test_skew_sign(self):
        # B late is positive, B early negative; a wrong sign or a factor of 2 misses by far
        for dt in (3e-12, -3e-12):
            f = sfdr(sfdr_lines(skew=dt))
            self.assertAlmostEqual(f["skew_ps"], dt * 1e12, delta=0.03)
            self.assertAlmostEqual(f["skew_abs_ps"], 3.0, delta=0.03)

    def test_skew_free_of_gain_offset_and_hd3(self):
        # a few-window fit would read each channel's HD3 as skew (design review DR21); the phase
        # at the channel's own bin does not
        f = sfdr(sfdr_lines(a=dict(g=0.9, o=5e-3, a3=-0.3), b=dict(g=1.02, o=-4e-3, a3=0.1), skew=1e-12))
        self.assertAlmostEqual(f["skew_ps"], 1.0, delta=0.01)

    def test_interleaving_arithmetic(self):
        # the architecture, section 12: 1 ps of skew is -72.4 dBc at the image bin, 4 ps -60.3
        # (pi fin dt: -72.41 and -60.37 dBc; section 12 cuts the second short, it rounds to -60.4)
        self.assertAlmostEqual(sfdr(sfdr_lines(skew=1e-12))["image_raw_dbc"], -72.41, delta=0.01)
        self.assertAlmostEqual(sfdr(sfdr_lines(skew=4e-12))["image_raw_dbc"], -60.37, delta=0.01)
        # a gain difference of 0.2 %: dG/2 = 1e-3, -60 dBc
        f = sfdr(sfdr_lines(a=dict(g=1.001), b=dict(g=0.999)))
        self.assertAlmostEqual(f["image_raw_dbc"], -60.0, delta=0.05)
        self.assertLess(f["image_dbc"], -120)
        # an offset difference dOS stands dOS/A below the signal (its whole amplitude in one bin):
        # sqrt(2) x 0.854 mV is -46.3 dBc, 50 uV -74 dBc (section 12's budget; design review DR25).
        # spectrum.py's own reading of bin N/2 would give 6 dB less: this catches it.
        dos = math.sqrt(2) * 0.854e-3
        f = sfdr(sfdr_lines(a=dict(o=dos / 2), b=dict(o=-dos / 2)))
        self.assertAlmostEqual(f["fs2_raw_dbc"], -46.3, delta=0.05)
        self.assertAlmostEqual(f["sfdr_raw_db"], 46.3, delta=0.05)
        self.assertEqual(f["sfdr_raw_spur_bin"], 64)
        f = sfdr(sfdr_lines(a=dict(o=25e-6), b=dict(o=-25e-6)))
        self.assertAlmostEqual(f["fs2_raw_dbc"], -74.0, delta=0.05)

    def test_calibration_at_sqrt3_over_2_leaves_no_gain_image(self):
        # design review DR24: at +-sqrt(3)/2 of the peak the two-level gain equals a full-scale
        # sine's fundamental gain for any cubic, so channels with unequal HD3 leave no image
        f = sfdr(sfdr_lines(a=dict(a3=-0.2), b=dict(a3=0.1)))
        self.assertLess(f["image_dbc"], -100)
        self.assertGreater(f["image_raw_dbc"], -60)      # before calibration the gains differ

    def test_channel_hd3_both_orders(self):
        # HD3 of a cubic a3 u^3 on a sine of peak A: (a3 A^3/4) / (A + 3/4 a3 A^3)
        a3 = -0.05
        want = db(abs(a3) * A ** 2 / 4 / (1 + 0.75 * a3 * A ** 2))
        f = sfdr(sfdr_lines(a=dict(a3=a3)))
        self.assertAlmostEqual(f["hd3_a_dbc"], want, delta=0.05)
        self.assertLess(f["hd3_b_dbc"], -150)
        f = sfdr(sfdr_lines(b=dict(a3=a3)))
        self.assertAlmostEqual(f["hd3_b_dbc"], want, delta=0.05)
        self.assertLess(f["hd3_a_dbc"], -150)

    def test_bins(self):
        self.assertEqual((pair.IMAGE_BIN, pair.FS2_BIN, pair.CHANNEL_FOLDED_BIN), (3, 64, 3))
        self.assertEqual(pair.FIN, 76.25e6)
        # a channel's 64 samples: the tone at bin 61 of 64, its third harmonic read at bin 9
        x = [math.cos(2 * math.pi * 61 * i / 64) + 1e-3 * math.cos(2 * math.pi * 183 * i / 64) for i in range(64)]
        dbc, k = pair.channel_hd3_dbc(x)
        self.assertEqual(k, 9)
        self.assertAlmostEqual(dbc, -60.0, delta=0.01)


class BadSfdr(unittest.TestCase):
    def assertFails(self, lines):
        code, figures, err = figures_of("sfdr", lines)
        self.assertEqual(code, 2, err)
        self.assertEqual(figures, {})
        self.assertIn("pair.py sfdr", err)

    def test_missing_file(self):
        code, figures, _ = run("sfdr", os.path.join(CASES, "no_such_pair_held.txt"))
        self.assertEqual((code, figures), (2, {}))

    def test_short_record(self):
        self.assertFails(sfdr_lines()[:-1])

    def test_garbled_cases(self):
        for name in ("pair_sfdr_garbled.txt", "pair_sfdr_short.txt", "pair_sfdr_no_cal_b.txt",
                     "pair_sfdr_starts_b.txt"):
            code, figures, err = run("sfdr", os.path.join(CASES, name))
            self.assertEqual((code, figures), (2, {}), name)

    def test_missing_or_doubled_calibration(self):
        lines = sfdr_lines()
        self.assertFails([l for l in lines if not l.startswith("3 1 ")])        # B's + window gone
        self.assertFails(lines[:2] + ["4 1 0.2165"] + lines[2:])               # A's + window twice

    def test_record_starting_with_b(self):
        self.assertFails(sfdr_lines(first=7))

    def test_gap_in_record(self):
        lines = sfdr_lines()
        w, p, h = lines[40].split()
        lines[40] = f"{int(w) + 2} {p} {h}"
        self.assertFails(lines)

    def test_calibration_after_record(self):
        self.assertFails(sfdr_lines(cal_first=False))

    def test_swapped_calibration_levels(self):
        lines = sfdr_lines()
        for i, l in enumerate(lines[1:5], 1):
            w, p, h = l.split()
            lines[i] = f"{w} {-int(p)} {h}"
        self.assertFails(lines)

    def test_non_integer_window(self):
        lines = sfdr_lines()
        lines[10] = "8.5" + lines[10][1:]
        self.assertFails(lines)


def settle_lines(errors):
    """Four windows; errors {(channel, direction): held - final}."""
    lines = ["# synthetic pair_settle.txt"]
    for (c, d), e in errors.items():
        final = 0.2480 * d
        lines.append(f"{c} {d} {final + e:.9f} {final:.9f}")
    return lines


class Settle(unittest.TestCase):
    def test_known_answer_and_worst_both_orders(self):
        base = {(0, 1): 1e-4, (0, -1): -2e-4, (1, 1): 3e-4, (1, -1): -4e-5}
        f = pair.settle_figures([[float(x) for x in l.split()] for l in settle_lines(base)[1:]])
        self.assertAlmostEqual(f["error_mv"], 0.3, places=6)
        self.assertAlmostEqual(f["error_a_down_mv"], 0.2, places=6)       # |error|, not signed
        self.assertAlmostEqual(f["error_b_up_mv"], 0.3, places=6)
        swapped = {(0, 1): 3e-4, (0, -1): -4e-5, (1, 1): 1e-4, (1, -1): -2e-4}
        f = pair.settle_figures([[float(x) for x in l.split()] for l in settle_lines(swapped)[1:]])
        self.assertAlmostEqual(f["error_mv"], 0.3, places=6)
        self.assertAlmostEqual(f["error_a_up_mv"], 0.3, places=6)
        # the worst as a negative error
        neg = {(0, 1): 1e-5, (0, -1): -6e-4, (1, 1): 2e-5, (1, -1): 3e-5}
        f = pair.settle_figures([[float(x) for x in l.split()] for l in settle_lines(neg)[1:]])
        self.assertAlmostEqual(f["error_mv"], 0.6, places=6)

    def test_command_line(self):
        code, f, err = figures_of("settle", settle_lines({(0, 1): 1e-4, (0, -1): -2e-4, (1, 1): 3e-4, (1, -1): 0}))
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(f["error_mv"], 0.3, places=5)

    def test_bad_records(self):
        good = settle_lines({(0, 1): 1e-4, (0, -1): -2e-4, (1, 1): 3e-4, (1, -1): 0})
        for lines in (good[:-1],                                   # a window missing
                      good[:-1] + [good[1]],                       # one window twice, one missing
                      good[:-1] + ["1 0 0.1 0.1"],                 # no direction
                      good[:-1] + ["2 1 0.1 0.1"],                 # no such channel
                      good[:-1] + ["1 -1 0.1 nan"]):               # not finite
            code, f, _ = figures_of("settle", lines)
            self.assertEqual((code, f), (2, {}), lines[-1])
        code, f, _ = run("settle", os.path.join(CASES, "pair_settle_garbled.txt"))
        self.assertEqual((code, f), (2, {}))


LEVELS = [-0.25 + j / 30 for j in range(16)]
ORDER_A = [7, 0, 12, 3, 15, 9, 1, 10, 5, 14, 2, 11, 6, 13, 4, 8]
ORDER_B = ORDER_A[::-1]
BURSTS = [1] * 6 + [2] * 5 + [3] * 5


def function_lines(err_a=None, err_b=None, pulses=None, gain=0.98):
    """32 windows A B A B ... in bursts of 6, 5, 5 pairs; err_X {k: extra error of sample k}."""
    lines = ["# synthetic pair_function.txt"]
    for k in range(16):
        for c, order, err in ((0, ORDER_A, err_a or {}), (1, ORDER_B, err_b or {})):
            vin = LEVELS[order[k]]
            held = gain * vin + 0.002 + err.get(k, 0.0)
            p = (pulses or {}).get((c, k), 1)
            lines.append(f"{BURSTS[k]} {c} {vin:.9f} {held:.9f} {p}")
    return lines


def stop_lines(pulses=(0, 0, 0, 0, 0, 0), currents=(90.0, 70.0, 60.0)):
    return ["# synthetic pair_stops.txt"] + [f"{k} {pulses[2 * k]} {pulses[2 * k + 1]} {currents[k]}" for k in range(3)]


def function(lines, stops):
    return pair.function_figures([[float(x) for x in l.split()] for l in lines[1:]],
                                 [[float(x) for x in l.split()] for l in stops[1:]])


class Function(unittest.TestCase):
    def test_known_answer_both_orders(self):
        # 6 mV on A's sample 3 against 3 mV on B's sample 9, then the other way round
        f = function(function_lines(err_a={3: 6e-3}, err_b={9: 3e-3}), stop_lines())
        fa = function(function_lines(err_a={3: 3e-3}, err_b={9: 6e-3}), stop_lines())
        for g, big, small in ((f, "max_error_a_mv", "max_error_b_mv"), (fa, "max_error_b_mv", "max_error_a_mv")):
            self.assertEqual(g["max_error_mv"], g[big])
            self.assertGreater(g[big], 5.5)        # a 2 % gain error adds up to 5 mV at the ends
            self.assertLess(g[big], 12)
            self.assertGreater(g[big], g[small])
        self.assertAlmostEqual(f["gain_a"], 0.98, delta=0.005)

    def test_first_after_stop(self):
        # windows 6 and 11 of each channel are the first of bursts 2 and 3
        f = function(function_lines(err_b={11: -8e-3}), stop_lines())
        g = function(function_lines(err_b={10: -8e-3}), stop_lines())
        self.assertGreater(f["first_after_stop_error_mv"], 7)
        self.assertLess(g["first_after_stop_error_mv"], 6)

    def test_trk_pulses(self):
        f = function(function_lines(), stop_lines())
        self.assertEqual(f["trk_pulses_bad"], 0)
        # a window with two pulses, one with none, and one pulse of B's in the stop with MCLK running
        f = function(function_lines(pulses={(0, 4): 2, (1, 12): 0}), stop_lines(pulses=(0, 0, 0, 1, 0, 0)))
        self.assertEqual((f["trk_windows_bad"], f["trk_pulses_stopped"], f["trk_pulses_bad"]), (2, 1, 3))
        f = function(function_lines(), stop_lines(pulses=(1, 0, 0, 0, 0, 2)))      # power-up, MCLK stopped
        self.assertEqual(f["trk_pulses_bad"], 3)

    def test_stopped_current_both_orders(self):
        for cur, want in (((500.0, 70.0, 60.0), 70.0), ((10.0, 60.0, 70.0), 70.0), ((10.0, 70.0, 60.0), 70.0)):
            f = function(function_lines(), stop_lines(currents=cur))
            self.assertEqual(f["stopped_current_ua"], want)       # the power-up stretch is no stop

    def test_command_line(self):
        fpath, spath = write(function_lines(err_a={2: 4e-3})), write(stop_lines())
        try:
            code, f, err = run("function", fpath, spath)
        finally:
            os.unlink(fpath)
            os.unlink(spath)
        self.assertEqual(code, 0, err)
        self.assertEqual(f["trk_pulses_bad"], 0)
        self.assertEqual(f["stopped_current_ua"], 70.0)

    def test_bad_records(self):
        good, stops = function_lines(), stop_lines()
        bad_windows = (good[:-1],                                          # a window missing
                       good[:1] + good[2:] + good[1:2],                    # burst 1 after burst 3
                       good[:-1] + ["3 1 0.1 0.1 -1"],                    # a negative count
                       good[:-1] + ["3 1 0.1 0.1 1.5"],                   # not a count
                       good[:-1] + ["3 2 0.1 0.1 1"],                     # no such channel
                       [l.replace("3 ", "2 ", 1) if l.startswith("3 ") else l for l in good])  # no burst 3
        for lines in bad_windows:
            with self.assertRaises(RecordError):
                function(lines, stops)
        for s in (stops[:-1] + stops[1:2], stops[:-1] + ["3 0 0 50"], stops[:-1] + ["2 -1 0 50"]):
            with self.assertRaises(RecordError):
                function(good, s)
        code, f, _ = run("function", os.path.join(CASES, "pair_function_garbled.txt"),
                         os.path.join(CASES, "pair_stops_short.txt"))
        self.assertEqual((code, f), (2, {}))
        fpath = write(good)
        try:
            code, f, _ = run("function", fpath, os.path.join(CASES, "no_such_pair_stops.txt"))
            self.assertEqual((code, f), (2, {}))
            code, f, _ = run("function", fpath, os.path.join(CASES, "pair_stops_short.txt"))
            self.assertEqual((code, f), (2, {}))
        finally:
            os.unlink(fpath)


class CommandLine(unittest.TestCase):
    def test_unknown_kind_and_arguments(self):
        code, f, _ = run("power", os.path.join(CASES, "pair_settle_garbled.txt"))
        self.assertEqual((code, f), (2, {}))
        code, f, _ = run("sfdr")
        self.assertEqual((code, f), (2, {}))

    def test_sfdr_prints(self):
        code, f, err = figures_of("sfdr", sfdr_lines(a=dict(g=0.97, o=1e-3), b=dict(g=0.97), skew=1e-12))
        self.assertEqual(code, 0, err)
        for name in ("sfdr_db", "sfdr_raw_db", "skew_ps", "offset_a_mv", "offset_b_mv", "gain_a", "gain_b",
                     "hd3_a_dbc", "hd3_b_dbc", "image_dbc", "fs2_dbc", "image_raw_dbc", "fs2_raw_dbc"):
            self.assertIn(name, f)
        self.assertAlmostEqual(f["skew_ps"], 1.0, delta=0.01)


if __name__ == "__main__":
    unittest.main()
