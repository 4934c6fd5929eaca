#!/usr/bin/env python3
"""Merge a drawn cell's parallel MOS fingers into one device each, from Magic's flat netlist.

    merge_fingers.py IN OUT

IN is the flat .subckt that layout/extract.tcl has Magic write (every finger its own device, as
signoff's own extraction writes it); OUT is the same subcircuit where the fingers of one
transistor are one line with m = N. Fingers merge when they have the kit's MOS model, the same
gate, bulk and pair of source/drain nets (either way round) and the same parameters other than
the junctions (w, l, ng, ...). The kit's models scale current, capacitance and mismatch with m
(delvto's sigma goes with 1/sqrt(m*w*l)), so N fingers of W simulate as one device of m = N.

The junctions are kept: each merged device's ad/pd and as/ps are the means over its fingers of
the areas and perimeters on its drain and source nets, so that m times them is the sum that the
fingers had on each net. (Magic's own `ext2spice merge conservative` writes the first finger's
junctions times m, which misses the outer strips: -21 % on OUTP's junction to VDD in th_core.)

Everything else (the kit's capacitors and resistors) is copied as it is, and the coupling
capacitances (C lines) too, sorted by their pair of nets and renumbered, since Magic writes them in
an order that changes from run to run: the same layout gives the same file. The kit's cap_cmim is not merged: its mismatch does not scale with m. Every MOS line gets
pre_layout=0 (the model's layout-estimated parasitics are off, as in signoff's extracted
netlists: the extraction has them). A net that only coupling capacitances touch (a floating
piece of metal, such as one in bias) gets 1e15 ohm to ground, as signoff's extracted netlists
give it, so that the operating point has a DC path.
"""
import re
import sys

MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$")
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    """A SPICE number with an optional scale suffix (1.7p, 5u, 2e-6)."""
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?[a-z]*$", text.lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2) or ""]


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a kit MOS line, or None."""
    f = line.split()
    if len(f) < 6 or not f[0][:1] in "Xx" or not MOS.match(f[5]):
        return None
    params = {}
    for kv in f[6:]:
        k, _, v = kv.partition("=")
        params[k.lower()] = v
    return f[0], f[1], f[2], f[3], f[4], f[5], params


def merge(text):
    """The merged netlist and (devices in, devices out)."""
    lines = logical_lines(text)
    groups = {}          # key -> merged record
    order = []           # output items: a line, or a group key
    n_in = 0
    for line in lines:
        dev = parse_mos(line)
        if dev is None:
            order.append(line)
            continue
        n_in += 1
        name, d, g, s, b, model, params = dev
        m = number(params.pop("m", "1"))
        junc = {k: number(params.pop(k, "0")) for k in JUNCTIONS}
        params.pop("pre_layout", None)
        key = (model, g, b, frozenset((d, s)), tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model,
                           "params": params, "m": 0.0, "area": {}, "perim": {}}
            order.append(key)
        grp = groups[key]
        grp["m"] += m
        for net, a, p in ((d, junc["ad"], junc["pd"]), (s, junc["as"], junc["ps"])):
            grp["area"][net] = grp["area"].get(net, 0.0) + m * a
            grp["perim"][net] = grp["perim"].get(net, 0.0) + m * p
    out = []
    for item in order:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        grp = groups[item]
        d, s, m = grp["d"], grp["s"], grp["m"]
        share = 2.0 if d == s else 1.0     # a finger shorted across: its net holds both sides
        ad = grp["area"][d] / m / share
        as_ = grp["area"][s] / m / share
        pd = grp["perim"][d] / m / share
        ps = grp["perim"][s] / m / share
        rest = " ".join(f"{k}={v}" for k, v in grp["params"].items())
        out.append(f"{grp['name']} {d} {grp['g']} {s} {grp['b']} {grp['model']} "
                   f"ad={ad / 1e-12:.6g}p pd={pd / 1e-6:.6g}u as={as_ / 1e-12:.6g}p ps={ps / 1e-6:.6g}u "
                   f"{rest} m={m:g} pre_layout=0")
    out = tie_floating(sort_couplings(out))
    n_out = len(groups)
    return "\n".join(out) + "\n", (n_in, n_out)


def is_coupling(line):
    """A C line: C<name> net net value."""
    f = line.split()
    return len(f) >= 4 and f[0][:1] in ("C", "c")


def sort_couplings(lines):
    """The lines with the C lines sorted by their nets (in each line the lesser net first) and
    renumbered C0, C1, ..., in the place of the first."""
    caps = sorted((*sorted(line.split()[1:3]), " ".join(line.split()[3:]))
                  for line in lines if is_coupling(line))
    if not caps:
        return lines
    first = next(i for i, line in enumerate(lines) if is_coupling(line))
    rest = [line for line in lines if not is_coupling(line)]
    return rest[:first] + [f"C{i} {a} {b} {v}" for i, (a, b, v) in enumerate(caps)] + rest[first:]


def tie_floating(lines):
    """The lines with 1e15 ohm to ground on each net that only C lines touch, before .ends."""
    wired, capped, ports = set(), [], set()
    for line in lines:
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].lower() == ".subckt":
            ports.update(f[2:])
        elif is_coupling(line):
            capped += [n for n in f[1:3] if n not in capped]
        elif f[0][:1] in "XxRrMmDdQqVvIiLl":
            nets = [x for x in f[1:] if "=" not in x]
            wired.update(nets[:-1] if f[0][:1] in "XxRrDdLlVvIi" else nets)
    floating = [n for n in capped if n not in wired and n not in ports and n != "0"]
    ties = [f"Rfloat{i} {n} 0 1e15" for i, n in enumerate(floating)]
    end = max(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    return lines[:end] + ties + lines[end:]


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    with open(argv[1]) as f:
        text = f.read()
    if ".subckt" not in text.lower():
        print(f"merge_fingers.py: {argv[1]} holds no .subckt", file=sys.stderr)
        return 2
    merged, (n_in, n_out) = merge(text)
    head = f"* merged by scripts/merge_fingers.py: {n_in} MOS fingers into {n_out} devices with m\n"
    with open(argv[2], "w") as f:
        f.write(head + merged)
    print(f"{argv[2]}: {n_in} MOS fingers into {n_out} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
