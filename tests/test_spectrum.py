"""Short tests of scripts/spectrum.py, the one spectrum routine of the row benches' post script
(scripts/measure.py) and the model bench (model/bench.py): known answers tight enough to catch a
factor of 2 or a swapped bin, unequal spurs in both orders, and records that must fail (missing,
short, odd, non-finite). The stored record tests/cases/sfdr_held_fast_hot.txt shows that the row
figures are those of the pure-Python DFT that measure.py used before, to rounding.

Synthetic records are made here; the stored record lives in tests/cases/.
"""
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import spectrum  # noqa: E402

CASES = os.path.join(HERE, "cases")


def tone(n, k, amp, phase=0.3):
    return [amp * math.cos(2 * math.pi * k * i / n + phase) for i in range(n)]


def add(*records):
    return [sum(v) for v in zip(*records)]


class Figures(unittest.TestCase):
    def test_amplitude_reads_the_tone(self):
        # a 0.25 V tone on bin 61 reads 0.25 V whatever its phase (not 0.125 V, not 0.5 V)
        for phase in (0.0, 1.0, 2.5):
            amps = spectrum.amplitudes(tone(128, 61, 0.25, phase))
            self.assertAlmostEqual(amps[61], 0.25, places=9)
            self.assertLess(max(a for k, a in enumerate(amps) if k != 61), 1e-12)

    def test_sfdr_known_answer(self):
        # signal 0.25 V on bin 61, one spur of 0.25 mV on bin 3: 60.00 dB; a factor of 2 is 6 dB off
        rec = add(tone(128, 61, 0.25), tone(128, 3, 0.25e-3, 1.1), [0.02] * 128)
        db, spur_bin, amp = spectrum.sfdr(rec, 61)
        self.assertAlmostEqual(db, 60.0, places=6)
        self.assertEqual(spur_bin, 3)
        self.assertAlmostEqual(amp, 0.25, places=9)

    def test_sfdr_dc_offset_is_not_a_spur(self):
        rec = add(tone(128, 61, 0.25), tone(128, 7, 2.5e-4), [0.2] * 128)
        self.assertAlmostEqual(spectrum.sfdr(rec, 61)[0], 60.0, places=6)

    def test_sfdr_worst_spur_both_orders(self):
        a = add(tone(128, 61, 0.25), tone(128, 5, 1e-3), tone(128, 40, 2e-3))
        b = add(tone(128, 61, 0.25), tone(128, 5, 2e-3), tone(128, 40, 1e-3))
        for rec, bin_ in ((a, 40), (b, 5)):
            db, spur_bin, _ = spectrum.sfdr(rec, 61)
            self.assertEqual(spur_bin, bin_)
            self.assertAlmostEqual(db, 20 * math.log10(0.25 / 2e-3), places=6)

    def test_sfdr_nyquist_bin_amplitude(self):
        # the bin at N/2 reads its amplitude too (|X|/N, not 2|X|/N)
        nyq = [1e-3 * (-1) ** i for i in range(128)]
        db, spur_bin, _ = spectrum.sfdr(add(tone(128, 61, 0.25), nyq), 61)
        self.assertEqual(spur_bin, 64)
        self.assertAlmostEqual(db, 20 * math.log10(250), places=6)

    def test_sfdr_wrong_signal_bin_fails(self):
        # a record whose tone sits elsewhere (a swapped bin) is refused, not measured
        with self.assertRaises(spectrum.RecordError):
            spectrum.sfdr(tone(128, 3, 0.25), 61)

    def test_harmonic_bins_fold(self):
        # 2 x 61 = 122 folds to 128 - 122 = 6; 3 x 61 = 183 wraps to 55, below 64 already
        self.assertEqual(spectrum.folded_bin(2, 61, 128), 6)
        self.assertEqual(spectrum.folded_bin(3, 61, 128), 55)
        self.assertEqual(spectrum.folded_bin(2, 10, 128), 20)

    def test_harmonics_known_answer_not_swapped(self):
        # HD2 -60 dBc on bin 6 and HD3 -54 dBc on bin 55, and the other way round: a factor of 2
        # is 6 dB off, and a swapped harmonic reads the other figure
        for a2, a3 in ((0.25e-3, 0.5e-3), (0.5e-3, 0.25e-3)):
            rec = add(tone(128, 61, 0.25), tone(128, 6, a2, 0.4), tone(128, 55, a3, 2.0), [0.1] * 128)
            hd2, b2 = spectrum.harmonic_dbc(rec, 61, 2)
            hd3, b3 = spectrum.harmonic_dbc(rec, 61, 3)
            self.assertEqual((b2, b3), (6, 55))
            self.assertAlmostEqual(hd2, 20 * math.log10(a2 / 0.25), places=6)
            self.assertAlmostEqual(hd3, 20 * math.log10(a3 / 0.25), places=6)
            self.assertLess(hd2, 0)

    def test_harmonic_ignores_other_spurs(self):
        # a larger spur elsewhere is the SFDR's, not HD2's or HD3's
        rec = add(tone(128, 61, 0.25), tone(128, 6, 0.25e-3), tone(128, 20, 2.5e-3))
        self.assertAlmostEqual(spectrum.harmonic_dbc(rec, 61, 2)[0], -60.0, places=6)
        self.assertLess(spectrum.harmonic_dbc(rec, 61, 3)[0], -200)
        self.assertAlmostEqual(spectrum.sfdr(rec, 61)[0], 40.0, places=6)

    def test_harmonic_onto_dc_fails(self):
        # a signal on bin 64 (N/2) has its 2nd harmonic on DC: no figure
        with self.assertRaises(spectrum.RecordError):
            spectrum.harmonic_dbc([0.25 * (-1) ** i for i in range(128)], 64, 2)

    def test_rejection_known_answer_and_sign(self):
        # 20 mV on VDD, 0.2 mV of it on the output: +40 dB (not -40, not 46)
        held = add(tone(64, 29, 0.25), tone(64, 8, 0.2e-3, 0.7))
        vdd = add([1.2] * 64, tone(64, 8, 20e-3, 0.1))
        db, a_vdd, a_out = spectrum.rejection_db(held, vdd, 8, 29)
        self.assertAlmostEqual(db, 40.0, places=6)
        self.assertAlmostEqual(a_vdd, 0.02, places=9)
        self.assertAlmostEqual(a_out, 0.2e-3, places=9)

    def test_rejection_reads_bin_8_not_another_spur(self):
        # a larger spur on bin 3 must not be taken for the tone's bin 8
        held = add(tone(64, 29, 0.25), tone(64, 8, 0.2e-3), tone(64, 3, 2e-3))
        vdd = add([1.2] * 64, tone(64, 8, 20e-3))
        self.assertAlmostEqual(spectrum.rejection_db(held, vdd, 8, 29)[0], 40.0, places=6)

    def test_rejection_swapped_columns_fail(self):
        held = add(tone(64, 29, 0.25), tone(64, 8, 0.2e-3))
        vdd = add([1.2] * 64, tone(64, 8, 20e-3))
        with self.assertRaises(spectrum.RecordError):
            spectrum.rejection_db(vdd, held, 8, 29)


