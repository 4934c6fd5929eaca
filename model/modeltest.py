#!/usr/bin/env python3
"""make model-test: the model in Icarus and in Verilator on the same short record, compared.

    modeltest.py BUILD_DIR PARAMS

Compiles model/anaswitch_hold.sv with model/tb/tb_record.sv in Icarus (-g2012) and in Verilator
(--binary --timing, no -march=native), runs both on 20 cycles of benches/sfdr.sp's clock and a
full-scale 38.125 MHz sine (4 lead-in cycles, 16 held samples), once with the noise off and once
with it on (seed 3), and compares the held samples: they must agree within 1 nV. A 50 ns window
is also drawn into settle_wave.txt by both. Exit status 1 on any difference or failure.
"""
import os
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SOURCES = [os.path.join(HERE, "anaswitch_hold.sv"), os.path.join(HERE, "tb", "tb_record.sv")]
TOLERANCE_V = 1e-9


def stimulus(path):
    t0, T, high = 2.0625, 12.5, 6.25
    rises = [t0 + k * T for k in range(20)]
    lines = ["# model-test: benches/sfdr.sp's clock and a full-scale 38.125 MHz sine", "vdd 1.2",
             "sine 38.125e6 0.125 0.15", "step_ps 2"]
    lines += [f"clock {r:.4f} {r + high:.4f}" for r in rises]
    lines += [f"sample {r + 5.0:.4f}" for r in rises[4:]]
    lines += [f"wave {rises[10]:.4f} {rises[11]:.4f}", f"end {rises[-1] + T:.4f}"]
    with open(path, "w", encoding="ascii") as f:
        f.write("\n".join(lines) + "\n")


def run(cmd, cwd):
    r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    text = r.stdout + r.stderr
    if r.returncode != 0 or "fatal" in text.lower():
        print(text[-2000:], file=sys.stderr)
        raise SystemExit(f"modeltest: {' '.join(cmd[:2])} failed")
    return text


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    build, params = os.path.abspath(argv[1]), os.path.abspath(argv[2])
    if os.path.isdir(build):
        shutil.rmtree(build)
    os.makedirs(build)
    stim = os.path.join(build, "short.stim")
    stimulus(stim)
    run(["iverilog", "-g2012", "-o", "tb.vvp"] + SOURCES, build)
    run(["verilator", "--binary", "--timing", "-O1", "-Wno-fatal", "--top-module", "tb_record",
         "--Mdir", "obj_dir", "-o", "tb_verilator"] + SOURCES, build)
    bad = 0
    for noise in (0, 1):
        held = {}
        for sim, cmd in (("icarus", ["vvp", "-n", "tb.vvp"]), ("verilator", [os.path.join("obj_dir", "tb_verilator")])):
            out = f"{sim}_noise{noise}.txt"
            run(cmd + [f"+params={params}", f"+stim={stim}", f"+out={out}", f"+noise={noise}", "+seed=3",
                       f"+wave={sim}_noise{noise}_wave.txt"], build)
            held[sim] = np.loadtxt(os.path.join(build, out), ndmin=2)
        a, b = held["icarus"], held["verilator"]
        if a.shape != b.shape or a.shape[0] != 16:
            print(f"noise={noise}: {a.shape} and {b.shape} samples, 16 each expected")
            bad += 1
            continue
        diff = float(np.max(np.abs(a[:, 1:] - b[:, 1:])))
        same_t = bool(np.all(a[:, 0] == b[:, 0]))
        ok = diff <= TOLERANCE_V and same_t
        bad += not ok
        print(f"noise={noise}: 16 held samples, largest difference {diff:.3g} V "
              f"({'agree' if ok else 'DIFFER'} within {TOLERANCE_V:g} V)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
