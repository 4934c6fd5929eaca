#!/usr/bin/env python3
"""The macro's top cell, extracted hierarchically, as the level above the four leaf cells.

    top_netlist.py TOP.ext TOPSPICE OUT [--leaf CELL=SCHEMATIC.spice ...] [--well INST.PORT=AREA,PERIM ...]

TOP.ext is Magic's extraction of the top cell of the drawn macro (layout/anaswitch_hold.tcl), made
with the leaf cells left as instances (`extract all`, capacitance only): it holds the top cell's
own wiring (its nodes' capacitance to the substrate), the coupling of that wiring to itself and
to the leaves' nets, the adjustments where the top cell's paint lies over a leaf's (`merge` and
`cap` lines on the leaves' nodes), and the connections (`merge`) between the top cell's nets and
the leaves' ports. TOPSPICE is the hand-written top level (spice/anaswitch_hold.spice): its
.subckt line gives the macro's name and port order. Each --leaf gives a leaf cell's port order (the
.subckt line of its schematic netlist, which its extracted netlist shares). Each --well hangs the
kit's n-well junction diode ddnwpsub on a leaf's well port, sized from the drawn well's area A and
perimeter P (scripts/well_area.py, whose diode() keeps both: w + l = P/2 and w l = A).

OUT is a .subckt of the macro's name: one X line for each leaf instance with its ports in the
schematic's order, one capacitor for each net's total capacitance to the substrate (VSS) and for
each pair of coupled nets (summed over the lines of the .ext; Magic's units are attofarads), and
the well diodes. The leaves' own netlists (their own extractions) are not in it: signoff supplies
them. Where a capacitance reaches a leaf's inner net (not a port), it is taken to VSS, and the
header says how much. A net whose total to the substrate comes out negative (an adjustment larger
than the wiring) is written as 0 and named in the header. A leaf port that the top cell leaves
unconnected is an error unless a --well names it (a floating well, whose only load is its diode).
Any unreadable line, unknown instance or missing port is an error (exit status 2).
"""
import os
import re
import shlex
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import well_area                                    # noqa: E402

SUBSTRATE_NAMES = ("sub!",)


class TopError(Exception):
    """An extraction that can't give the top level."""


def subckt_ports(path, name=None):
    """(name, ports) of the first .subckt line of a SPICE file (or of the one named)."""
    try:
        with open(path, encoding="ascii", errors="strict") as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise TopError(f"{path}: can't read ({exc})") from exc
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and (name is None or f[1] == name):
            ports = [p for p in f[2:] if "=" not in p]
            if not ports:
                raise TopError(f"{path}: .subckt {f[1]} has no ports")
            return f[1], ports
    raise TopError(f"{path}: no .subckt {name or ''} line")


def read_ext(path):
    """The lines of a Magic .ext file that this script uses, as tuples."""
    try:
        with open(path, encoding="ascii") as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise TopError(f"{path}: can't read ({exc})") from exc
    ext = {"use": [], "node": [], "cap": [], "merge": [], "equiv": [], "substrate": None, "scale": None}
    for n, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            f = shlex.split(line)
        except ValueError as exc:
            raise TopError(f"{path}:{n}: garbled line ({exc})") from exc
        key = f[0]
        try:
            if key == "use":
                ext["use"].append((f[1], f[2]))
            elif key == "node":
                ext["node"].append((f[1], float(f[3])))
            elif key == "substrate":
                ext["substrate"] = f[1]
            elif key == "cap":
                ext["cap"].append((f[1], f[2], float(f[3])))
            elif key == "merge":
                ext["merge"].append((f[1], f[2], float(f[3]) if len(f) > 3 else 0.0))
            elif key == "equiv":
                ext["equiv"].append((f[1], f[2]))
            elif key == "scale":
                ext["scale"] = [float(x) for x in f[1:4]]
            elif key in ("fet", "device"):
                raise TopError(f"{path}:{n}: a device in the top cell ({line.strip()[:60]}); the top "
                               "level holds wiring only")
            elif key in ("timestamp", "version", "tech", "style", "resistclasses", "parameters",
                         "port", "killnode", "attr", "distance", "resist", "subcap"):
                pass
            else:
                raise TopError(f"{path}:{n}: unknown line {key!r}")
        except (IndexError, ValueError) as exc:
            raise TopError(f"{path}:{n}: garbled {key} line: {line.strip()[:80]}") from exc
    if ext["scale"] is None:
        raise TopError(f"{path}: no scale line (not a Magic .ext file)")
    if ext["scale"][1] != 1:
        raise TopError(f"{path}: capacitance scale {ext['scale'][1]}, 1 (attofarads) expected")
    if not ext["use"]:
        raise TopError(f"{path}: no leaf instance (use line)")
    return ext