class MoreFigures(unittest.TestCase):
    def test_known_tone_and_spur_factor_of_two(self):
        # a 2.5 uV spur on bin 6 under a 0.25 V tone on bin 61: 100 dB; twice the spur is 94 dB
        for spur, want in ((2.5e-6, 100.0), (5e-6, 20 * math.log10(0.25 / 5e-6))):
            x = add(tone(128, 61, 0.25), tone(128, 6, spur, 1.0), [1e-3] * 128)
            db, b, amp = spectrum.sfdr(x, 61)
            self.assertEqual(b, 6)
            self.assertAlmostEqual(amp, 0.25, places=12)
            self.assertAlmostEqual(db, want, places=6)
            h2, _ = spectrum.harmonic_dbc(x, 61, 2)
            self.assertAlmostEqual(h2, -want, places=6)

    def test_swapped_bin_reads_another_figure(self):
        # the same spur on bin 55 (HD3) is not HD2's: HD2 reads the floor, HD3 the spur
        x = add(tone(128, 61, 0.25), tone(128, 55, 2.5e-4))
        self.assertAlmostEqual(spectrum.harmonic_dbc(x, 61, 3)[0], -60.0, places=6)
        self.assertLess(spectrum.harmonic_dbc(x, 61, 2)[0], -200)
        self.assertEqual(spectrum.sfdr(x, 61)[1], 55)

    def test_unequal_spurs_both_orders_near_the_signal(self):
        # the model's spurs beside the signal (bins 56 and 62): the larger is taken either way
        for a56, a62, want in ((1e-4, 2e-4, 62), (2e-4, 1e-4, 56)):
            x = add(tone(128, 61, 0.25), tone(128, 56, a56), tone(128, 62, a62, 2.0))
            db, b, _ = spectrum.sfdr(x, 61)
            self.assertEqual(b, want)
            self.assertAlmostEqual(db, 20 * math.log10(0.25 / 2e-4), places=6)

    def test_thd_adds_power(self):
        # HD2 and HD3 each -60 dBc: THD -56.99 dBc (power sum), not -54 (amplitude) nor -60
        x = add(tone(128, 61, 0.25), tone(128, 6, 2.5e-4), tone(128, 55, 2.5e-4, 1.0))
        self.assertAlmostEqual(spectrum.thd_dbc(x, 61), -60 + 10 * math.log10(2), places=6)

    def test_sndr_of_known_noise(self):
        import numpy as np
        n, b = 4096, 1951
        rng = np.random.default_rng(2)
        noise = rng.normal(0, 1e-3, n)
        x = 0.25 * np.sin(2 * np.pi * b * np.arange(n) / n) + noise
        want = 10 * math.log10(0.25 ** 2 / 2 / np.var(noise))
        self.assertAlmostEqual(spectrum.sndr(x, b), want, delta=0.1)
        # twice the noise is 6 dB less
        self.assertAlmostEqual(spectrum.sndr(0.25 * np.sin(2 * np.pi * b * np.arange(n) / n) + 2 * noise, b),
                               want - 20 * math.log10(2), delta=0.1)


