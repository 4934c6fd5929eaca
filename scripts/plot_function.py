#!/usr/bin/env python3
"""Plot of the function bench: held samples against the input, and each sample's error.

    plot_function.py SAMPLES PNG

SAMPLES is the function bench's record (lines "input held", volts, differential, in time order;
line 9 is the first sample after the 1 us stop). The error is (held - mean held) - (input - mean
input), as in the function row. The title names the corner and the view of the run that made the
record, read from the run folder that holds SAMPLES (scripts/run_view.py): a folder whose view
can't be read gives no plot.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import measure  # noqa: E402
import plotting  # noqa: E402
import run_view  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        rows = measure.read_record(argv[1], 2, measure.FUNCTION_POINTS)
        corner, view = run_view.view(os.path.dirname(os.path.abspath(argv[1])))
    except (measure.RecordError, run_view.ViewError) as e:
        print(f"plot_function.py: {e}", file=sys.stderr)
        return 2
    vin = [r[0] for r in rows]
    vheld = [r[1] for r in rows]
    worst, k, gain, errors = measure.function_errors(vin, vheld)
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    a1.plot([v * 1e3 for v in vin], [v * 1e3 for v in vheld], "o", ms=4)
    a1.plot([-250, 250], [-250 * gain, 250 * gain], "-", lw=0.8, color="grey")
    a1.set_xlabel("input, differential (mV)")
    a1.set_ylabel("held output at 5 ns (mV)")
    a1.set_title(f"gain {gain:.4f}", fontsize=9)
    a2.plot(range(16), [e * 1e3 for e in errors], "o-", ms=4)
    a2.axvline(7.5, color="grey", lw=0.8, ls="--")
    a2.axhline(15, color="red", lw=0.8)
    a2.axhline(-15, color="red", lw=0.8)
    a2.set_xlabel("sample (1 us stop before sample 8)")
    a2.set_ylabel("error (mV), limit +-15")
    a2.set_title(f"largest {worst * 1e3:.2f} mV at sample {k}", fontsize=9)
    fig.suptitle(f"function bench at {corner}, {view}", fontsize=10)
    plotting.finish(fig, argv[2], "made by scripts/plot_function.py from the function bench record")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
