#!/usr/bin/env python3
"""The model bench: block runs, the fit, the model, and the transistors beside it.

    bench.py model       signoff command bench `model`, at each corner: the block runs
                         (model/decks/*.sp: levels, tracking, supply, noise) and the sfdr row's
                         record on the transistors (benches/sfdr.sp through the run's header and
                         netlist); the fit (model/fit.py), whose parameter file model_params.txt
                         goes into $SIGNOFF_DIR and whose parameters are printed (par_*); the model
                         (Icarus) on the sfdr row's record with its noise off, both spectra side by
                         side (sfdr_delta_db, spur bins); the error budget at 38.125 MHz full scale
                         from the model; the function row's record through the model
                         (function_error_mv); the model's SNDR over 4096 samples with its noise on
                         (an estimate from .noise); the wall and CPU time of each block run and of
                         the bench

It reads signoff's environment (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD,
SIGNOFF_CORNER) and starts in the project's root. The ngspice runs go into $SIGNOFF_DIR/runs/NAME/,
at most three at once (MODEL_JOBS lowers it), one thread each; the model's runs into
$SIGNOFF_DIR/model/. Spectra are scripts/spectrum.py's, the row benches' own routine. Figures are
printed as `name = number`; every other line goes to standard error or starts with '#'. Any run,
fit or record that fails ends the bench with exit status 1 and no figure.
"""
import concurrent.futures
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import fit                                  # noqa: E402
import spectrum                             # noqa: E402  (scripts/spectrum.py)

ROOT = os.getcwd()
MODEL = os.path.join(ROOT, "model")
DECKS = ["levels", "tracking", "supply", "noise"]
OUTPUTS = {"levels": ["levels_wave.txt"], "tracking": ["tracking_wave.txt"], "supply": ["supply_wave.txt"],
           "noise": ["noise.txt", "noise_vgp.txt", "noise_vgn.txt"], "sfdr": ["held.txt"]}
SFDR_POINTS, SFDR_LEAD, SFDR_BIN = 128, 4, 61           # the sfdr row's record (its deck's loop)
SNDR_POINTS, SNDR_BIN, SNDR_DT_PS = 4096, 1951, 50      # 38.105 MHz, coherent (1951 is odd); output grid
SUPPLY_POINTS, SUPPLY_BIN, SUPPLY_TONE_BIN = 64, 29, 8  # the supply row's record: 36.25 MHz, 10 MHz tone
NGSPICE_ERRORS = re.compile(r"(?im)^\s*(error\b|.*\bfatal\b|.*timestep too small|.*singular matrix|"
                            r".*no such vector|.*simulation interrupted|.*doanalyses)")


class BenchError(Exception):
    """A run or a record that leaves the bench without a figure."""


def log(msg):
    print(f"model/bench.py: {msg}", file=sys.stderr, flush=True)


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"${name} is not set: run this through signoff (a command bench)")
    return v


# ---- SPICE decks ------------------------------------------------------------------------------

def spice_params(path):
    """The .param assignments of a deck, evaluated in order: {name: value} (SI suffixes read)."""
    with open(path, encoding="ascii") as f:
        text = f.read()
    text = re.sub(r"\n\+", " ", text)
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    vals = {}

    def number(m):
        s, suf = m.group(1), (m.group(2) or "").lower()
        return repr(float(s) * scale.get(suf, 1.0))

    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, expr in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
            e = expr.strip("{}").lower()
            e = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[fpnumkg])?(?![\w])", number, e, flags=re.I)
            try:
                vals[name.lower()] = float(eval(e, {"__builtins__": {}}, dict(vals)))
            except Exception as exc:           # a parameter this bench can't read is an error
                raise BenchError(f"{path}: can't evaluate .param {name}={expr} ({exc})") from exc
    return vals


