#!/usr/bin/env python3
"""Area and perimeter of the n-well under each named net of a drawn cell (KLayout's Python module).

    well_area.py CELL.gds NET [NET ...]            prints "NET area_um2 perimeter_um" for each NET
    well_area.py --params CELL.gds NET=NAME ...    prints ".param well_NAME_w=..u well_NAME_l=..u"
                                                   for each NET: the diode's sides (below)

The kit's Magic extraction carries no n-well capacitance, so the level above hangs the kit's
n-well junction diode (ddnwpsub, area w l, perimeter 2 (w + l)) on each floating well that a cell
brings out as a port (th_core's WP and WN, bootswitch's TOP). This finds those wells in the GDS:
it traces each net from its label (Metal1 to Metal5 text) down through the vias and contacts to
the n+ taps (Activ inside NWell, outside pSD and the gates) and to the NWell they sit in, and sums
the merged NWell of the net. The diode keeps the drawn area A and perimeter P: its sides w and l
have w + l = P/2 and w l = A, so w = (P/2 + sqrt(P^2/4 - 4 A))/2 and l = A/w. A net with no well, a missing label or a label on two nets is an
error (exit status 2). SG13G2 layers (GDS layer/datatype): NWell 31/0, Activ 1/0, GatPoly 5/0,
Cont 6/0, pSD 14/0, Metal1 8/0, Via1 19/0, Metal2 10/0, Via2 29/0, Metal3 30/0, Via3 49/0,
Metal4 50/0, Via4 66/0, Metal5 67/0; the labels' text on datatype 25 of each metal.
"""
import math
import sys

import klayout.db as db

METALS = [("metal1", 8), ("metal2", 10), ("metal3", 30), ("metal4", 50), ("metal5", 67)]
VIAS = [("via1", 19), ("via2", 29), ("via3", 49), ("via4", 66)]


class WellError(Exception):
    """A well that can't be measured."""


def well_areas(gds, nets):
    """{net: (area_um2, perimeter_um)} of the merged NWell connected to each net."""
    ly = db.Layout()
    try:
        ly.read(gds)
    except RuntimeError as exc:
        raise WellError(f"{gds}: can't read ({exc})") from exc
    tops = ly.top_cells()
    if len(tops) != 1:
        raise WellError(f"{gds}: {len(tops)} top cells, one expected")
    top = tops[0]
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))

    def lay(num, dt=0, name=None):
        return l2n.make_layer(ly.layer(num, dt), name)

    nwell, activ, poly, cont, psd = lay(31, 0, "nwell"), lay(1), lay(5), lay(6), lay(14)
    ntap = (activ & nwell) - psd - poly              # n+ diffusion in the well: its ties
    l2n.register(ntap, "ntap")
    metal = {n: lay(num, 0, n) for n, num in METALS}
    text = {n: l2n.make_text_layer(ly.layer(num, 25), n + "_text") for n, num in METALS}
    via = {n: lay(num) for n, num in VIAS}
    l2n.connect(nwell)
    l2n.connect(nwell, ntap)
    l2n.connect(ntap, cont)
    l2n.connect(cont, metal["metal1"])
    names = [n for n, _ in METALS]
    for k, (v, _) in enumerate(VIAS):
        l2n.connect(metal[names[k]], via[v])
        l2n.connect(via[v], metal[names[k + 1]])
    for n in names:
        l2n.connect(metal[n])
        l2n.connect(metal[n], text[n])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise WellError(f"{gds}: no circuit for {top.name}")
    out = {}
    for name in nets:
        net = circuit.net_by_name(name)
        if net is None:
            raise WellError(f"{gds}: no net labelled {name}")
        region = l2n.shapes_of_net(net, nwell, True).merged()
        if region.is_empty():
            raise WellError(f"{gds}: the net {name} reaches no n-well")
        out[name] = (region.area() * ly.dbu ** 2, region.perimeter() * ly.dbu)
    return out


def diode(area, perim):
    """(w, l) in um of the rectangle with the given area (um2) and perimeter (um), w >= l."""
    half = perim / 2.0
    disc = half * half - 4.0 * area
    if not (area > 0 and perim > 0 and disc >= 0):
        raise WellError(f"no rectangle has area {area} um2 and perimeter {perim} um")
    w = (half + math.sqrt(disc)) / 2.0
    return w, area / w


def main(argv):
    params = len(argv) > 1 and argv[1] == "--params"
    args = argv[2:] if params else argv[1:]
    if len(args) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        pairs = [a.split("=", 1) if params else (a, a) for a in args[1:]]
        if any(len(x) != 2 or not x[1] for x in pairs):
            raise WellError("NET=NAME expected after --params")
        found = well_areas(args[0], [n for n, _ in pairs])
        for net, name in pairs:
            a, p = found[net]
            if params:
                w, l = diode(a, p)
                print(f"* {net} of {args[0]}: A = {a:.4f} um2, P = {p:.4f} um; w + l = {p / 2:.4f}, w l = {a:.4f}")
                print(f".param well_{name}_w={w:.4f}u well_{name}_l={l:.4f}u")
            else:
                print(f"{net} {a:.4f} {p:.4f}")
    except WellError as exc:
        print(f"well_area.py: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
