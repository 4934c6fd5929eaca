"""Short tests of scripts/measure.py: known answers, worst-of picks in both orders, bad records.
The spectra it prints (sfdr, supply) are scripts/spectrum.py's, tested in test_spectrum.py; here
the command line around them.

Synthetic records are made here; the few fixed records live in tests/cases/.
"""
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import measure  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "measure.py")
CASES = os.path.join(HERE, "cases")


def tone(n, k, amp, phase=0.3):
    return [amp * math.cos(2 * math.pi * k * i / n + phase) for i in range(n)]


def add(*records):
    return [sum(v) for v in zip(*records)]


def run(kind, path):
    p = subprocess.run([sys.executable, SCRIPT, kind, path], capture_output=True, text=True)
    figures = {}
    for line in p.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return p.returncode, figures, p.stderr


def run_written(kind, lines):
    """run() on a temporary record holding `lines`."""
    f = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    f.write("\n".join(lines) + "\n")
    f.close()
    try:
        return run(kind, f.name)
    finally:
        os.unlink(f.name)


class Records(unittest.TestCase):
    def test_function_known_answer(self):
        inputs = [-0.25 + 0.5 * j / 15 for j in (7, 0, 12, 3, 15, 9, 1, 10, 5, 14, 2, 11, 6, 13, 4, 8)]
        held = [0.98 * x + 0.01 for x in inputs]
        held[8] += 4e-3                        # the first sample after the stop
        worst, k, gain, errors = measure.function_errors(inputs, held)
        self.assertEqual(k, 8)
        self.assertAlmostEqual(gain, 0.98 + 4e-3 * (inputs[8] - sum(inputs) / 16) /
                               sum((x - sum(inputs) / 16) ** 2 for x in inputs), places=9)
        # a 2 % gain error leaves 5 mV at the ends of +-0.25 V; the 4 mV step adds to one sample
        self.assertGreater(worst, 4e-3)
        self.assertLess(worst, 10e-3)

    def test_function_sign_of_error(self):
        # an inverted output is a full-scale error, not a small one
        inputs = [-0.25 + 0.5 * j / 15 for j in range(16)]
        worst, _, gain, _ = measure.function_errors(inputs, [-x for x in inputs])
        self.assertAlmostEqual(worst, 0.5, places=9)
        self.assertAlmostEqual(gain, -1.0, places=9)

    def test_settle_worst_both_orders(self):
        self.assertEqual(measure.settle_error([[1, 0.2503, 0.2500], [-1, -0.2501, -0.2500]])[0],
                         measure.settle_error([[1, 0.2501, 0.2500], [-1, -0.2503, -0.2500]])[0])
        self.assertAlmostEqual(measure.settle_error([[1, 0.2503, 0.25], [-1, -0.2501, -0.25]])[0],
                               0.3e-3, places=9)

    def test_offset_known_answer(self):
        # gain 0.98, output offset 2.94 mV: 3.00 mV input-referred (not 2.94, not 1.5)
        rows = [[0.1, 0.098 + 2.94e-3], [-0.1, -0.098 + 2.94e-3]]
        off, gain = measure.offset(rows)
        self.assertAlmostEqual(off, 3e-3, places=9)
        self.assertAlmostEqual(gain, 0.98, places=9)
        off_swapped, _ = measure.offset([rows[1], rows[0]])
        self.assertAlmostEqual(off_swapped, 3e-3, places=9)

    def test_offset_negative_is_kept(self):
        off, _ = measure.offset([[0.1, 0.098 - 1e-3], [-0.1, -0.098 - 1e-3]])
        self.assertLess(off, 0)

    def test_offset_swapped_outputs_fail(self):
        with self.assertRaises(measure.RecordError):
            measure.offset([[0.1, -0.098], [-0.1, 0.098]])


def settle_window(direction, tau_ns, delay_ns=1.0, final=0.25, step_ns=0.01, ring=None):
    """One settle window as the bench writes it: (direction, t_ns, v) on a grid from power-on to
    50 ns, 0 V until delay_ns, then an exponential approach to direction * final; `ring` adds
    (t_ns, width_ns, amplitude_v), a bump of that size (in the step's direction) starting at t_ns."""
    rows = []
    for k in range(int(round(50.0 / step_ns)) + 1):
        t = k * step_ns
        v = 0.0 if t <= delay_ns else final * (1 - math.exp(-(t - delay_ns) / tau_ns))
        if ring and ring[0] <= t <= ring[0] + ring[1]:
            v += ring[2] * math.sin(math.pi * (t - ring[0]) / ring[1])
        rows.append([direction, t, float("%.6g" % (direction * v))])
    return rows