class StoredRecord(unittest.TestCase):
    """tests/cases/sfdr_held_fast_hot.txt, a held record of the sfdr deck at fast_hot (extracted
    core): the figures of the pure-Python DFT that scripts/measure.py used before this routine
    (its sfdr_db, harmonic_dbc; typed in here from a run of it on this file) come out to rounding,
    and the command line prints the same figures to the digit."""
    PATH = os.path.join(CASES, "sfdr_held_fast_hot.txt")
    DFT = {"sfdr_db": 81.03290099141532, "sfdr_spur_bin": 55, "signal_v": 0.2426829762668963,
           "hd2_dbc": -101.80977988220585, "hd3_dbc": -81.03290099141532}
    PRINTED = ["sfdr_db = 81.033", "sfdr_spur_bin = 55", "signal_amplitude_mv = 242.6830",
               "hd2_dbc = -101.810", "hd3_dbc = -81.033"]

    def test_figures_to_rounding(self):
        rec = [r[0] for r in spectrum.read_record(self.PATH, 1, 128)]
        db, b, amp = spectrum.sfdr(rec, 61)
        self.assertAlmostEqual(db, self.DFT["sfdr_db"], delta=1e-8)
        self.assertEqual(b, self.DFT["sfdr_spur_bin"])
        self.assertAlmostEqual(amp, self.DFT["signal_v"], delta=1e-12)
        self.assertAlmostEqual(spectrum.harmonic_dbc(rec, 61, 2)[0], self.DFT["hd2_dbc"], delta=1e-8)
        self.assertAlmostEqual(spectrum.harmonic_dbc(rec, 61, 3)[0], self.DFT["hd3_dbc"], delta=1e-8)

    def test_command_line_prints_the_same(self):
        p = subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "measure.py"), "sfdr", self.PATH],
                           capture_output=True, text=True)
        self.assertEqual(p.returncode, 0, p.stderr)
        self.assertEqual(p.stdout.splitlines(), self.PRINTED)


class BadRecords(unittest.TestCase):
    def test_missing_record_fails(self):
        for rec in (None, []):
            with self.assertRaises(spectrum.RecordError):
                spectrum.sfdr(rec, 61)
        with self.assertRaises(spectrum.RecordError):
            spectrum.read_record(os.path.join(CASES, "no_such_record.txt"), 1, 128)

    def test_short_record_fails(self):
        with self.assertRaises(spectrum.RecordError):
            spectrum.amplitudes([0.1, 0.2])
        with self.assertRaises(spectrum.RecordError):
            spectrum.read_record(os.path.join(CASES, "sfdr_short.txt"), 1, 128)

    def test_odd_record_fails(self):
        with self.assertRaises(spectrum.RecordError):
            spectrum.sfdr(tone(127, 61, 0.25), 61)

    def test_non_finite_record_fails(self):
        for bad in (float("nan"), float("inf")):
            rec = tone(128, 61, 0.25)
            rec[40] = bad
            with self.assertRaises(spectrum.RecordError):
                spectrum.sfdr(rec, 61)
            with self.assertRaises(spectrum.RecordError):
                spectrum.sndr(rec, 61)

    def test_garbled_file_fails(self):
        with self.assertRaises(spectrum.RecordError):
            spectrum.read_record(os.path.join(CASES, "sfdr_garbled.txt"), 1, 128)
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as f:
            f.write("\n".join(["%.6g" % v for v in tone(128, 61, 0.25)[:127]] + ["nan"]) + "\n")
        try:
            with self.assertRaises(spectrum.RecordError):
                spectrum.read_record(f.name, 1, 128)
        finally:
            os.unlink(f.name)

    def test_signal_bin_outside_fails(self):
        for b in (0, 65, -1):
            with self.assertRaises(spectrum.RecordError):
                spectrum.sfdr(tone(128, 61, 0.25), b)


if __name__ == "__main__":
    unittest.main()
