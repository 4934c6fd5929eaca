#!/usr/bin/env python3
"""Table of the crossing runs that `make crossings` leaves in build/crossings/.

    crossings_summary.py CONFIG RUNS BENCH...

CONFIG is the crossings' configuration (its own [[corner]] entries are the crossings, in order);
RUNS holds, for each bench B and crossing C, what the Makefile's run wrote:
    RUNS/B/C.rc     the exit status of `signoff sim CONFIG B --corner C`
    RUNS/B/C.log    its output (the line naming schematic or extracted netlists)
    RUNS/B/C.seconds  its wall time in whole seconds (date before and after)
    RUNS/B/C/spec/B/C/run.log   the deck's log; post.log beside it, the post-processing's figures
The table has a row per (bench, figure) and a column per crossing. A run that did not complete
(no status; a non-zero status, which is what signoff gives a voided run or a failed post; or no
deck log) reads "failed" in every figure of it, never a blank; a figure that a completed run did
not print reads "missing". A figure outside its target (the architecture's budgets and the rows'
limits) is marked "MISSES". Each run's wall time is listed, and each bench's sum over the
crossings; a run with no readable wall time reads "wall time missing" and makes its bench's sum
"incomplete". A crossing key the configuration leaves out reads "not set". Markdown goes to stdout;
the exit status is 0 when the table was written, whatever the runs did.
"""
import math
import os
import re
import sys
import tomllib