class SettleTime(unittest.TestCase):
    # 0.25 V reached with tau 0.5 ns after 1 ns: within 1 mV at 1 + 0.5 ln(250) = 3.7607 ns
    # (tau 1 ns would read 6.52 ns, tau 0.25 ns 2.38 ns)
    T_KNOWN = 1 + 0.5 * math.log(250)

    def test_known_answer_both_directions(self):
        for d in (1, -1):
            wave = measure.settle_wave(settle_window(d, 0.5), d)
            self.assertAlmostEqual(measure.settle_time(wave, d * 0.25), self.T_KNOWN, delta=0.005)

    def test_last_exit_not_first_entry(self):
        # the output enters the band at 3.76 ns, an overshoot of 3 mV takes it out from 8 to 9 ns:
        # it has settled only when it comes back, near 9 ns, not at 3.76 ns
        wave = measure.settle_wave(settle_window(1, 0.5, ring=(8.0, 1.0, 3e-3)), 1)
        t = measure.settle_time(wave, 0.25)
        self.assertGreater(t, 8.5)
        self.assertLess(t, 9.0)

    def test_worst_direction_both_orders(self):
        rows = [[1, 0.25, 0.25], [-1, -0.25, -0.25]]
        slow_up = settle_window(1, 1.0) + settle_window(-1, 0.5)
        slow_down = settle_window(1, 0.5) + settle_window(-1, 1.0)
        t_slow = 1 + 1.0 * math.log(250)
        worst, (up, down) = measure.settle_times(rows, slow_up)
        self.assertAlmostEqual(worst, t_slow, delta=0.005)
        self.assertAlmostEqual(up, t_slow, delta=0.005)
        self.assertAlmostEqual(down, self.T_KNOWN, delta=0.005)
        worst, (up, down) = measure.settle_times(rows, slow_down)
        self.assertAlmostEqual(worst, t_slow, delta=0.005)
        self.assertAlmostEqual(up, self.T_KNOWN, delta=0.005)
        self.assertAlmostEqual(down, t_slow, delta=0.005)

    def test_final_from_the_record_not_the_wave(self):
        # a final value 2 mV off the wave's end: the wave never stays within 1 mV of it
        with self.assertRaises(measure.RecordError):
            measure.settle_time(measure.settle_wave(settle_window(1, 0.5), 1), 0.252)

    def test_swapped_direction_fails(self):
        # the up window's final value given to the down wave: the wave ends 0.5 V away
        with self.assertRaises(measure.RecordError):
            measure.settle_time(measure.settle_wave(settle_window(-1, 0.5), -1), 0.25)

    def test_missing_direction_fails(self):
        with self.assertRaises(measure.RecordError):
            measure.settle_times([[1, 0.25, 0.25], [-1, -0.25, -0.25]], settle_window(1, 0.5))

    def test_coarse_or_short_wave_fails(self):
        coarse = [r for k, r in enumerate(settle_window(1, 0.5)) if k % 20 == 0]    # 0.2 ns steps
        with self.assertRaises(measure.RecordError):
            measure.settle_wave(coarse, 1)
        short = [r for r in settle_window(1, 0.5) if r[1] <= 40.0]
        with self.assertRaises(measure.RecordError):
            measure.settle_wave(short, 1)

    def write_settle(self, folder, rows, waves):
        with open(os.path.join(folder, "settle.txt"), "w") as f:
            f.write("".join("%g %.6g %.6g\n" % tuple(r) for r in rows))
        if waves is not None:
            with open(os.path.join(folder, "settle_wave.txt"), "w") as f:
                f.write("# direction, t (ns), v (V)\n")
                f.write("".join("%g %.6g %.6g\n" % tuple(r) for r in waves))

    def test_command_line_reads_the_wave_beside_the_record(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_settle(folder, [[1, 0.2503, 0.25], [-1, -0.2501, -0.25]],
                              settle_window(1, 0.5) + settle_window(-1, 0.25))
            rc, figures, err = run("settle", os.path.join(folder, "settle.txt"))
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(figures["error_mv"], 0.3, places=6)
        self.assertAlmostEqual(figures["t_settle_1mv_ns"], self.T_KNOWN, delta=0.005)
        self.assertAlmostEqual(figures["t_settle_up_ns"], self.T_KNOWN, delta=0.005)
        self.assertAlmostEqual(figures["t_settle_down_ns"], 1 + 0.25 * math.log(250), delta=0.005)

    def test_missing_wave_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_settle(folder, [[1, 0.2503, 0.25], [-1, -0.2501, -0.25]], None)
            rc, figures, _ = run("settle", os.path.join(folder, "settle.txt"))
        self.assertEqual(rc, 2)
        self.assertEqual(figures, {})

    def test_garbled_or_cut_wave_fails(self):
        for case in ("settle_wave_garbled.txt", "settle_wave_cut.txt", "no_such_wave.txt"):
            p = subprocess.run([sys.executable, SCRIPT, "settle", os.path.join(CASES, "settle_rows.txt"),
                                os.path.join(CASES, case)], capture_output=True, text=True)
            self.assertEqual(p.returncode, 2, case)
            self.assertEqual(p.stdout, "", case)

    def test_case_rows_with_a_good_wave_pass(self):
        # the fixed record of tests/cases/ is itself good: the failures above come from the waves
        with tempfile.TemporaryDirectory() as folder:
            wave = os.path.join(folder, "w.txt")
            with open(wave, "w") as f:
                f.write("".join("%g %.6g %.6g\n" % tuple(r)
                                for r in settle_window(1, 0.5, step_ns=0.1) + settle_window(-1, 0.5, step_ns=0.1)))
            p = subprocess.run([sys.executable, SCRIPT, "settle", os.path.join(CASES, "settle_rows.txt"), wave],
                               capture_output=True, text=True)
        self.assertEqual(p.returncode, 0, p.stderr)
        self.assertIn("t_settle_1mv_ns = 3.7", p.stdout)


class BadRecords(unittest.TestCase):
    def test_missing_file_fails(self):
        rc, figures, err = run("sfdr", os.path.join(CASES, "no_such_record.txt"))
        self.assertEqual(rc, 2)
        self.assertEqual(figures, {})

    def test_short_record_fails(self):
        rc, figures, _ = run("sfdr", os.path.join(CASES, "sfdr_short.txt"))
        self.assertEqual(rc, 2)
        self.assertEqual(figures, {})

    def test_garbled_record_fails(self):
        rc, figures, _ = run("sfdr", os.path.join(CASES, "sfdr_garbled.txt"))
        self.assertEqual(rc, 2)
        self.assertEqual(figures, {})

    def test_nan_fails(self):
        rc, figures, _ = run_written("sfdr", ["%.9g" % v for v in tone(128, 61, 0.25)[:127]] + ["nan"])
        self.assertEqual(rc, 2)
        self.assertEqual(figures, {})

    def test_one_column_supply_record_fails(self):
        rc, figures, _ = run_written("supply", ["%.9g" % v for v in tone(64, 29, 0.25)])
        self.assertEqual(rc, 2)

    def test_one_settle_window_fails(self):
        rc, _, _ = run_written("settle", ["1 0.2503 0.25"])
        self.assertEqual(rc, 2)

    def test_bad_sfdr_record_prints_no_harmonics(self):
        for path in (os.path.join(CASES, "no_such_record.txt"), os.path.join(CASES, "sfdr_garbled.txt"),
                     os.path.join(CASES, "sfdr_short.txt")):
            rc, figures, _ = run("sfdr", path)
            self.assertEqual(rc, 2)
            self.assertNotIn("hd2_dbc", figures)
            self.assertNotIn("hd3_dbc", figures)

    def test_garbled_offset_record_fails(self):
        rc, figures, _ = run_written("offset", ["0.1 0.0979", "-0.1 Error: measure vh failed!"])
        self.assertEqual(rc, 2)
        self.assertEqual(figures, {})

    def test_unknown_kind_fails(self):
        rc, _, _ = run("thd", os.path.join(CASES, "sfdr_short.txt"))
        self.assertEqual(rc, 2)


class CommandLine(unittest.TestCase):
    def test_sfdr_from_a_written_record(self):
        rec = add(tone(128, 61, 0.25), tone(128, 3, 0.25e-3, 1.1))
        rc, figures, err = run_written("sfdr", ["%.9e" % v for v in rec])
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(figures["sfdr_db"], 60.0, places=2)
        self.assertEqual(figures["sfdr_spur_bin"], 3)

    def test_sfdr_prints_harmonics(self):
        # HD2 -66 dBc, HD3 -60 dBc, as ngspice's echo writes them (6 digits)
        rec = add(tone(128, 61, 0.25), tone(128, 6, 0.25 * 10 ** (-66 / 20), 0.2),
                  tone(128, 55, 0.25e-3, 1.3))
        rc, figures, err = run_written("sfdr", ["%.6g" % v for v in rec])
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(figures["hd2_dbc"], -66.0, delta=0.2)
        self.assertAlmostEqual(figures["hd3_dbc"], -60.0, delta=0.05)
        self.assertAlmostEqual(figures["sfdr_db"], 60.0, delta=0.05)

    def test_offset_prints_gain(self):
        # gain 0.97 (not 1.94, not 0.485) and offset 2.0 mV input-referred
        rows = ["0.1 %.9f" % (0.097 + 0.97 * 2e-3), "-0.1 %.9f" % (-0.097 + 0.97 * 2e-3)]
        rc, figures, err = run_written("offset", rows)
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(figures["gain"], 0.97, places=5)
        self.assertAlmostEqual(figures["offset_mv"], 2.0, places=4)

    def test_ngspice_six_digit_echo_is_enough(self):
        # the decks write values with ngspice's echo, 6 significant digits: a 70 dB spur survives
        rec = add(tone(128, 61, 0.25), tone(128, 9, 0.25 * 10 ** (-70 / 20)))
        rc, figures, err = run_written("sfdr", ["%.6g" % v for v in rec])
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(figures["sfdr_db"], 70.0, delta=0.2)


if __name__ == "__main__":
    unittest.main()
