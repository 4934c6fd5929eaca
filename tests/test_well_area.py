"""Tests of scripts/well_area.py on a small GDS drawn here with KLayout's module: two n-wells tied to
one net through n+ taps and the metal stack, a well whose only diffusion is p+ (no tie), and the
diode's sides."""
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import well_area  # noqa: E402


def draw(path):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("T")

    def box(layer, x1, y1, x2, y2, dt=0):
        top.shapes(ly.layer(layer, dt)).insert(db.DBox(x1, y1, x2, y2))

    def tie(x, y):
        # an n+ tap (Activ, no pSD) 1 um square at (x, y), its contact, Metal1 and Via1
        box(1, x, y, x + 1, y + 1)
        box(6, x + 0.4, y + 0.4, x + 0.6, y + 0.6)
        box(8, x, y, x + 1, y + 1)
        box(19, x + 0.4, y + 0.4, x + 0.6, y + 0.6)

    # well 1: 10 x 4 um, its tap onto Metal2, then Via2 and Metal3
    box(31, 0, 0, 10, 4)
    tie(1, 1)
    box(10, 1, 1, 30, 2)
    # well 2: 3 x 3 um at x 20, tied the same way onto the same Metal2
    box(31, 20, 0, 23, 3)
    tie(21, 1)
    box(29, 29.4, 1.4, 29.6, 1.6)
    box(30, 29, 1, 30, 2)
    top.shapes(ly.layer(30, 25)).insert(db.DText("W", db.DTrans(db.DVector(29.5, 1.5))))
    # well 3: 5 x 5 um at y 10 whose diffusion is p+ (pSD over Activ), contacted to Metal1 "X"
    box(31, 0, 10, 5, 15)
    box(1, 1, 11, 2, 12)
    box(14, 0.5, 10.5, 2.5, 12.5)
    box(6, 1.4, 11.4, 1.6, 11.6)
    box(8, 1, 11, 2, 12)
    top.shapes(ly.layer(8, 25)).insert(db.DText("X", db.DTrans(db.DVector(1.5, 11.5))))
    ly.write(path)


class WellArea(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()
        cls.gds = os.path.join(cls.tmp.name, "t.gds")
        draw(cls.gds)

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def test_two_wells_on_one_net(self):
        a, p = well_area.well_areas(self.gds, ["W"])["W"]
        self.assertAlmostEqual(a, 40 + 9, places=6)         # 10 x 4 and 3 x 3 um
        self.assertAlmostEqual(p, 28 + 12, places=6)

    def test_p_diffusion_is_no_tie(self):
        with self.assertRaises(well_area.WellError):
            well_area.well_areas(self.gds, ["X"])

    def test_missing_label_and_file(self):
        with self.assertRaises(well_area.WellError):
            well_area.well_areas(self.gds, ["NOPE"])
        with self.assertRaises(well_area.WellError):
            well_area.well_areas(os.path.join(self.tmp.name, "none.gds"), ["W"])

    def test_diode_sides(self):
        w, l = well_area.diode(10, 14)                       # a 5 x 2 um rectangle
        self.assertAlmostEqual(w, 5.0)
        self.assertAlmostEqual(l, 2.0)
        w, l = well_area.diode(153.0326, 88.18)              # th_core's WP: 40.29 x 3.798 um
        self.assertAlmostEqual(w * l, 153.0326, places=6)
        self.assertAlmostEqual(2 * (w + l), 88.18, places=6)
        self.assertAlmostEqual(w, 40.2919, places=3)
        for a, p in ((10, 5), (0, 4), (-1, 10)):             # no rectangle
            with self.assertRaises(well_area.WellError):
                well_area.diode(a, p)

    def test_command_line(self):
        r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "well_area.py"), "--params",
                            self.gds, "W=w"], capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn(".param well_w_w=", r.stdout)
        r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "well_area.py"), "--params",
                            self.gds, "W"], capture_output=True, text=True)
        self.assertEqual(r.returncode, 2)


if __name__ == "__main__":
    unittest.main()
