#!/usr/bin/env python3
"""Figures of the routed burst sequencer (flow/run.sh) from the flow's and flow/sta.tcl's reports.

    flow_figures.py ROUTE_DRC ROUTE_LOG STA_REPORT...

ROUTE_DRC   the detailed router's final DRC report (5_route_drc.rpt): one entry a violation, each
            a line 'violation type: ...' followed by indented lines (srcs, bbox); empty when clean.
ROUTE_LOG   the detailed router's log (5_2_route.log): its last 'Number of violations = N' must
            agree with the report, so that an empty report is known to be a clean route and not a
            cut one.
STA_REPORT  one a corner, from flow/sta.tcl, in any order: 'corner NAME', 'worst slack max X'
            (setup, recovery and gating), 'worst slack min X' (hold, removal), and the falling
            edge of clk at the ports th_clk and adc_strobe and at the last pin their paths share,
            'fall_arrival PIN late|early T' (PIN: th_clk, adc_strobe, common), in ns.

Prints 'name = number': route_violations; setup_slack_CORNER_ns, hold_slack_CORNER_ns and
strobe_skew_CORNER_ns for each corner; setup_slack_ns and hold_slack_ns, the least over the
corners; strobe_skew_ns, the largest.

strobe_skew is the worst difference between the falling-edge arrivals of th_clk and adc_strobe:
one port's branch (from the shared pin) late against the other's early, so that the derate acts
on the branches alone and not on the path they share (as clock reconvergence pessimism removal
does).

A missing, empty, garbled or contradictory report is an error (exit status 2), never a figure;
nothing is printed then.
"""
import math
import re
import sys


class ReportError(Exception):
    """A report that can't give a figure."""


def read_lines(path):
    try:
        with open(path, encoding="utf-8") as f:
            return f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise ReportError(f"{path}: can't read the report ({e})") from e


def number(text, where):
    try:
        value = float(text)
    except ValueError as e:
        raise ReportError(f"{where}: not a number: {text!r}") from e
    if not math.isfinite(value):
        raise ReportError(f"{where}: not finite: {text!r}")
    return value


def route_violations(drc_path, log_path):
    """Violations left by detailed routing: the report's entries, checked against the log."""
    count = 0
    for n, line in enumerate(read_lines(drc_path), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line[0].isspace() and count):
            raise ReportError(f"{drc_path}:{n}: not a violation entry: {line!r}")
    logged = None
    for line in read_lines(log_path):
        m = re.search(r"Number of violations = (\S+?)\.?$", line.strip())
        if m:
            logged = m.group(1)
    if logged is None:
        raise ReportError(f"{log_path}: no 'Number of violations' line: the detailed router did not finish")
    if not logged.isdigit():
        raise ReportError(f"{log_path}: the last violation count is not a count: {logged!r}")
    if int(logged) != count:
        raise ReportError(f"{drc_path} holds {count} violations, {log_path} ends with {logged}")
    return count


STA_KEYS = {
    ("worst", "slack", "max"): "setup",
    ("worst", "slack", "min"): "hold",
}
for _pin in ("th_clk", "adc_strobe", "common"):
    for _side in ("late", "early"):
        STA_KEYS[("fall_arrival", _pin, _side)] = f"{_pin}_{_side}"


def read_sta(path):
    """The corner's name and its values (setup, hold, PIN_late, PIN_early), each exactly once."""
    corner, values = None, {}
    for n, line in enumerate(read_lines(path), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#") or fields[0] == "common_pin":
            continue
        where = f"{path}:{n}"
        if fields[0] == "corner" and len(fields) == 2:
            if corner is not None:
                raise ReportError(f"{where}: a second corner line")
            corner = fields[1]
            continue
        key = STA_KEYS.get(tuple(fields[:3]))
        if key is None or len(fields) != 4:
            raise ReportError(f"{where}: not a line of flow/sta.tcl's report: {line!r}")
        if key in values:
            raise ReportError(f"{where}: '{' '.join(fields[:3])}' a second time")
        values[key] = number(fields[3], where)
    if corner is None:
        raise ReportError(f"{path}: no corner line")
    missing = [k for k in STA_KEYS.values() if k not in values]
    if missing:
        raise ReportError(f"{path}: missing {', '.join(missing)}")
    return corner, values


def strobe_skew(v):
    """Worst difference of the two ports' falling edges, each branch timed from the shared pin."""
    th_late = v["th_clk_late"] - v["common_late"]
    th_early = v["th_clk_early"] - v["common_early"]
    st_late = v["adc_strobe_late"] - v["common_late"]
    st_early = v["adc_strobe_early"] - v["common_early"]
    if min(th_late, th_early, st_late, st_early) < 0:
        raise ReportError("a port's edge arrives before the pin that its path shares with the other")
    return max(th_late - st_early, st_late - th_early)


def figures(drc_path, log_path, sta_paths):
    if not sta_paths:
        raise ReportError("no static timing report")
    out = {"route_violations": route_violations(drc_path, log_path)}
    corners = {}
    for path in sta_paths:
        corner, values = read_sta(path)
        if corner in corners:
            raise ReportError(f"{path}: corner {corner} a second time")
        corners[corner] = values
    for corner, v in corners.items():
        out[f"setup_slack_{corner}_ns"] = v["setup"]
        out[f"hold_slack_{corner}_ns"] = v["hold"]
        out[f"strobe_skew_{corner}_ns"] = strobe_skew(v)
    out["setup_slack_ns"] = min(v["setup"] for v in corners.values())
    out["hold_slack_ns"] = min(v["hold"] for v in corners.values())
    out["strobe_skew_ns"] = max(out[f"strobe_skew_{c}_ns"] for c in corners)
    return out


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        out = figures(argv[1], argv[2], argv[3:])
    except ReportError as e:
        print(f"flow_figures.py: {e}", file=sys.stderr)
        return 2
    for name, value in out.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