class Nets:
    """Union-find over the names of the .ext."""

    def __init__(self):
        self.parent = {}

    def find(self, a):
        self.parent.setdefault(a, a)
        while self.parent[a] != a:
            self.parent[a] = self.parent[self.parent[a]]
            a = self.parent[a]
        return a

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[rb] = ra

    def classes(self):
        out = {}
        for a in list(self.parent):
            out.setdefault(self.find(a), []).append(a)
        return out


def build(ext, macro, macro_ports, leaves, wells):
    """The macro's top level: (lines of OUT, notes)."""
    inst = {}
    for cell, name in ext["use"]:
        if cell not in leaves:
            raise TopError(f"instance {name} of {cell}: no --leaf {cell}")
        inst[name] = cell
    for key in wells:
        i, p = key.split(".", 1)
        if i not in inst or p not in leaves[inst[i]]:
            raise TopError(f"--well {key}: no such instance port")
    nets = Nets()
    sub = ext["substrate"] or "sub!"
    for a, b in ext["equiv"]:
        nets.union(a, b)
    for a, b, _ in ext["merge"]:
        nets.union(a, b)
    nets.find(sub)
    for i, cell in inst.items():
        for p in leaves[cell]:
            nets.find(f"{i}/{p}")
    for name, _ in ext["node"]:
        nets.find(name)
    for a, b, _ in ext["cap"]:
        nets.find(a)
        nets.find(b)

    # a name for each class: the substrate is VSS; else a label of the top cell (no '/', not
    # Magic's generated a_..# names), the macro's ports first; else INST_PORT of a leaf port
    def plain(n):
        return "/" not in n and not n.endswith("#")

    names, inner = {}, set()
    for root, members in nets.classes().items():
        if any(m == sub or m in SUBSTRATE_NAMES for m in members):
            names[root] = "VSS"
            continue
        labels = sorted(m for m in members if plain(m))
        ports = [m for m in labels if m in macro_ports]
        if len(set(ports)) > 1:
            raise TopError(f"the macro's ports {sorted(set(ports))} are one net")
        leafports = sorted(m for m in members if "/" in m and m.count("/") == 1
                           and m.split("/")[1] in leaves.get(inst.get(m.split("/")[0]), []))
        if ports:
            names[root] = ports[0]
        elif labels:
            names[root] = labels[0]
        elif leafports:
            names[root] = leafports[0].replace("/", "_")
        else:
            names[root] = None                   # a leaf's inner net, or an unlabelled top wire
            if all("/" in m for m in members):
                inner.add(root)
    # unlabelled top-level wires keep a name of their own
    for root, members in nets.classes().items():
        if names[root] is None and root not in inner:
            names[root] = "top_" + re.sub(r"[^A-Za-z0-9_]", "_", sorted(members)[0]).strip("_")
    if "VSS" in macro_ports and "VSS" not in names.values():
        raise TopError("no net reaches the substrate")
    for p in macro_ports:
        if p not in names.values():
            raise TopError(f"the macro's port {p} is labelled on no net of the top cell")
    if len(set(v for v in names.values() if v)) != len([v for v in names.values() if v]):
        seen = {}
        for r, v in names.items():
            if v:
                seen.setdefault(v, []).append(r)
        raise TopError(f"one name on two nets: {[v for v, rs in seen.items() if len(rs) > 1]}")

    def net(n):
        r = nets.find(n)
        return None if r in inner else names[r]

    lines, notes = [], []
    classes = nets.classes()
    for i, cell in inst.items():
        conn = []
        for p in leaves[cell]:
            r = nets.find(f"{i}/{p}")
            n = names[r]
            alone = all(m.startswith(f"{i}/") for m in classes[r])
            if alone and f"{i}.{p}" not in wells and n != "VSS":
                raise TopError(f"port {p} of {i} ({cell}) is connected to nothing in the top cell")
            conn.append(n)
        lines.append(f"{i} {' '.join(conn)} {cell}")
    ground, coupling, to_vss_inner = {}, {}, 0.0
    for name, c in ext["node"]:
        n = net(name)
        if n is None:
            raise TopError(f"node {name} of the top cell belongs to no net")
        ground[n] = ground.get(n, 0.0) + c
    for a, b, c in ext["merge"]:
        n = net(a)
        if n is not None:
            ground[n] = ground.get(n, 0.0) + c
    for a, b, c in ext["cap"]:
        na, nb = net(a), net(b)
        if na is None or nb is None:
            to_vss_inner += c
            na, nb = na or "VSS", nb or "VSS"
        if na == nb:
            continue
        if nb == "VSS":
            ground[na] = ground.get(na, 0.0) + c
        elif na == "VSS":
            ground[nb] = ground.get(nb, 0.0) + c
        else:
            k = tuple(sorted((na, nb)))
            coupling[k] = coupling.get(k, 0.0) + c
    k = 0
    clipped = []
    for n in sorted(ground):
        if n == "VSS":
            continue
        c = ground[n]
        if c < 0:
            clipped.append(f"{n} ({c / 1000:.3f} fF)")
            continue
        if c > 0:
            k += 1
            lines.append(f"C{k} {n} VSS {c / 1000:.6g}f")
    for (a, b), c in sorted(coupling.items()):
        if c == 0:
            continue
        k += 1
        lines.append(f"C{k} {a} {b} {c / 1000:.6g}f")
    for key, (area, perim) in sorted(wells.items()):
        i, p = key.split(".", 1)
        try:
            w, l = well_area.diode(area, perim)
        except well_area.WellError as exc:
            raise TopError(f"--well {key}: {exc}") from exc
        n = names[nets.find(f"{i}/{p}")]
        lines.append(f"* {key}: drawn well A = {area:.4f} um2, P = {perim:.4f} um: w + l = {perim / 2:.4f}, "
                     f"w l = {area:.4f}")
        lines.append(f"xd{i}_{p.lower()} {n} VSS ddnwpsub w={w:.4f}u l={l:.4f}u")
    total = sum(c for n, c in ground.items() if c > 0 and n != "VSS") + sum(coupling.values())
    notes.append(f"wiring of the top cell: {total / 1000:.3f} fF in {k} capacitors")
    notes.append(f"capacitance to leaves' inner nets, taken to VSS: {to_vss_inner / 1000:.3f} fF")
    if clipped:
        notes.append("nets whose total to the substrate came out negative, written as 0: " + ", ".join(clipped))
    return [f".subckt {macro} {' '.join(macro_ports)}"] + lines + [f".ends {macro}"], notes


