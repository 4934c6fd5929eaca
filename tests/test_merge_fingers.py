"""Short tests of scripts/merge_fingers.py: parallel fingers merged either way round, junctions
kept per net, different sizes or nets kept apart, capacitors copied, floating nets tied.

Each test merges a small netlist written as Magic's ext2spice writes a flat cell.
"""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import merge_fingers as mf  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "merge_fingers.py")

CELL = """* NGSPICE file created from cell.ext - technology: ihp-sg13g2

.subckt cell VDD VSS A Y
X0 VSS A Y VDD sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.26u
X1 Y A VSS VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.26u
X2 VSS A Y VDD sg13_lv_pmos ad=0.95p pd=5.38u
+ as=0.95p ps=5.38u w=5u l=0.26u
X3 VSS A Y VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=4u l=0.26u
X4 VSS Y Y VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.26u
X5 Y VSS cap_cmim l=9.07u w=9.08u
X6 Y VSS cap_cmim l=9.07u w=9.08u
X7 VDD A VDD VDD sg13_lv_pmos ad=1.52p pd=8.38u as=0.66n ps=4.7m w=8u l=2u
X8 VDD A VDD VDD sg13_lv_pmos ad=1.52p pd=8.38u as=0 ps=0 w=8u l=2u
C0 A Y 0.5f
C1 a_10_20# VSS 0.02f
.ends
"""


def devices(text):
    """{name: (nets, params)} of the X lines."""
    out = {}
    for line in text.splitlines():
        f = line.split()
        if f and f[0].startswith("X"):
            params = dict(kv.split("=") for kv in f if "=" in kv)
            out[f[0]] = ([x for x in f[1:] if "=" not in x], params)
    return out


class Merge(unittest.TestCase):
    def setUp(self):
        self.text, self.counts = mf.merge(CELL)
        self.dev = devices(self.text)

    def test_counts(self):
        # 7 MOS fingers in: X0-X2 one device, X3 (other w), X4 (other gate), X7-X8 one device
        self.assertEqual(self.counts, (7, 4))

    def test_fingers_either_way_round(self):
        nets, p = self.dev["X0"]
        self.assertEqual(nets[:4], ["VSS", "A", "Y", "VDD"])
        self.assertEqual(p["m"], "3")
        self.assertEqual(p["pre_layout"], "0")
        self.assertNotIn("X1", self.dev)
        self.assertNotIn("X2", self.dev)

    def test_junctions_kept_per_net(self):
        _, p = self.dev["X0"]
        m = float(p["m"])
        # on Y: 1.7p (X0 source) + 0.95p (X1 drain) + 0.95p (X2 source)
        self.assertAlmostEqual(m * mf.number(p["as"]), 3.6e-12, delta=1e-18)
        self.assertAlmostEqual(m * mf.number(p["ad"]), 2.85e-12, delta=1e-18)
        self.assertAlmostEqual(m * mf.number(p["ps"]), 21.44e-6, delta=1e-11)
        self.assertAlmostEqual(m * mf.number(p["pd"]), 16.14e-6, delta=1e-11)

    def test_shorted_fingers_keep_their_net_total(self):
        _, p = self.dev["X7"]
        m = float(p["m"])
        total = m * (mf.number(p["ad"]) + mf.number(p["as"]))
        self.assertAlmostEqual(total, 1.52e-12 * 2 + 0.66e-9, delta=1e-17)

    def test_other_size_or_gate_apart(self):
        self.assertEqual(self.dev["X3"][1]["w"], "4u")
        self.assertEqual(self.dev["X3"][1]["m"], "1")
        self.assertEqual(self.dev["X4"][0][:4], ["VSS", "Y", "Y", "VDD"])

    def test_capacitors_copied(self):
        self.assertIn("X5 Y VSS cap_cmim l=9.07u w=9.08u", self.text)
        self.assertIn("X6 Y VSS cap_cmim l=9.07u w=9.08u", self.text)
        self.assertIn("C0 A Y 0.5f", self.text)

    def test_couplings_sorted(self):
        lines = self.text.splitlines()
        self.assertEqual([line for line in lines if line.startswith("C")],
                         ["C0 A Y 0.5f", "C1 VSS a_10_20# 0.02f"])
        shuffled = CELL.replace("C0 A Y 0.5f\nC1 a_10_20# VSS 0.02f", "C7 a_10_20# VSS 0.02f\nC3 Y A 0.5f")
        self.assertNotEqual(shuffled, CELL)
        self.assertEqual(mf.merge(shuffled)[0], self.text)
        # inside the subcircuit, after its devices, where Magic wrote them
        start = lines.index(".subckt cell VDD VSS A Y")
        self.assertEqual(lines.index("C0 A Y 0.5f"), start + 7)

    def test_floating_net_tied(self):
        lines = self.text.splitlines()
        self.assertIn("Rfloat0 a_10_20# 0 1e15", lines)
        self.assertEqual(lines.index("Rfloat0 a_10_20# 0 1e15") + 1, lines.index(".ends"))
        self.assertEqual(sum(line.startswith("Rfloat") for line in lines), 1)

    def test_subckt_line_kept(self):
        self.assertIn(".subckt cell VDD VSS A Y", self.text.splitlines())


class Numbers(unittest.TestCase):
    def test_suffixes(self):
        self.assertAlmostEqual(mf.number("1.7p"), 1.7e-12)
        self.assertAlmostEqual(mf.number("4.7m"), 4.7e-3)
        self.assertAlmostEqual(mf.number("2e-6"), 2e-6)
        self.assertAlmostEqual(mf.number("1meg"), 1e6)
        self.assertEqual(mf.number("0"), 0.0)

    def test_not_a_number(self):
        with self.assertRaises(ValueError):
            mf.number("p1")


class Command(unittest.TestCase):
    def run_script(self, text):
        with tempfile.TemporaryDirectory() as d:
            src, dst = os.path.join(d, "in.spice"), os.path.join(d, "out.spice")
            with open(src, "w") as f:
                f.write(text)
            r = subprocess.run([sys.executable, SCRIPT, src, dst], capture_output=True, text=True)
            out = None
            if os.path.exists(dst):
                with open(dst) as f:
                    out = f.read()
        return r, out

    def test_writes_merged(self):
        r, out = self.run_script(CELL)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertTrue(out.startswith("* merged by scripts/merge_fingers.py: 7 MOS fingers into 4"))

    def test_no_subckt_is_an_error(self):
        r, out = self.run_script("X0 a b c d sg13_lv_pmos w=1u l=1u\n")
        self.assertEqual(r.returncode, 2)
        self.assertIsNone(out)


if __name__ == "__main__":
    unittest.main()
