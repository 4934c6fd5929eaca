#!/usr/bin/env python3
"""make model-test: the model in Icarus and in Verilator on the same short record, compared.

    modeltest.py BUILD_DIR PARAMS

Compiles model/anaswitch_hold.sv with model/tb/tb_record.sv in Icarus (-g2012) and in Verilator
(--binary --timing, no -march=native), runs both on 20 cycles of benches/sfdr.sp's clock and a
full-scale 38.125 MHz sine (4 lead-in cycles, 16 held samples), once with the noise off and once
with it on (seed 3), and compares the held samples: they must agree within 1 nV. A 50 ns window
is also drawn into settle_wave.txt by both. Then the window timing (design notes M9): with alpha
(I1/C_L) a third of the file's, the outputs are still charging toward VDD when the next window
begins, and the held samples in Icarus on a 10 ps and on a 7 ps output grid must agree within
5 uV (each window's phases count from its CLK rise, wherever the last window's grid ended).
Exit status 1 on any difference or failure.
"""
import os
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SOURCES = [os.path.join(HERE, "anaswitch_hold.sv"), os.path.join(HERE, "tb", "tb_record.sv")]
TOLERANCE_V = 1e-9
GRID_TOLERANCE_V = 5e-6     # the slow settling leaves 0.7 uV between grids; a late window start 380 uV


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
    bad += not grid_check(build, params, stim)
    return 1 if bad else 0


def grid_check(build, params, stim):
    """Held samples on two output grids with the outputs still charging at each CLK rise."""
    slow = os.path.join(build, "slow_recharge.txt")
    with open(params, encoding="ascii") as f, open(slow, "w", encoding="ascii") as g:
        for line in f:
            w = line.split()
            if len(w) == 2 and w[0] in ("alpha_p", "alpha_n"):
                line = f"{w[0]} {float(w[1]) / 3:.12g}\n"
            g.write(line)
    held = {}
    for dt in (10, 7):
        out = f"slow_dt{dt}.txt"
        run(["vvp", "-n", "tb.vvp", f"+params={slow}", f"+stim={stim}", f"+out={out}", "+noise=0", f"+dt_ps={dt}",
             f"+wave=slow_dt{dt}_wave.txt"], build)
        held[dt] = np.loadtxt(os.path.join(build, out), ndmin=2)
    wave = np.loadtxt(os.path.join(build, "slow_dt10_wave.txt"), ndmin=2)
    vdd = 1.2
    charging = bool(np.max(wave[:, 1]) < vdd - 1e-3)      # the drawn window (a rise to the next) never reaches VDD
    a, b = held[10], held[7]
    if a.shape != b.shape or a.shape[0] != 16:
        print(f"grid: {a.shape} and {b.shape} samples, 16 each expected")
        return False
    diff = float(np.max(np.abs((a[:, 1] - a[:, 2]) - (b[:, 1] - b[:, 2]))))
    ok = diff <= GRID_TOLERANCE_V and charging
    print(f"grid: alpha / 3, outputs {'still charging' if charging else 'back at VDD (NOT the case meant)'} "
          f"at the next rise; 10 ps and 7 ps grids {diff:.3g} V apart "
          f"({'agree' if ok else 'DIFFER'} within {GRID_TOLERANCE_V:g} V)")
    return ok


if __name__ == "__main__":
    sys.exit(main(sys.argv))
