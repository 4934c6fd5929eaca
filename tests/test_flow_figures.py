"""Short tests of scripts/flow_figures.py: known answers, the worst of two corners in both orders,
missing, cut, garbled and contradictory reports. The reports are in tests/cases/flow_*.
"""
import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "flow_figures.py")
CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def run(drc, log, *sta):
    p = subprocess.run([sys.executable, SCRIPT, case(drc), case(log), *map(case, sta)],
                       capture_output=True, text=True)
    figures = {}
    for line in p.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return p.returncode, figures, p.stderr


CLEAN = ("flow_drc_clean.rpt", "flow_route_clean.log")


class KnownAnswers(unittest.TestCase):
    def test_clean_route_reads_zero(self):
        rc, f, _ = run(*CLEAN, "flow_sta_slow.rpt")
        self.assertEqual(rc, 0)
        self.assertEqual(f["route_violations"], 0)

    def test_violations_are_counted(self):
        rc, f, _ = run("flow_drc_3.rpt", "flow_route_3.log", "flow_sta_slow.rpt")
        self.assertEqual(rc, 0)
        self.assertEqual(f["route_violations"], 3)

    def test_one_corner(self):
        # slow: branches from the shared pin th_clk 0.30 late / 0.25 early, adc_strobe 0.20 / 0.20:
        # the skew is th_clk late against adc_strobe early, 0.10 ns (not 0.05, same side against same side)
        rc, f, _ = run(*CLEAN, "flow_sta_slow.rpt")
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(f["setup_slack_slow_ns"], 2.5)
        self.assertAlmostEqual(f["hold_slack_slow_ns"], 0.3)
        self.assertAlmostEqual(f["strobe_skew_slow_ns"], 0.10)
        self.assertAlmostEqual(f["setup_slack_ns"], 2.5)

    def test_worst_of_two_corners_in_both_orders(self):
        # slow has the worse setup (2.5 against 6.0), fast the worse hold (0.05 against 0.3) and the
        # larger skew (adc_strobe 0.20 late against th_clk 0.09 early: 0.11 ns)
        for order in (("flow_sta_slow.rpt", "flow_sta_fast.rpt"), ("flow_sta_fast.rpt", "flow_sta_slow.rpt")):
            rc, f, err = run(*CLEAN, *order)
            self.assertEqual(rc, 0, err)
            self.assertAlmostEqual(f["setup_slack_ns"], 2.5)
            self.assertAlmostEqual(f["hold_slack_ns"], 0.05)
            self.assertAlmostEqual(f["strobe_skew_ns"], 0.11)
            self.assertAlmostEqual(f["strobe_skew_slow_ns"], 0.10)
            self.assertAlmostEqual(f["setup_slack_fast_ns"], 6.0)
            self.assertAlmostEqual(f["hold_slack_fast_ns"], 0.05)


class BadReports(unittest.TestCase):
    def assertFails(self, *args):
        rc, f, err = run(*args)
        self.assertEqual(rc, 2)
        self.assertEqual(f, {}, "a failed read printed figures")
        self.assertTrue(err.strip())

    def test_missing_drc_report(self):
        self.assertFails("no_such.rpt", "flow_route_clean.log", "flow_sta_slow.rpt")

    def test_missing_sta_report(self):
        self.assertFails(*CLEAN, "flow_sta_slow.rpt", "no_such.rpt")

    def test_no_sta_report(self):
        self.assertFails(*CLEAN)

    def test_garbled_drc_report(self):
        self.assertFails("flow_drc_garbled.rpt", "flow_route_clean.log", "flow_sta_slow.rpt")

    def test_empty_report_of_an_unfinished_route(self):
        # an empty DRC report is only clean when the router's log says so
        self.assertFails("flow_drc_clean.rpt", "flow_route_cut.log", "flow_sta_slow.rpt")

    def test_report_and_log_disagree(self):
        self.assertFails("flow_drc_clean.rpt", "flow_route_3.log", "flow_sta_slow.rpt")
        self.assertFails("flow_drc_3.rpt", "flow_route_clean.log", "flow_sta_slow.rpt")

    def test_infinite_slack(self):
        self.assertFails(*CLEAN, "flow_sta_inf.rpt", "flow_sta_fast.rpt")

    def test_cut_sta_report(self):
        self.assertFails(*CLEAN, "flow_sta_slow.rpt", "flow_sta_cut.rpt")

    def test_error_in_sta_report(self):
        self.assertFails(*CLEAN, "flow_sta_slow.rpt", "flow_sta_error.rpt")

    def test_same_corner_twice(self):
        self.assertFails(*CLEAN, "flow_sta_slow.rpt", "flow_sta_slow.rpt")


if __name__ == "__main__":
    unittest.main()
