#!/usr/bin/env python3
"""Figures of the track-and-hold from the records that the benches write.

Each bench deck samples the held differential output V(OUTP)-V(OUTN) at 5.0 ns after each CLK
rising 50 % point and writes one record file in its run folder; this script turns that record
into the row's figure and prints it as `name = number` for the sign-off tool.

    measure.py sfdr     FILE   128 held values, one a line; 38.125 MHz at 80 MS/s is bin 61,
                               its 2nd and 3rd harmonics fold to bins 6 and 55
    measure.py supply   FILE   64 lines "held vdd"; input bin 29, supply tone bin 8
    measure.py function FILE   16 lines "input held", in time order; line 9 is the first after the stop
    measure.py settle   FILE [WAVE]   2 lines "direction held final" (directions up and down); WAVE
                               (default: settle_wave.txt beside FILE) holds lines "direction t_ns v",
                               each window's output from power-on (t = 0) to its end (t = 50 ns)
    measure.py offset   FILE   lines "input held" with inputs of +0.1 V and -0.1 V; the last two used
                               (prints offset_mv and the gain)

Any missing, short, long, non-numeric or non-finite record is an error (exit status 2), never a
figure. The spectra (sfdr, supply) are scripts/spectrum.py's, the routine that the model bench
uses too.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import RecordError, read_record, sfdr, harmonic_dbc, rejection_db   # noqa: E402

SFDR_POINTS, SFDR_BIN = 128, 61                         # 38.125 MHz / 80 MS/s * 128 = 61
SUPPLY_POINTS, SUPPLY_SIGNAL_BIN, SUPPLY_TONE_BIN = 64, 29, 8   # 36.25 MHz and 10 MHz in 64 points
FUNCTION_POINTS, FUNCTION_FIRST_AFTER_STOP = 16, 8


def function_errors(inputs, held):
    """Largest |(held - mean held) - (input - mean input)|, the least-squares gain, and each error."""
    n = len(inputs)
    mi, mh = sum(inputs) / n, sum(held) / n
    errors = [(h - mh) - (i - mi) for i, h in zip(inputs, held)]
    sxx = sum((i - mi) ** 2 for i in inputs)
    if sxx == 0:
        raise RecordError("all inputs equal: no gain can be fitted")
    gain = sum((i - mi) * (h - mh) for i, h in zip(inputs, held)) / sxx
    worst = max(range(n), key=lambda k: abs(errors[k]))
    return abs(errors[worst]), worst, gain, errors


def settle_error(rows):
    """The worse of |held - final| over the two step directions, and each."""
    if len(rows) != 2:
        raise RecordError(f"{len(rows)} windows, 2 expected (one per direction)")
    errors = [abs(h - f) for _, h, f in rows]
    return max(errors), errors


SETTLE_BAND = 1e-3                  # V: the settle row's 1 mV
SETTLE_WINDOW_NS = 50.0             # each window's power-on time, ns
SETTLE_MAX_STEP_NS = 0.1            # the wave must be sampled at least this finely


def settle_wave(rows, direction):
    """The (t_ns, v) samples of one window from lines "direction t_ns v", checked.

    The window must cover power-on (first sample within one step of t = 0) to its end (last
    sample within one step of 50 ns), in increasing time with steps of at most 0.1 ns.
    """
    wave = [(t, v) for d, t, v in rows if d == direction]
    if not wave:
        raise RecordError(f"the wave has no window of direction {direction:g}")
    for (t0, _), (t1, _) in zip(wave, wave[1:]):
        if not 0 < t1 - t0 <= SETTLE_MAX_STEP_NS + 1e-9:
            raise RecordError(f"direction {direction:g}: samples at {t0:g} and {t1:g} ns are out of order "
                              f"or more than {SETTLE_MAX_STEP_NS} ns apart")
    if not (0 <= wave[0][0] <= SETTLE_MAX_STEP_NS
            and SETTLE_WINDOW_NS - SETTLE_MAX_STEP_NS <= wave[-1][0] <= SETTLE_WINDOW_NS):
        raise RecordError(f"direction {direction:g}: the wave spans {wave[0][0]:g} to {wave[-1][0]:g} ns, "
                          f"not power-on to {SETTLE_WINDOW_NS:g} ns")
    return wave


def settle_time(wave, final, band=SETTLE_BAND):
    """Time after which the wave stays within `band` of `final`, interpolated between samples.

    The last sample outside the band and the next one bound the crossing; a wave inside the band
    from its first sample settles at that sample's time. A wave that ends outside the band has
    not settled in the window: no figure.
    """
    outside = [k for k, (_, v) in enumerate(wave) if abs(v - final) > band]
    if not outside:
        return wave[0][0]
    k = outside[-1]
    if k == len(wave) - 1:
        raise RecordError(f"the wave ends {abs(wave[-1][1] - final) * 1e3:.4g} mV from its final value: "
                          "not settled in the window")
    (t0, v0), (t1, v1) = wave[k], wave[k + 1]
    target = final + band if v0 > final else final - band
    return t0 + (target - v0) / (v1 - v0) * (t1 - t0)


def settle_times(rows, waves):
    """Each direction's time to within 1 mV of its final value (from settle.txt), and the worse."""
    times = []
    for d, _, final in rows:
        times.append(settle_time(settle_wave(waves, d), final))
    return max(times), times


