"""Which view a signoff run folder simulated, read from the folder itself.

    run_view.py RUN_DIR

A run folder of `signoff sim` or `signoff run` holds run.sp (the deck as run: its first line
"* run at PROCESS, VDD V, TEMP C", the levels above the leaves inlined) and cells.spice (the leaf
cells). A leaf that signoff took from the project's own extraction follows a line
"* NAME, extracted by the project"; any other leaf is its schematic netlist. The level above the
leaves is the top subcircuit of run.sp (the .subckt that instantiates a leaf): the drawn macro's
extracted top cell carries plain capacitors only, the hand-written top its wiring estimates as the
kit's cparasitic.

view() returns (corner, view): view is "extracted" when every leaf and the top are drawn,
"schematic" when no leaf is, and otherwise names each part; a folder without run.sp or cells.spice,
with no leaf or with no line naming the corner raises ViewError, never a guess.
"""
import os
import re
import sys


class ViewError(Exception):
    """A run folder whose view can't be read."""


def _read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return f.read().splitlines()
    except OSError as e:
        raise ViewError(f"{path}: can't read it ({e})") from e


def leaves(cells_lines):
    """{cell: True if extracted by the project} from the lines of cells.spice."""
    out = {}
    extracted = set()
    for line in cells_lines:
        m = re.match(r"\*\s*(\S+), extracted by the project\s*$", line)
        if m:
            extracted.add(m.group(1).lower())
            continue
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt":
            name = f[1].lower()
            out[name] = name in extracted
    if not out:
        raise ViewError("cells.spice defines no leaf cell")
    return out


def top_estimates(run_lines, cells):
    """True when the subcircuit above the leaves carries wiring estimates (cparasitic)."""
    tops = {}
    name = None
    for line in run_lines:
        f = line.split()
        if not f:
            continue
        key = f[0].lower()
        if key == ".subckt" and len(f) >= 2:
            name = f[1].lower()
            tops[name] = []
        elif key == ".ends":
            name = None
        elif name is not None:
            tops[name].append(f)
    above = [n for n, body in tops.items()
             if any(b[0].lower().startswith("x") and b[-1].lower() in cells for b in body)]
    if not above:
        return None
    return any("cparasitic" in (w.lower() for w in b) for n in above for b in tops[n])


def view(run_dir):
    run_lines = _read(os.path.join(run_dir, "run.sp"))
    cells = leaves(_read(os.path.join(run_dir, "cells.spice")))
    m = re.match(r"\*\s*run at\s+(.+?)\s*$", run_lines[0]) if run_lines else None
    if not m:
        raise ViewError(f"{run_dir}/run.sp: its first line names no corner")
    corner = m.group(1)
    estimates = top_estimates(run_lines, cells)
    drawn = sorted(c for c, e in cells.items() if e)
    plain = sorted(c for c, e in cells.items() if not e)
    if not plain and estimates is not True:
        return corner, "extracted"
    if not drawn and estimates is not False:
        return corner, "schematic"
    parts = []
    if drawn:
        parts.append("extracted " + ", ".join(drawn))
    if plain:
        parts.append("schematic " + ", ".join(plain))
    if estimates is not None:
        parts.append("hand-written top" if estimates else "extracted top")
    return corner, "; ".join(parts)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        corner, v = view(argv[1])
    except ViewError as e:
        print(f"run_view.py: {e}", file=sys.stderr)
        return 2
    print(f"{corner}: {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
