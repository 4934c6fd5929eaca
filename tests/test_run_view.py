"""Tests of scripts/run_view.py: the view of a run folder, from made-up run.sp and cells.spice
written here into a scratch folder (each case's text below)."""
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import run_view  # noqa: E402

DRAWN_CELLS = """* The cells of bench function
* core, extracted by the project
* core
.subckt core A B
X0 A B sg13_lv_pmos w=1u l=0.13u
.ends
* sw, extracted by the project
* sw
.subckt sw A B
.ends
"""
PLAIN_CELLS = """* The cells of bench function
** sch_path: /x/xschem/core.sch
.subckt core A B
XM1 A B sg13_lv_pmos w=1u l=0.13u
.ends
** sch_path: /x/xschem/sw.sch
.subckt sw A B
.ends
"""
MIXED_CELLS = """* core, extracted by the project
.subckt core A B
.ends
** sch_path: /x/xschem/sw.sch
.subckt sw A B
.ends
"""
EXTRACTED_TOP = """* run at tt, 1.2 V, 27 C
.lib models mos_tt
.include cells.spice
.subckt mac A B
xc A B core
xs A B sw
C1 A B 1.5f
.ends
xdut 1 0 mac
"""
HAND_TOP = EXTRACTED_TOP.replace("C1 A B 1.5f", "xw_a A B cparasitic c=10f")


def view(run_sp, cells):
    with tempfile.TemporaryDirectory() as d:
        for name, text in (("run.sp", run_sp), ("cells.spice", cells)):
            if text is not None:
                with open(os.path.join(d, name), "w") as f:
                    f.write(text)
        return run_view.view(d)


class RunView(unittest.TestCase):
    def test_extracted(self):
        self.assertEqual(view(EXTRACTED_TOP, DRAWN_CELLS), ("tt, 1.2 V, 27 C", "extracted"))

    def test_schematic(self):
        self.assertEqual(view(HAND_TOP, PLAIN_CELLS), ("tt, 1.2 V, 27 C", "schematic"))

    def test_corner_from_the_run(self):
        self.assertEqual(view(EXTRACTED_TOP.replace("tt, 1.2 V, 27 C", "ss, 1.08 V, 0 C"),
                              DRAWN_CELLS)[0], "ss, 1.08 V, 0 C")

    def test_drawn_leaves_under_the_hand_written_top_are_not_extracted(self):
        self.assertEqual(view(HAND_TOP, DRAWN_CELLS)[1], "extracted core, sw; hand-written top")

    def test_mixed_leaves_named(self):
        self.assertEqual(view(EXTRACTED_TOP, MIXED_CELLS)[1],
                         "extracted core; schematic sw; extracted top")

    def test_missing_or_garbled_fails(self):
        for run_sp, cells in ((None, DRAWN_CELLS), (EXTRACTED_TOP, None),
                              (EXTRACTED_TOP, "* no cell here\n"),
                              ("* a deck\n" + EXTRACTED_TOP, DRAWN_CELLS)):
            with self.assertRaises(run_view.ViewError):
                view(run_sp, cells)


if __name__ == "__main__":
    unittest.main()
