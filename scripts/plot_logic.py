#!/usr/bin/env python3
"""Plot of a burst of the sequencer thctl driving the track-and-hold's model, from the logic bench.

    plot_logic.py TRACE PNG

TRACE is the logic bench's +trace=FILE output (benches/logic/thctl_tb.sv: a line every 50 ps,
"t_ns clk th_clk req busy done outp_v outn_v inp_v inn_v"). The bench's bursts come in a fixed
order (1, 2, 7, 64 windows at 80 MS/s, then the same at 20 MS/s); the plot shows the third (7
windows at 80 MS/s) and the sixth (2 windows at 20 MS/s), each from two cycles before busy rises
to three after it falls: the logic above, the model's outputs below, with the held reads at 5.0 ns.
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import plotting  # noqa: E402
from matplotlib.transforms import blended_transform_factory  # noqa: E402

T = 12.5          # ns, the master clock's period
READ = 5.0        # ns after th_clk's rise: the held read
SHOWN = ((3, "7 windows at 80 MS/s"), (6, "2 windows at 20 MS/s"))


def read_trace(path):
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if line.startswith("#") or not line.strip():
                continue
            parts = line.split()
            if len(parts) != 10:
                raise ValueError(f"{path}:{n}: {len(parts)} fields, not 10")
            t = float(parts[0])
            if any(p not in ("0", "1", "x", "z") for p in parts[1:6]):
                raise ValueError(f"{path}:{n}: garbled logic level in '{line.strip()}'")
            bits = [1 if p == "1" else 0 if p == "0" else 0.5 for p in parts[1:6]]  # x, z: mid
            rows.append([t] + bits + [float(p) for p in parts[6:]])
    if not rows:
        raise ValueError(f"{path}: no samples")
    return rows


def bursts(rows):
    """(start, end) times of each burst: busy's rise and fall."""
    out, start = [], None
    for prev, row in zip(rows, rows[1:]):
        if prev[4] == 0 and row[4] == 1:
            start = row[0]
        elif prev[4] == 1 and row[4] == 0 and start is not None:
            out.append((start, row[0]))
            start = None
    return out


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        rows = read_trace(argv[1])
    except (OSError, ValueError) as e:
        print(f"plot_logic.py: {e}", file=sys.stderr)
        return 2
    found = bursts(rows)
    if len(found) < max(k for k, _ in SHOWN):
        print(f"plot_logic.py: {len(found)} bursts in {argv[1]}, the plot needs "
              f"{max(k for k, _ in SHOWN)}", file=sys.stderr)
        return 2
    fig, axes = plt.subplots(2, 2, figsize=(10, 4.6), dpi=90, sharex="col",
                             gridspec_kw={"height_ratios": [1.2, 1]})
    for col, (k, title) in enumerate(SHOWN):
        t0, t1 = found[k - 1][0] - 2 * T, found[k - 1][1] + 3 * T
        sel = [r for r in rows if t0 <= r[0] <= t1]
        t = [r[0] - found[k - 1][0] for r in sel]
        top, bottom = axes[0][col], axes[1][col]
        for i, (name, idx) in enumerate((("clk", 1), ("req", 3), ("busy", 4), ("th_clk", 2),
                                         ("done", 5))):
            y0 = 4 - i
            top.step(t, [y0 * 1.5 + 0.9 * r[idx] for r in sel], where="post", lw=0.9)
            top.text(-0.01, y0 * 1.5 + 0.3, name, ha="right", fontsize=8,
                     transform=blended_transform_factory(top.transAxes, top.transData))
        top.set_yticks([])
        top.set_title(f"burst {k}: {title}", fontsize=9)
        bottom.plot(t, [r[6] for r in sel], lw=0.9, label="OUTP")
        bottom.plot(t, [r[7] for r in sel], lw=0.9, label="OUTN")
        rises = [b[0] for a, b in zip(sel, sel[1:]) if a[2] == 0 and b[2] == 1]
        for tr in rises:
            at = min(sel, key=lambda r: abs(r[0] - (tr + READ)))
            bottom.plot([at[0] - found[k - 1][0]] * 2, [at[6], at[7]], "k.", ms=4)
        bottom.set_ylabel("V")
        bottom.set_xlabel("ns from busy's rise (dots: held reads at 5.0 ns)")
        bottom.legend(fontsize=7, loc="lower right")
    fig.suptitle("thctl and the track-and-hold's model (logic bench, Icarus, model parameters at "
                 "typical)", fontsize=10)
    plotting.finish(fig, argv[2], "made by scripts/plot_logic.py from the logic bench's trace")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