# Figures shown for each bench: (figure, target text, test or None). A missed test marks the cell.
FIGURES = {
    "blk_phasegen": [
        ("d0_ns", "- (PON delayed with GON, DR15)", None),
        ("pon_width_err_ps", "-", None),
        ("t_trk_ns", "1.6 to 3.2 (Arch. 3)", lambda v: 1.6 <= v <= 3.2),
        ("trk_in_gon", "= 1 (Arch. 3)", lambda v: v == 1),
        ("thr_gap_rise_ps", "> 0 (SPD1, SPD2 apart)", lambda v: v > 0),
        ("thr_gap_fall_ps", "> 0 (SPD1, SPD2 apart)", lambda v: v > 0),
        ("t_gon_fall_ns", ">= 0.4 (DR15)", lambda v: v >= 0.4),
    ],
    "blk_phasegen_ti": [
        ("g_skew_ps", "<= 1.5 (row phasegen_ti_skew; no mismatch here)", lambda v: v <= 1.5),
        ("d_on_ns", "-", None),
        ("pon_lead_ns", ">= 1.6 (DR22)", lambda v: v >= 1.6),
        ("t_gon_fall_ns", ">= 0.4 (DR15)", lambda v: v >= 0.4),
        ("thr_gap_rise_ps", "> 0 (SPD1, SPD2 apart)", lambda v: v > 0),
        ("thr_gap_fall_ps", "> 0 (SPD1, SPD2 apart)", lambda v: v > 0),
        ("trk_pulses_bad", "= 0 (one TRK pulse a window, DR25)", lambda v: v == 0),
        ("trk_in_gon", "= 1 (TRK inside GON)", lambda v: v == 1),
        ("trkb_skew_ps", "> 0 (TRK falls before TRKB rises)", lambda v: v > 0),
        ("top_dip_mv", "< 100 (the switch's TOP dip)", lambda v: v < 100),
    ],
    "blk_bootswitch": [
        ("sfdr_db", "-", None),
        ("hd3_dbc", "-", None),
        ("hd3_trk_dbc", "<= -76 (switch tracking budget)", lambda v: v <= -76),
        ("ron_ohm_275", "-", None),
        ("vgs_max_v", "<= 1.65 (kit's VGS rating)", lambda v: v <= 1.65),
        ("vgd_max_v", "-", None),
        ("vds_max_v", "-", None),
        ("vgb_max_v", "-", None),
        ("worst_pair_over_vdd_mv", "-", None),
        ("jfwd_max_v", "-", None),
    ],
    "blk_th_core": [
        ("gain", ">= 0.97 (gain budget)", lambda v: v >= 0.97),
        ("error_mv", "<= 0.3 (settling budget)", lambda v: v <= 0.3),
        ("vbp_kick_mv", "<= 3 (VBP kick budget)", lambda v: v <= 3),
        ("fwd_max_mv", "<= 200 (well budget)", lambda v: v <= 200),
        ("mcs_vsd_min_v", "-", None),
    ],
    "blk_th_core_devices": [
        ("mcs_vdss_v", "-", None),
        ("mcs_vsd_margin_mv", ">= 100 (headroom budget)", lambda v: v >= 100),
        ("mcs_ids_ua", "-", None),
    ],
    "settle": [
        ("error_mv", "<= 0.5 (target; row settling <= 1)", lambda v: v <= 0.5),
        ("t_settle_1mv_ns", "-", None),
        ("well_fwd_mv", "<= 200 (well budget)", lambda v: v <= 200),
        ("vbp_kick_mv", "<= 3 (VBP kick budget)", lambda v: v <= 3),
        ("vbp_drift_mv", "-", None),
    ],
    "sfdr": [
        ("sfdr_db", ">= 54 (row sfdr)", lambda v: v >= 54),
        ("hd2_dbc", "-", None),
        ("hd3_dbc", "-", None),
        ("mcs_vsd_min_v", "-", None),
    ],
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def crossings(config):
    """The [[corner]] entries of the crossings' own file, in order (not those it includes)."""
    with open(config, "rb") as f:
        data = tomllib.load(f)
    corners = data.get("corner", [])
    if not corners:
        raise ValueError(f"{config}: no [[corner]] of its own")
    return corners


def read_figures(path):
    """name -> value of each 'name = number' line of a log; the last line of a name wins.

    Raises OSError if the log is missing. Values that are not finite numbers are left out.
    """
    figures = {}
    with open(path, encoding="utf-8", errors="replace") as f:
        for line in f:
            m = FIGURE_LINE.match(line)
            if not m:
                continue
            try:
                value = float(m.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                figures[m.group(1)] = value
    return figures


def run_state(runs, bench, corner):
    """('ok', figures, netlist) or ('failed', reason, netlist) for one run."""
    base = os.path.join(runs, bench, corner)
    netlist = ""
    try:
        with open(base + ".log", encoding="utf-8", errors="replace") as f:
            out = f.read()
    except OSError:
        out = ""
    m = re.search(r"^Not a sign-off\. ([^;\n]*)", out, re.M)
    if m:
        netlist = m.group(1).strip()
    try:
        with open(base + ".rc", encoding="ascii") as f:
            rc = int(f.read().strip())
    except (OSError, ValueError):
        return "failed", "no exit status", netlist
    if rc != 0:
        return "failed", f"exit status {rc}", netlist
    folder = os.path.join(base, "spec", bench, corner)
    try:
        figures = read_figures(os.path.join(folder, "run.log"))
    except OSError:
        return "failed", "no deck log", netlist
    try:
        figures.update(read_figures(os.path.join(folder, "post.log")))
    except FileNotFoundError:
        pass                                       # a bench with no post-processing
    except OSError:
        return "failed", "unreadable post log", netlist
    return "ok", figures, netlist


def wall_seconds(runs, bench, corner):
    """The run's wall time in seconds, or None when the file is missing or not a number >= 0."""
    try:
        with open(os.path.join(runs, bench, corner + ".seconds"), encoding="ascii") as f:
            value = float(f.read().strip())
    except (OSError, ValueError):
        return None
    if not math.isfinite(value) or value < 0:
        return None
    return value


def cell(state, payload, figure, test):
    if state != "ok":
        return "failed"
    if figure not in payload:
        return "missing"
    value = payload[figure]
    text = f"{value:.4g}"
    if test is not None and not test(value):
        text += " MISSES"
    return text


def summary(config, runs, benches):
    corners = crossings(config)
    names = [c["name"] for c in corners]
    lines = ["# Crossings", "",
             f"`make crossings`: `signoff sim {config} BENCH --corner CROSSING --samples 0 -j 1` "
             "(blk_th_core_devices with `--schematic`), one run each, outside CI. \"failed\": the "
             "run did not complete; \"missing\": it completed without that figure; MISSES: outside "
             "the target beside it.", "",
             "| crossing | MOS | VDD (V) | T (C) | res | cap |", "|---|---|---|---|---|---|"]
    for c in corners:
        keys = [c.get(k, "not set") for k in ("process", "vdd", "temp", "res", "cap")]
        lines.append(f"| {c['name']} | " + " | ".join(str(k) for k in keys) + " |")
    lines += ["", "| bench | figure | target | " + " | ".join(names) + " |",
              "|---|---|---|" + "---|" * len(names)]
    states = {}
    for bench in benches:
        if bench not in FIGURES:
            raise ValueError(f"no figures listed for bench {bench!r}")
        for name in names:
            states[bench, name] = run_state(runs, bench, name)
        for figure, target, test in FIGURES[bench]:
            row = [cell(states[bench, n][0], states[bench, n][1], figure, test) for n in names]
            lines.append(f"| {bench} | {figure} | {target} | " + " | ".join(row) + " |")
    lines += ["", "Wall time of each run (s), one ngspice thread a run:", "",
              "| bench | " + " | ".join(names) + " | sum |", "|---|" + "---|" * (len(names) + 1)]
    for bench in benches:
        times = [wall_seconds(runs, bench, n) for n in names]
        row = ["missing" if t is None else f"{t:.0f}" for t in times]
        total = "incomplete" if None in times else f"{sum(times):.0f}"
        lines.append(f"| {bench} | " + " | ".join(row) + f" | {total} |")
    lines += ["", "Runs:", ""]
    for bench in benches:
        for name in names:
            state, payload, netlist = states[bench, name]
            what = "completed" if state == "ok" else f"failed ({payload})"
            t = wall_seconds(runs, bench, name)
            wall = "wall time missing" if t is None else f"{t:.0f} s"
            lines.append(f"- {bench} at {name}: {what}, {wall}; "
                         f"{netlist or 'netlists not reported'}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        sys.stdout.write(summary(argv[1], argv[2], argv[3:]))
    except (OSError, ValueError, tomllib.TOMLDecodeError) as e:
        print(f"crossings_summary.py: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
