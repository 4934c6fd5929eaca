"""Short tests of scripts/add_extblock.py: EXTBlock added as a copy of an rppd structure's pSD and
nowhere else, every other record kept byte for byte, a second run changing nothing, the count
checked, and a GDS with no resistor, a resistor with no pSD, a cut or garbled stream, or a missing
file refused with the file left as it was.

Each test writes a small GDS stream record by record, as Magic writes one: a top structure with
a label and a pSD box of its own, a MOS structure with pSD, and rppd structures whose pSD is the
kit's rppd of 0.5 x 22.5 um (0.86 x 23.72 um, in 1 nm units), in two pieces in one of them.
"""
import os
import struct
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import add_extblock as ae  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "add_extblock.py")


def rec(rtype, dtype, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), rtype, dtype) + payload


def shorts(*v):
    return struct.pack(">" + "h" * len(v), *v)


def name(text):
    b = text.encode("ascii")
    return b + b"\0" * (len(b) % 2)


def box(layer, dtype, x1, y1, x2, y2):
    xy = struct.pack(">10i", x1, y1, x2, y1, x2, y2, x1, y2, x1, y1)
    return (rec(0x08, 0x00) + rec(0x0D, 0x02, shorts(layer)) + rec(0x0E, 0x02, shorts(dtype))
            + rec(0x10, 0x03, xy) + rec(0x11, 0x00))


def text(layer, s, x, y):
    return (rec(0x0C, 0x00) + rec(0x0D, 0x02, shorts(layer)) + rec(0x16, 0x02, shorts(25))
            + rec(0x10, 0x03, struct.pack(">2i", x, y)) + rec(0x19, 0x06, name(s)) + rec(0x11, 0x00))


def structure(sname, body):
    return rec(0x05, 0x02, shorts(*[0] * 12)) + rec(0x06, 0x06, name(sname)) + body + rec(0x07, 0x00)


PSD_A = (-430, -11860, 430, 0)
PSD_B = (-430, -10, 430, 11860)
MOS = structure("sg13_lv_pmos_ABC", box(14, 0, -585, -775, 585, 585) + box(1, 0, -405, -595, 405, 405))
TOP = structure("top", box(14, 0, -5000, -5000, -4000, -4000) + text(30, "VDD", 200, 14650))


def stream(resistors=1, resistor_psd=True):
    body = MOS
    for i in range(resistors):
        inner = box(5, 0, -250, -11680, 250, 11680)
        if resistor_psd:
            inner += box(14, 0, *PSD_A) + (box(14, 0, *PSD_B) if i == 0 else b"")
        body += structure(f"rppd_X{i}", inner)
    return (rec(0x00, 0x02, shorts(600)) + rec(0x01, 0x02, shorts(*[0] * 12))
            + rec(0x02, 0x06, name("lib")) + rec(0x03, 0x05, b"\0" * 16) + body + TOP + rec(0x04, 0x00))


def boxes(data, sname, layer):
    """The (x1, y1, x2, y2) of the BOUNDARY records on (layer, 0) inside structure sname."""
    out, cur, inside, lay = [], None, False, None
    for rtype, r in ae.records(data):
        if rtype == 0x06:
            inside = r[4:].rstrip(b"\0").decode() == sname
        elif inside and rtype == 0x0D:
            lay = ae.short(r)
        elif inside and rtype == 0x10 and lay == layer:
            xy = struct.unpack(f">{(len(r) - 4) // 4}i", r[4:])
            out.append((min(xy[0::2]), min(xy[1::2]), max(xy[0::2]), max(xy[1::2])))
    return out


class AddExtblock(unittest.TestCase):
    def test_extblock_is_a_copy_of_the_resistors_psd(self):
        new, n = ae.add_extblock_bytes(stream(), 1)
        self.assertEqual(n, 1)
        self.assertEqual(boxes(new, "rppd_X0", 111), [PSD_A, PSD_B])
        for s in ("top", "sg13_lv_pmos_ABC"):
            self.assertEqual(boxes(new, s, 111), [])

    def test_other_records_kept_byte_for_byte(self):
        old = stream()
        new, _ = ae.add_extblock_bytes(old)
        # the two EXTBlock boundaries are the only bytes added, and the rest keeps its order
        self.assertEqual(len(new) - len(old), 2 * len(box(111, 0, *PSD_A)))
        self.assertIn(MOS, new)
        self.assertIn(TOP, new)
        self.assertLess(new.index(MOS), new.index(b"rppd_X0"))
        self.assertLess(new.index(b"rppd_X0"), new.index(TOP))

    def test_twice_changes_nothing(self):
        once, _ = ae.add_extblock_bytes(stream())
        twice, _ = ae.add_extblock_bytes(once)
        self.assertEqual(once, twice)

    def test_count(self):
        with self.assertRaises(ValueError):
            ae.add_extblock_bytes(stream(resistors=2), 1)
        new, n = ae.add_extblock_bytes(stream(resistors=2), 2)
        self.assertEqual(n, 2)
        self.assertEqual(boxes(new, "rppd_X1", 111), [PSD_A])

    def test_no_resistor_is_an_error(self):
        with self.assertRaises(ValueError):
            ae.add_extblock_bytes(stream(resistors=0))

    def test_resistor_without_psd_is_an_error(self):
        with self.assertRaises(ValueError):
            ae.add_extblock_bytes(stream(resistor_psd=False))

    def test_cut_stream_is_an_error(self):
        data = stream()
        for cut in (len(data) - 4, len(data) // 2, 3):
            with self.assertRaises(ValueError):
                ae.add_extblock_bytes(data[:cut])

    def test_not_a_stream_is_an_error(self):
        with self.assertRaises(ValueError):
            ae.add_extblock_bytes(b"not a GDS file at all\n")


class Command(unittest.TestCase):
    def run_script(self, *args):
        return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)

    def test_writes_in_place(self):
        with tempfile.TemporaryDirectory() as d:
            gds = os.path.join(d, "cell.gds")
            with open(gds, "wb") as f:
                f.write(stream())
            r = self.run_script(gds, "1")
            self.assertEqual(r.returncode, 0, r.stderr)
            with open(gds, "rb") as f:
                self.assertEqual(boxes(f.read(), "rppd_X0", 111), [PSD_A, PSD_B])

    def test_refused_file_left_as_it_was(self):
        with tempfile.TemporaryDirectory() as d:
            gds = os.path.join(d, "cell.gds")
            data = stream(resistors=0)
            with open(gds, "wb") as f:
                f.write(data)
            r = self.run_script(gds)
            self.assertEqual(r.returncode, 1)
            self.assertIn("no rppd", r.stderr)
            with open(gds, "rb") as f:
                self.assertEqual(f.read(), data)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = self.run_script(os.path.join(d, "none.gds"))
            self.assertEqual(r.returncode, 1)

    def test_no_arguments_is_usage(self):
        r = self.run_script()
        self.assertEqual(r.returncode, 2)


if __name__ == "__main__":
    unittest.main()
