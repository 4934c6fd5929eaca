"""Short tests of scripts/crossings_summary.py: figures read from run logs, failed and missing
runs marked, targets judged on the right side, the crossings read from the configuration.

Each test writes a small folder of runs as `make crossings` leaves them.
"""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import crossings_summary as cs  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "crossings_summary.py")

CONFIG = """include = "signoff/anaswitch_hold.toml"
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 100
res = "wcs"
cap = "wcs"
[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 1.32
temp = 100
res = "wcs"
cap = "wcs"
"""


class Runs(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()
        self.config = os.path.join(self.dir, "x.toml")
        with open(self.config, "w") as f:
            f.write(CONFIG)
        self.runs = os.path.join(self.dir, "runs")

    def tearDown(self):
        shutil.rmtree(self.dir)

    def write_run(self, bench, corner, rc, log=None, out="Not a sign-off. Schematic of th_core, bias; runs in x\n",
                  post=None, seconds=None):
        base = os.path.join(self.runs, bench, corner)
        os.makedirs(os.path.dirname(base), exist_ok=True)
        if seconds is not None:
            with open(base + ".seconds", "w") as f:
                f.write(f"{seconds}\n")
        if rc is not None:
            with open(base + ".rc", "w") as f:
                f.write(f"{rc}\n")
        with open(base + ".log", "w") as f:
            f.write(out)
        d = os.path.join(base, "spec", bench, corner)
        if log is not None:
            os.makedirs(d)
            with open(os.path.join(d, "run.log"), "w") as f:
                f.write(log)
        if post is not None:
            with open(os.path.join(d, "post.log"), "w") as f:
                f.write(post)

    def table_rows(self, text):
        """{(bench, figure): [cells by crossing]} of the summary's main table."""
        rows = {}
        for line in text.splitlines():
            parts = [p.strip() for p in line.strip().strip("|").split("|")]
            if len(parts) == 5 and parts[0] in cs.FIGURES:
                rows[parts[0], parts[1]] = parts[3:]
        return rows

    def test_figures_and_targets_both_sides(self):
        # sfdr 60 dB meets >= 54; 50 dB misses it; a last printed value wins over an earlier one
        self.write_run("sfdr", "ss_hot", 0, "sfdr_db = 1.0\nvh = 0.1 at= 2e-9\nsfdr_db = 60.0\nhd2_dbc = -80.5\n")
        self.write_run("sfdr", "ff_wcs", 0, "sfdr_db = 50.0\nhd2_dbc = -70\n")
        rows = self.table_rows(cs.summary(self.config, self.runs, ["sfdr"]))
        self.assertEqual(rows["sfdr", "sfdr_db"], ["60", "50 MISSES"])
        self.assertEqual(rows["sfdr", "hd2_dbc"], ["-80.5", "-70"])
        self.assertEqual(rows["sfdr", "hd3_dbc"], ["missing", "missing"])

    def test_post_log_figures(self):
        # the deck prints the margin, the post-processing the spectrum figures
        self.write_run("sfdr", "ss_hot", 0, "mcs_vsd_min_v = 0.41\n",
                       post="sfdr_db = 73.268\nhd2_dbc = -120.6\nhd3_dbc = -73.268\n")
        self.write_run("sfdr", "ff_wcs", 0, "mcs_vsd_min_v = 0.7\n")
        rows = self.table_rows(cs.summary(self.config, self.runs, ["sfdr"]))
        self.assertEqual(rows["sfdr", "sfdr_db"], ["73.27", "missing"])
        self.assertEqual(rows["sfdr", "hd3_dbc"], ["-73.27", "missing"])
        self.assertEqual(rows["sfdr", "mcs_vsd_min_v"], ["0.41", "0.7"])

    def test_max_target_both_sides(self):
        # settle error 0.5 mV meets <= 1; 1.5 mV misses; a swapped comparison would flip both
        self.write_run("settle", "ss_hot", 0, "error_mv = 1.5\nwell_fwd_mv = 150\n")
        self.write_run("settle", "ff_wcs", 0, "error_mv = 0.5\nwell_fwd_mv = 250\n")
        rows = self.table_rows(cs.summary(self.config, self.runs, ["settle"]))
        self.assertEqual(rows["settle", "error_mv"], ["1.5 MISSES", "0.5"])
        self.assertEqual(rows["settle", "well_fwd_mv"], ["150", "250 MISSES"])

    def test_failed_runs_are_marked_never_blank(self):
        self.write_run("blk_th_core", "ss_hot", 1, "gain = 0.97\n")       # non-zero status
        self.write_run("blk_th_core", "ff_wcs", None, "gain = 0.97\n")    # no status at all
        text = cs.summary(self.config, self.runs, ["blk_th_core"])
        rows = self.table_rows(text)
        for figure, _, _ in cs.FIGURES["blk_th_core"]:
            self.assertEqual(rows["blk_th_core", figure], ["failed", "failed"])
        self.assertIn("blk_th_core at ss_hot: failed (exit status 1)", text)
        self.assertIn("blk_th_core at ff_wcs: failed (no exit status)", text)

    def test_no_deck_log_fails(self):
        # a zero status with no deck log is no run; a voided run's status is 1 (signoff sim)
        self.write_run("settle", "ss_hot", 0, None)
        self.write_run("settle", "ff_wcs", 1, "error_mv = 0.1\n",
                       out="settle ff_wcs: the measure vh found nothing, and other figures rest on it\n")
        rows = self.table_rows(cs.summary(self.config, self.runs, ["settle"]))
        self.assertEqual(rows["settle", "error_mv"], ["failed", "failed"])

    def test_garbled_values_read_missing(self):
        self.write_run("sfdr", "ss_hot", 0, "sfdr_db = nan\nhd2_dbc = Error:\n")
        self.write_run("sfdr", "ff_wcs", 0, "sfdr_db = 70\n")
        rows = self.table_rows(cs.summary(self.config, self.runs, ["sfdr"]))
        self.assertEqual(rows["sfdr", "sfdr_db"], ["missing", "70"])
        self.assertEqual(rows["sfdr", "hd2_dbc"][0], "missing")

    def test_crossings_in_order_with_passives(self):
        text = cs.summary(self.config, self.runs, ["sfdr"])
        self.assertIn("| ss_hot | ss | 1.08 | 100 | wcs | wcs |", text)
        self.assertLess(text.index("| ss_hot |"), text.index("| ff_wcs |"))

    def test_netlist_named(self):
        self.write_run("sfdr", "ss_hot", 0, "sfdr_db = 70\n")
        text = cs.summary(self.config, self.runs, ["sfdr"])
        self.assertIn("sfdr at ss_hot: completed, wall time missing; Schematic of th_core, bias", text)

    def test_wall_times_and_sums(self):
        # both times read: a sum; one missing or garbled: that cell and the sum say so, never blank
        self.write_run("sfdr", "ss_hot", 0, "sfdr_db = 70\n", seconds=171)
        self.write_run("sfdr", "ff_wcs", 0, "sfdr_db = 70\n", seconds=169)
        self.write_run("settle", "ss_hot", 0, "error_mv = 0.1\n", seconds=16)
        self.write_run("settle", "ff_wcs", 1, "error_mv = 0.1\n", seconds="Error")
        text = cs.summary(self.config, self.runs, ["sfdr", "settle"])
        self.assertIn("| sfdr | 171 | 169 | 340 |", text)
        self.assertIn("| settle | 16 | missing | incomplete |", text)
        self.assertIn("sfdr at ss_hot: completed, 171 s;", text)
        self.assertIn("settle at ff_wcs: failed (exit status 1), wall time missing;", text)

    def test_unset_crossing_keys_read_not_set(self):
        with open(self.config, "w") as f:
            f.write('include = "x"\n[[corner]]\nname = "hot"\ntemp = 100\n')
        text = cs.summary(self.config, self.runs, ["sfdr"])
        self.assertIn("| hot | not set | not set | 100 | not set | not set |", text)

    def test_unknown_bench_and_bad_config_fail(self):
        rc = subprocess.run([sys.executable, SCRIPT, self.config, self.runs, "thd"],
                            capture_output=True).returncode
        self.assertEqual(rc, 2)
        with open(self.config, "w") as f:
            f.write('include = "x"\n')
        rc = subprocess.run([sys.executable, SCRIPT, self.config, self.runs, "sfdr"],
                            capture_output=True).returncode
        self.assertEqual(rc, 2)
        rc = subprocess.run([sys.executable, SCRIPT, os.path.join(self.dir, "none.toml"), self.runs,
                             "sfdr"], capture_output=True).returncode
        self.assertEqual(rc, 2)


if __name__ == "__main__":
    unittest.main()
