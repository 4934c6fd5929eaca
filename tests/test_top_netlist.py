"""Tests of scripts/top_netlist.py: the macro's top level from a made-up hierarchical .ext
(tests/cases/top_netlist_case.ext, written here), whose totals are worked out by hand."""
import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import top_netlist  # noqa: E402

CASES = os.path.join(HERE, "cases")
LEAVES = ["--leaf", "leafa=" + os.path.join(CASES, "top_netlist_leafa.spice"),
          "--leaf", "leafb=" + os.path.join(CASES, "top_netlist_leafb.spice")]
WELLS = ["--well", "xa1.W=10,14", "--well", "xa2.W=10,14"]


def case_text():
    with open(os.path.join(CASES, "top_netlist_case.ext")) as f:
        return f.read()


def run(ext_text=None, extra=(), leaves=LEAVES, wells=WELLS):
    with tempfile.TemporaryDirectory() as d:
        ext = os.path.join(CASES, "top_netlist_case.ext")
        if ext_text is not None:
            ext = os.path.join(d, "case.ext")
            with open(ext, "w") as f:
                f.write(ext_text)
        out = os.path.join(d, "out.spice")
        r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "top_netlist.py"), ext,
                            os.path.join(CASES, "top_netlist_top.spice"), out, *leaves, *wells, *extra],
                           capture_output=True, text=True)
        text = ""
        if os.path.exists(out):
            with open(out) as f:
                text = f.read()
    return r.returncode, text, r.stderr


def caps(text):
    """{(a, b): fF} of the C lines, the pair sorted."""
    out = {}
    for line in text.splitlines():
        f = line.split()
        if f and re.match(r"C\d+$", f[0]):
            out[tuple(sorted(f[1:3]))] = float(f[3].rstrip("f"))
    return out


class TopNetlist(unittest.TestCase):
    def test_known_case(self):
        rc, text, err = run()
        self.assertEqual(rc, 0, err)
        lines = text.splitlines()
        self.assertIn(".subckt mac VDD VSS IN OUT", lines)
        # instances with their ports in the leaf's order, nets named by the top cell's labels
        self.assertIn("xa1 IN OUT VSS xa1_W leafa", lines)
        self.assertIn("xa2 IN xa2_B VSS xa2_W leafa", lines)
        self.assertIn("xb VDD VSS xa2_B leafb", lines)
        c = caps(text)
        # IN: 2000 aF, two merges of -100 aF, 700 aF to a leaf's inner net (to VSS): 2.5 fF
        self.assertAlmostEqual(c[("IN", "VSS")], 2.5, places=6)
        self.assertAlmostEqual(c[("OUT", "VSS")], 1.5005, places=6)
        # VDD: 500 aF on the node and 20 aF to the substrate
        self.assertAlmostEqual(c[("VDD", "VSS")], 0.52, places=6)
        # IN-OUT: 300 + 200 aF both ways, and 50 aF between the leaf ports on those nets
        self.assertAlmostEqual(c[("IN", "OUT")], 0.55, places=6)
        self.assertAlmostEqual(c[("OUT", "VDD")], 1.0, places=6)
        # xa2_B sums to -150 aF: not written, and named in the header
        self.assertNotIn(("VSS", "xa2_B"), c)
        self.assertIn("xa2_B (-0.150 fF)", text)
        self.assertIn("taken to VSS: 0.700 fF", text)
        # the diodes: A 10 um2, P 14 um is a 5 x 2 um rectangle (not 2 x 5 swapped into w < l)
        self.assertIn("xdxa1_w xa1_W VSS ddnwpsub w=5.0000u l=2.0000u", lines)
        self.assertIn("xdxa2_w xa2_W VSS ddnwpsub w=5.0000u l=2.0000u", lines)

    def test_unconnected_port_fails(self):
        # without the --well on xa1.W its port W reaches nothing in the top cell
        rc, _, err = run(wells=["--well", "xa2.W=10,14"])
        self.assertEqual(rc, 2)
        self.assertIn("port W of xa1", err)

    def test_missing_macro_port_fails(self):
        text = case_text().replace('"OUT"', '"OUTX"')
        rc, _, err = run(text)
        self.assertEqual(rc, 2)
        self.assertIn("port OUT", err)

    def test_garbled_and_missing_inputs_fail(self):
        text = case_text()
        for bad in (text.replace('cap "IN" "OUT" 300', 'cap "IN" "OUT" lots'),
                    text.replace("scale 1000 1 0.5\n", ""),
                    text + "fet nfet 0 0 1 1\n",
                    text.replace("use leafb", "use leafc"),
                    ""):
            rc, out, _ = run(bad)
            self.assertEqual(rc, 2)
            self.assertEqual(out, "")
        rc, _, _ = run(leaves=LEAVES[:2])                     # no --leaf for leafb
        self.assertEqual(rc, 2)
        rc, _, _ = run(wells=["--well", "xa1.W=10", "--well", "xa2.W=10,14"])
        self.assertEqual(rc, 2)
        rc, _, _ = run(wells=["--well", "xa1.W=10,5", "--well", "xa2.W=10,14"])   # no rectangle
        self.assertEqual(rc, 2)

    def test_two_ports_on_one_net_fail(self):
        text = case_text() + 'merge "IN" "OUT"\n'
        rc, _, err = run(text)
        self.assertEqual(rc, 2)
        self.assertIn("one net", err)


if __name__ == "__main__":
    unittest.main()