def main(argv):
    args = argv[1:]
    leaves, wells, pos = {}, {}, []
    try:
        while args:
            a = args.pop(0)
            if a in ("--leaf", "--well"):
                if not args or "=" not in args[0]:
                    raise TopError(f"{a} needs KEY=VALUE")
                k, v = args.pop(0).split("=", 1)
                if a == "--leaf":
                    name, ports = subckt_ports(v, k)
                    leaves[name] = ports
                else:
                    try:
                        area, perim = (float(x) for x in v.split(","))
                    except ValueError as exc:
                        raise TopError(f"--well {k}={v}: AREA,PERIMETER expected") from exc
                    if "." not in k:
                        raise TopError(f"--well {k}: INSTANCE.PORT expected")
                    wells[k] = (area, perim)
            else:
                pos.append(a)
        if len(pos) != 3:
            print(__doc__, file=sys.stderr)
            return 2
        ext = read_ext(pos[0])
        macro, ports = subckt_ports(pos[1])
        lines, notes = build(ext, macro, ports, leaves, wells)
    except TopError as exc:
        print(f"top_netlist.py: {exc}", file=sys.stderr)
        return 2
    head = [f"* {macro}: the top cell of the drawn macro, extracted hierarchically (capacitance only).",
            f"* Generated by scripts/top_netlist.py from {pos[0]} (Magic, layout/anaswitch_hold.tcl);",
            "* do not edit. The leaves (" + ", ".join(sorted(leaves)) + ") are their own extractions."]
    head += [f"* {x}" for x in notes]
    with open(pos[2], "w", encoding="ascii") as f:
        f.write("\n".join(head + lines) + "\n")
    for x in notes:
        print(f"top_netlist.py: {x}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