def deck_text(path, extra=""):
    """A deck for a run folder: benches/*.sp lose their .lib line (the header holds the corner's
    models) and get the header and the netlist first; model/decks/*.sp include them themselves."""
    with open(path, encoding="ascii") as f:
        lines = f.read().splitlines()
    if ".include header.spice" in lines:
        return "\n".join(lines) + "\n"
    out = [lines[0], ".include header.spice", ".include cells.spice"]
    if extra:
        out.append(extra)
    out += [x for x in lines[1:] if not x.lower().startswith(".lib ")]
    return "\n".join(out) + "\n"


def run_ngspice(name, deck, folder, header, netlist, minutes=30):
    """One ngspice run in its folder; checks its log and its outputs. Returns its wall and CPU
    time (s), the latter from the process's own resource use (os.wait4)."""
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    os.symlink(header, os.path.join(folder, "header.spice"))
    os.symlink(netlist, os.path.join(folder, "cells.spice"))
    with open(os.path.join(folder, "run.sp"), "w", encoding="ascii") as f:
        f.write(deck)
    t0 = time.time()
    e = dict(os.environ, ROOT=ROOT, OMP_NUM_THREADS="1")
    with open(os.path.join(folder, "run.log"), "w") as logf:
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=logf, stderr=subprocess.STDOUT,
                                env=e)
        expired = threading.Event()

        def kill():
            expired.set()
            proc.kill()

        timer = threading.Timer(minutes * 60, kill)
        timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
        rc = proc.returncode = os.waitstatus_to_exitcode(status)
    wall = time.time() - t0
    cpu = usage.ru_utime + usage.ru_stime
    if expired.is_set():
        raise BenchError(f"{name}: ngspice ran out of its {minutes} minutes")
    with open(os.path.join(folder, "run.log"), errors="replace") as f:
        text = f.read()
    bad = [m.group(0).strip() for m in NGSPICE_ERRORS.finditer(text)]
    if rc != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (status {rc}): {bad[:2]}; see {folder}/run.log")
    for out in OUTPUTS[name]:
        p = os.path.join(folder, out)
        if not os.path.isfile(p) or os.path.getsize(p) == 0:
            raise BenchError(f"{name}: ngspice wrote no {out}; see {folder}/run.log")
    return wall, cpu


def block_runs(names, runs, header, netlist):
    """The runs, at most three at once (MODEL_JOBS, if set, lowers it), started in the order
    given (the longest first). Returns {name: (wall seconds, CPU seconds)}."""
    jobs = {}
    for n in names:
        src = os.path.join(ROOT, "benches", "sfdr.sp") if n == "sfdr" else os.path.join(MODEL, "decks", n + ".sp")
        jobs[n] = deck_text(src)
    walls = {}
    jobs_at_once = min(3, max(1, int(os.environ.get("MODEL_JOBS", "3"))))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs_at_once) as pool:
        futs = {pool.submit(run_ngspice, n, jobs[n], os.path.join(runs, n), header, netlist): n for n in names}
        errors = []
        for f in concurrent.futures.as_completed(futs):
            try:
                walls[futs[f]] = f.result()
                log(f"{futs[f]} done in {walls[futs[f]][0]:.0f} s ({walls[futs[f]][1]:.0f} s CPU)")
            except BenchError as exc:
                errors.append(str(exc))
    if errors:
        raise BenchError("; ".join(errors))
    return walls


# ---- the model (Icarus) -------------------------------------------------------------------------

def compile_model(folder):
    os.makedirs(folder, exist_ok=True)
    vvp = os.path.join(folder, "tb_record.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(MODEL, "anaswitch_hold.sv"),
                        os.path.join(MODEL, "tb", "tb_record.sv")], capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"iverilog failed: {r.stderr.strip()[:300]}")
    return vvp


