#!/usr/bin/env python3
"""The datasheet's model plots, from a run folder of the model bench.

    plot_model.py RUN_DIR OUT_DIR

RUN_DIR is $SIGNOFF_DIR of the `model` bench (build/signoff/anaswitch_hold.sim.model/spec/model/
typical): it holds sfdr_records.txt (the model's and the transistors' held records of the sfdr
row), model_params.txt and runs/levels/levels_wave.txt. Writes into OUT_DIR:
  model_spectrum.png   the held-output spectra of the 128-point record, model and transistors
  model_settling.png   one window of the levels block run (OUTP, OUTN from CLK's rise) against
                       the coth branch of the fit, V = a + s coth(r t + arcoth((VDD - a)/s)) from
                       GON's rise, with a + s each side's held value at 5 ns, and against the
                       model's own outputs in that window (model/levels_wave.txt, if the run has it)
"""
import os
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import fit        # noqa: E402
import spectrum   # noqa: E402  (scripts/spectrum.py)

WINDOW = 3        # the levels run's cycle drawn: +full scale after 0 V


def spectra(run, out):
    d = np.loadtxt(os.path.join(run, "sfdr_records.txt"), ndmin=2)
    fig, ax = plt.subplots(figsize=(7, 3.2), dpi=90)
    for col, name, style in ((1, "transistors (extracted core)", "-"), (0, "model", "--")):
        a = spectrum.amplitudes(d[:, col])
        db = 20 * np.log10(np.maximum(a, 1e-12) / a[61])
        s, b, _ = spectrum.sfdr(d[:, col], 61)
        ax.plot(np.arange(len(a)), db, style, lw=1, label=f"{name}: SFDR {s:.1f} dB, spur bin {b}")
    ax.set_xlabel("bin (80 MS/s, 128 points; signal 38.125 MHz on bin 61)")
    ax.set_ylabel("dBc")
    ax.set_ylim(-160, 5)
    ax.legend(fontsize=8, loc="lower left")
    ax.set_title("Held differential output at typical: model against transistors", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "model_spectrum.png"))


def settling(run, out):
    p = fit.read_params(os.path.join(run, "model_params.txt"))
    w = fit.read_wave(os.path.join(run, "runs", "levels", "levels_wave.txt"), fit.LEVELS_NAMES)
    vdd = p["vdd_v"]
    rises, _ = fit.clock_edges(w, vdd, fit.LEVELS_CYCLES)
    r = rises[WINDOW]
    m = (w["t"] >= r - 0.5e-9) & (w["t"] <= r + 6.0e-9)
    t_ns = (w["t"][m] - r) * 1e9
    fig, ax = plt.subplots(figsize=(7, 3.4), dpi=90)
    for side, color in (("p", "C0"), ("n", "C1")):
        v = w["OUT" + side.upper()][m]
        held = float(fit.at(w, "OUT" + side.upper(), np.array([r + fit.HELD_NS * 1e-9]))[0])
        alpha, beta = p[f"alpha_{side}"], p[f"beta_{side}"]
        s = np.sqrt(alpha / beta)
        tc = np.linspace(0, 6.0 - p["t_gon_on_ns"], 600)
        vc = fit.coth_curve(tc, vdd, held - s, alpha, beta)
        ax.plot(t_ns, v, color=color, lw=1.2, label=f"OUT{side.upper()}, levels block run")
        ax.plot(tc + p["t_gon_on_ns"], vc, ":", color=color, lw=1,
                label=f"coth branch from VDD at GON's rise (a + s = {held:.4f} V)")
    mw = os.path.join(run, "model", "levels_wave.txt")
    if os.path.isfile(mw):
        m = np.loadtxt(mw, ndmin=2)
        ax.plot(m[:, 0] - r * 1e9, m[:, 1], "--", color="C0", lw=1, label="OUTP, the model")
        ax.plot(m[:, 0] - r * 1e9, m[:, 2], "--", color="C1", lw=1, label="OUTN, the model")
    ax.axvline(fit.HELD_NS, color="grey", lw=0.8, ls=":")
    ax.set_xlabel("time from CLK's rise (ns)")
    ax.set_ylabel("V")
    ax.legend(fontsize=7)
    ax.set_title("Settling from the reset at VDD: transistors against the fitted coth branch (typical)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "model_settling.png"))


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        spectra(argv[1], argv[2])
        settling(argv[1], argv[2])
    except (OSError, ValueError, fit.FitError, spectrum.RecordError) as e:
        print(f"plot_model.py: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