def offset(rows):
    """Input-referred offset from the last +0.1 V and -0.1 V samples: mean held over gain."""
    plus = [h for i, h in rows if i > 0]
    minus = [h for i, h in rows if i < 0]
    if not plus or not minus:
        raise RecordError("the record needs held samples at both a positive and a negative input")
    ip = [i for i, _ in rows if i > 0][-1]
    im = [i for i, _ in rows if i < 0][-1]
    gain = (plus[-1] - minus[-1]) / (ip - im)
    if gain <= 0:
        raise RecordError(f"gain {gain:.4g} is not positive: the outputs are swapped or dead")
    return ((plus[-1] + minus[-1]) / 2 - gain * (ip + im) / 2) / gain, gain


def main(argv):
    if len(argv) != 3 and not (len(argv) == 4 and argv[1] == "settle"):
        print(__doc__, file=sys.stderr)
        return 2
    kind, path = argv[1], argv[2]
    try:
        if kind == "sfdr":
            rec = [r[0] for r in read_record(path, 1, SFDR_POINTS)]
            db, spur_bin, amp = sfdr(rec, SFDR_BIN)
            hd2, _ = harmonic_dbc(rec, SFDR_BIN, 2)
            hd3, _ = harmonic_dbc(rec, SFDR_BIN, 3)
            print(f"sfdr_db = {db:.3f}")
            print(f"sfdr_spur_bin = {spur_bin}")
            print(f"signal_amplitude_mv = {amp * 1e3:.4f}")
            print(f"hd2_dbc = {hd2:.3f}")
            print(f"hd3_dbc = {hd3:.3f}")
        elif kind == "supply":
            rows = read_record(path, 2, SUPPLY_POINTS)
            db, a_vdd, a_out = rejection_db([r[0] for r in rows], [r[1] for r in rows],
                                            SUPPLY_TONE_BIN, SUPPLY_SIGNAL_BIN)
            print(f"rejection_db = {db:.3f}")
            print(f"tone_vdd_mv = {a_vdd * 1e3:.4f}")
            print(f"tone_out_uv = {a_out * 1e6:.4f}")
        elif kind == "function":
            rows = read_record(path, 2, FUNCTION_POINTS)
            worst, k, gain, errors = function_errors([r[0] for r in rows], [r[1] for r in rows])
            print(f"max_error_mv = {worst * 1e3:.4f}")
            print(f"worst_sample = {k}")
            print(f"gain = {gain:.5f}")
            print(f"first_after_stop_error_mv = {errors[FUNCTION_FIRST_AFTER_STOP] * 1e3:.4f}")
        elif kind == "settle":
            rows = read_record(path, 3, 2)
            if sorted(r[0] for r in rows) != [-1, 1]:
                raise RecordError(f"{path}: directions {[r[0] for r in rows]}, 1 and -1 expected")
            worst, (up, down) = settle_error(rows)
            wave_path = argv[3] if len(argv) == 4 else os.path.join(os.path.dirname(path), "settle_wave.txt")
            waves = read_record(wave_path, 3, min_points=2)
            t_worst, (t_up, t_down) = settle_times(sorted(rows, reverse=True), waves)
            print(f"error_mv = {worst * 1e3:.6f}")
            print(f"error_up_mv = {up * 1e3:.6f}")
            print(f"error_down_mv = {down * 1e3:.6f}")
            print(f"t_settle_1mv_ns = {t_worst:.4f}")
            print(f"t_settle_up_ns = {t_up:.4f}")
            print(f"t_settle_down_ns = {t_down:.4f}")
        elif kind == "offset":
            rows = read_record(path, 2, min_points=2)
            off, gain = offset(rows)
            print(f"offset_mv = {off * 1e3:.5f}")
            print(f"gain = {gain:.5f}")
        else:
            print(f"measure.py: unknown record kind {kind!r}", file=sys.stderr)
            return 2
    except RecordError as e:
        print(f"measure.py {kind}: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