def run_model(vvp, folder, name, stim_lines, params, noise=0, seed=1, wave=False, dt_ps=None):
    """One record through the model: writes NAME.stim, runs vvp, returns the samples (t, outp, outn).
    dt_ps sets the model's output grid (its default, 10 ps, if None)."""
    stim = os.path.join(folder, name + ".stim")
    out = os.path.join(folder, name + "_held.txt")
    with open(stim, "w", encoding="ascii") as f:
        f.write("\n".join(stim_lines) + "\n")
    args = ["vvp", "-n", vvp, f"+params={params}", f"+stim={stim}", f"+out={out}", f"+noise={noise}", f"+seed={seed}"]
    if wave:
        args.append(f"+wave={os.path.join(folder, name + '_wave.txt')}")
    if dt_ps is not None:
        args.append(f"+dt_ps={dt_ps}")
    r = subprocess.run(args, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or "FATAL" in (r.stdout + r.stderr).upper() or "ERROR" in (r.stdout + r.stderr).upper():
        raise BenchError(f"the model on {name} failed: {(r.stdout + r.stderr).strip()[-300:]}")
    try:
        d = np.loadtxt(out, ndmin=2)
    except (OSError, ValueError) as exc:
        raise BenchError(f"the model wrote no samples for {name} ({exc})") from exc
    if d.shape[1] != 3 or not np.all(np.isfinite(d)):
        raise BenchError(f"the model's samples of {name} are garbled")
    return d


def clock_lines(rises, high):
    return [f"clock {r:.6f} {r + high:.6f}" for r in rises]


def sine_record(deck_params, vdd, points, lead, fin=None, step_ps=1):
    """benches/sfdr.sp's stimulus (or its timing with another frequency): the CLK 50 % rises at
    td + tr/2 + k T, high for pw + tr, held samples 5 ns after each rise from cycle `lead` on."""
    q = deck_params
    t0 = (q["td"] + q["tr"] / 2) * 1e9
    T, high = q["t"] * 1e9, (q["pw"] + q["tr"]) * 1e9
    rises = [t0 + k * T for k in range(lead + points)]
    lines = [f"vdd {vdd}", f"sine {fin or q['fin']:.10g} {q['amp']:.10g} {q['cm']:.10g}", f"step_ps {step_ps}"]
    lines += clock_lines(rises, high)
    lines += [f"sample {r + fit.HELD_NS:.6f}" for r in rises[lead:]]
    lines.append(f"end {rises[-1] + T:.6f}")
    return lines


def function_record(q, vdd):
    """benches/function.sp's stimulus: 16 levels d0..d15 (its .params), each set over 0.5 ns from
    3 ns before its CLK rise, 8 cycles from tA, a stop, 8 cycles from tB; held 5 ns after each rise.
    The deck's cold power-up (VDD and IREF ramps, 1.5 us before tA) is a long stop to the model."""
    T, tr, high = q["t"] * 1e9, q["tr"] * 1e9, (q["pw"] + q["tr"]) * 1e9
    ta, tb, cm = q["ta"] * 1e9, q["tb"] * 1e9, q["cm"]
    rises = [ta + tr / 2 + k * T for k in range(8)] + [tb + tr / 2 + k * T for k in range(8)]
    starts = [ta + k * T for k in range(8)] + [tb + k * T for k in range(8)]
    d = [q[f"d{k}"] for k in range(16)]
    pts = [(0.0, d[0])]
    for k in range(1, 16):
        pts += [(starts[k] - 3.0, d[k - 1]), (starts[k] - 2.5, d[k])]
    lines = [f"vdd {vdd}", "step_ps 10"]
    lines += [f"pwl {t:.6f} {cm + v / 2:.10g} {cm - v / 2:.10g}" for t, v in pts]
    lines += clock_lines(rises, high)
    lines += [f"sample {r + fit.HELD_NS:.6f}" for r in rises]
    lines.append(f"end {rises[-1] + T:.6f}")
    return lines, d


def levels_record(wave_path, vdd, window):
    """model/decks/levels.sp's stimulus, read back from its run: the CLK edges (50 %) and each
    cycle's DC levels (at its held instant), set 3 ns before each rise; the model's outputs are
    drawn from one window (`window`, a cycle index) for the settling plot."""
    try:
        w = fit.read_wave(wave_path, fit.LEVELS_NAMES)
        rises, falls = fit.clock_edges(w, vdd, fit.LEVELS_CYCLES)
        th = rises + fit.HELD_NS * 1e-9
        up, un = fit.at(w, "inps", th), fit.at(w, "inns", th)
    except fit.FitError as exc:
        raise BenchError(f"the levels run: {exc}") from exc
    r, f = rises * 1e9, np.array([falls[falls > x][0] for x in rises]) * 1e9
    lines = [f"vdd {vdd}", "step_ps 10", f"pwl 0 {up[0]:.10g} {un[0]:.10g}"]
    for k in range(1, len(r)):
        lines += [f"pwl {r[k] - 3.0:.6f} {up[k - 1]:.10g} {un[k - 1]:.10g}",
                  f"pwl {r[k] - 2.5:.6f} {up[k]:.10g} {un[k]:.10g}"]
    lines += [f"clock {a:.6f} {b:.6f}" for a, b in zip(r, f)]
    lines += [f"sample {x + fit.HELD_NS:.6f}" for x in r]
    lines += [f"wave {r[window] - 0.5:.6f} {r[window] + 6.0:.6f}", f"end {r[-1] + 12.5:.6f}"]
    return lines


def supply_record(q, vdd):
    """The supply row's record: 36.25 MHz full scale (bin 29 of 64), 20 mV 10 MHz on VDD,
    benches/sfdr.sp's clock, 4 lead-in cycles."""
    lines = sine_record(q, vdd, SUPPLY_POINTS, SFDR_LEAD, fin=36.25e6, step_ps=10)
    lines[0] = f"vddsine {vdd} 0.02 10e6"
    return lines


# ---- the benches ----------------------------------------------------------------------------------

def setup():
    d = env("SIGNOFF_DIR")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    return d, header, netlist, vdd, corner


def fit_params(d, vdd, corner):
    runs = os.path.join(d, "runs")
    try:
        p, diag = fit.fit_all(runs, vdd)
    except fit.FitError as exc:
        raise BenchError(f"the fit failed: {exc}") from exc
    path = os.path.join(d, "model_params.txt")
    fit.write_params(path, p, [
        "anaswitch_hold model parameters, one `name value` a line",
        "generator: model/fit.py through model/bench.py (make model-params)",
        f"corner: {corner}",
        f"run: signoff command bench in {os.path.relpath(d, ROOT)} (the drawn macro: its "
        "extracted top over the four leaves' extractions), "
        f"{time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}",
        "block runs: model/decks/levels.sp, tracking.sp, supply.sp, noise.sp",
        "noise: ktc and fol are estimates from .noise, not a transient noise simulation"])
    for k, v in diag.items():
        print(f"# fit {k} {v:.6g}")
    return p, path


def record_sfdr(samples):
    return samples[:, 1] - samples[:, 2]


def spectral(what, f, *args):
    try:
        return f(*args)
    except spectrum.RecordError as exc:
        raise BenchError(f"{what}: {exc}") from exc


def bench_model():
    d, header, netlist, vdd, corner = setup()
    t0 = time.time()
    # the longest first: tracking (ten times tighter tolerances), the transistors' sfdr record, levels
    runs = ["tracking", "sfdr", "levels", "supply", "noise"]
    times = block_runs(runs, os.path.join(d, "runs"), header, netlist)
    p, params = fit_params(d, vdd, corner)
    for name in fit.param_names():
        print(f"par_{name} = {p[name]:.9g}")
    q = spice_params(os.path.join(ROOT, "benches", "sfdr.sp"))
    mdir = os.path.join(d, "model")
    vvp = compile_model(mdir)

    # the sfdr row's record: the model (noise off) beside the transistors (this bench's own run)
    m = record_sfdr(run_model(vvp, mdir, "sfdr", sine_record(q, vdd, SFDR_POINTS, SFDR_LEAD), params))
    if len(m) != SFDR_POINTS:
        raise BenchError(f"the model gave {len(m)} samples of the sfdr record, {SFDR_POINTS} expected")
    held = os.path.join(d, "runs", "sfdr", "held.txt")
    tr = np.array([r[0] for r in spectral("the transistors' sfdr record", spectrum.read_record, held, 1, SFDR_POINTS)])
    np.savetxt(os.path.join(d, "sfdr_records.txt"), np.column_stack([m, tr]),
               header="model and transistor held differential outputs (V), the sfdr row's record")
    s_m, b_m, a_m = spectral("the model's sfdr record", spectrum.sfdr, m, SFDR_BIN)
    s_t, b_t, a_t = spectral("the transistors' sfdr record", spectrum.sfdr, tr, SFDR_BIN)
    h2m, _ = spectral("the model's sfdr record", spectrum.harmonic_dbc, m, SFDR_BIN, 2)
    h3m, _ = spectral("the model's sfdr record", spectrum.harmonic_dbc, m, SFDR_BIN, 3)
    thd = spectral("the model's sfdr record", spectrum.thd_dbc, m, SFDR_BIN)
    h2t, _ = spectral("the transistors' sfdr record", spectrum.harmonic_dbc, tr, SFDR_BIN, 2)
    h3t, _ = spectral("the transistors' sfdr record", spectrum.harmonic_dbc, tr, SFDR_BIN, 3)

    # the error budget: noise, differential at the output (kT/C through the gain, the follower
    # directly; estimates), settling residue, supply injection
    ktc = math.hypot(p["ktc_p_uv"] * p["c1_p"], p["ktc_n_uv"] * p["c1_n"])
    fol = math.hypot(p["fol_p_uv"], p["fol_n_uv"])
    total = math.hypot(ktc, fol)
    snr = 20 * math.log10(a_m / math.sqrt(2) / (total * 1e-6))
    settle = settle_residue(vvp, mdir, params, q, vdd)
    s = record_sfdr(run_model(vvp, mdir, "supply", supply_record(q, vdd), params))
    a_sup = spectral("the model's supply record", spectrum.amplitudes, s)

    # the function row's record
    fq = spice_params(os.path.join(ROOT, "benches", "function.sp"))
    lines, levels = function_record(fq, vdd)
    f = run_model(vvp, mdir, "function", lines, params)
    fh = f[:, 1] - f[:, 2]
    if len(fh) != 16:
        raise BenchError(f"the model gave {len(fh)} samples of the function record, 16 expected")
    err = (fh - fh.mean()) - (np.array(levels) - np.mean(levels))
    sxx = np.sum((np.array(levels) - np.mean(levels)) ** 2)
    gain = float(np.sum((np.array(levels) - np.mean(levels)) * (fh - fh.mean())) / sxx)

    # the 4096-sample record with the noise estimate on (38.105 MHz, coherent), on a 50 ps output
    # grid: the grid lands on every phase edge and the held value does not depend on it (23 nV
    # apart from the 10 ps grid at typical, design notes M11), and it takes a third of the time
    fin = SNDR_BIN / SNDR_POINTS / q["t"]
    lines_sndr = sine_record(q, vdd, SNDR_POINTS, SFDR_LEAD, fin=fin, step_ps=10)
    n = record_sfdr(run_model(vvp, mdir, "sndr", lines_sndr, params, noise=1, seed=1, dt_ps=SNDR_DT_PS))
    if len(n) != SNDR_POINTS:
        raise BenchError(f"the model gave {len(n)} samples of the sndr record, {SNDR_POINTS} expected")
    sn = spectral("the model's sndr record", spectrum.sndr, n, SNDR_BIN)

    # the model's own settling in the levels run's window 3 (+full scale after 0 V), for the plot
    run_model(vvp, mdir, "levels", levels_record(os.path.join(d, "runs", "levels", "levels_wave.txt"), vdd, 3),
              params, wave=True)

    print("# model: the real-number model (model/anaswitch_hold.sv, Icarus) with parameters fitted at this corner")
    print("# transistor: benches/sfdr.sp on the drawn macro (extracted), in this bench")
    print(f"sfdr_db = {s_m:.3f}")
    print(f"transistor_sfdr_db = {s_t:.3f}")
    print(f"sfdr_delta_db = {abs(s_m - s_t):.3f}")
    print(f"spur_bin = {b_m}")
    print(f"transistor_spur_bin = {b_t}")
    print(f"spur_bins_differ = {int(b_m != b_t)}")
    print(f"hd2_dbc = {h2m:.3f}")
    print(f"hd3_dbc = {h3m:.3f}")
    print(f"thd_dbc = {thd:.3f}")
    print(f"transistor_hd2_dbc = {h2t:.3f}")
    print(f"transistor_hd3_dbc = {h3t:.3f}")
    print(f"signal_amplitude_mv = {a_m * 1e3:.4f}")
    print(f"transistor_signal_amplitude_mv = {a_t * 1e3:.4f}")
    print("# error budget at 38.125 MHz full scale, the model with parameters fitted at this corner")
    print("# (noise terms: estimates from .noise; distortion: the model's sfdr record above, noise off)")
    print(f"ktc_noise_uv = {ktc:.2f}")
    print(f"follower_noise_uv = {fol:.2f}")
    print(f"noise_total_uv = {total:.2f}")
    print(f"snr_estimate_db = {snr:.2f}")
    print(f"settle_residue_uv = {settle * 1e6:.4f}")
    print(f"supply_spur_uv = {a_sup[SUPPLY_TONE_BIN] * 1e6:.4f}")
    print(f"supply_rejection_db = {20 * math.log10(0.02 / max(a_sup[SUPPLY_TONE_BIN], 1e-15)):.2f}")
    print("# function_error_mv: benches/function.sp's record through the model")
    print(f"function_error_mv = {np.max(np.abs(err)) * 1e3:.4f}")
    print(f"function_gain = {gain:.5f}")
    print(f"function_first_after_stop_error_mv = {err[8] * 1e3:.4f}")
    print("# sndr_db: the model over 4096 samples, 38.105 MHz full scale, its noise an estimate from .noise")
    print(f"sndr_db = {sn:.3f}")
    print("# time: each block run's wall and CPU seconds (ngspice, one thread), then the whole bench's")
    for name in runs:
        print(f"run_{name}_wall_s = {times[name][0]:.0f}")
        print(f"run_{name}_cpu_s = {times[name][1]:.0f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_wall_s = {time.time() - t0:.0f}")
    print(f"bench_cpu_s = {own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime:.0f}")


def settle_residue(vvp, mdir, params, q, vdd):
    """The worse |held at 5 ns - value at 50 ns| of the two full-scale steps, in one 50 ns window
    each (the settle row's stimulus, through the model)."""
    amp = 2 * q["amp"]                       # full scale differential: 0.25 V a side
    cm = q["cm"]
    t0 = 10.0
    lines = [f"vdd {vdd}", "step_ps 10",
             f"pwl 0 {cm - amp / 2} {cm + amp / 2}", f"pwl {t0 + 60 - 3} {cm - amp / 2} {cm + amp / 2}",
             f"pwl {t0 + 60 - 2.5} {cm + amp / 2} {cm - amp / 2}", f"pwl {t0 + 120 - 3} {cm + amp / 2} {cm - amp / 2}",
             f"pwl {t0 + 120 - 2.5} {cm - amp / 2} {cm + amp / 2}",
             f"clock {t0} {t0 + 50}", f"clock {t0 + 60} {t0 + 110}", f"clock {t0 + 120} {t0 + 170}",
             f"sample {t0 + 65}", f"sample {t0 + 109.9}", f"sample {t0 + 125}", f"sample {t0 + 169.9}",
             f"end {t0 + 180}"]
    s = run_model(vvp, mdir, "settle", lines, params)
    dd = s[:, 1] - s[:, 2]
    return max(abs(dd[0] - dd[1]), abs(dd[2] - dd[3]))


def main(argv):
    if len(argv) != 2 or argv[1] != "model":
        print(__doc__, file=sys.stderr)
        return 2
    try:
        bench_model()
    except BenchError as exc:
        log(str(exc))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
