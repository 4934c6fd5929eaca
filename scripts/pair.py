#!/usr/bin/env python3
"""Figures of the time-interleaved pair from the records that its benches write.

Channel A samples on even MCLK periods and B on odd ones, each channel's held differential output
read 5.0 ns after its window clock rises (the architecture, section 12). Each deck writes one
record in its run folder; this script prints its figures as `name = number`.

    pair.py sfdr FILE       lines "window part held": window w is MCLK period w, A's when w is
                            even; part 1 and -1 are the calibration windows at +0.2165 V and
                            -0.2165 V differential (one each a channel), part 0 the record of 128
                            consecutive windows starting with A
    pair.py settle FILE     4 lines "channel direction held final" (channel 0 = A, 1 = B;
                            direction 1 up, -1 down)
    pair.py function FILE [STOPS]
                            FILE: 32 lines "burst channel input held pulses" in time order (16
                            windows a channel); STOPS (default pair_stops.txt beside FILE): 3 lines
                            "kind pulses_a pulses_b current_ua", kind 0 the power-up before the
                            first burst, 1 the stop with MCLK running, 2 the stop with MCLK stopped

sfdr. The record x[n], n = 0..127, at fs = 160 MS/s holds a 76.25 MHz sine: 61 cycles, signal
bin 61 of 128. Channel A's samples are x[0::2], B's x[1::2]. Calibration (design review DR24): a
channel's held value is h = g x + o; from its windows at +L and -L (L = 0.2165 V), g = (h+ - h-)/2L
and o = (h+ + h-)/2, and its record samples become (h - o)/g. Printed, each channel X:
  offset_X_mv  o/g, input-referred;   gain_X  g
  sfdr_db      the calibrated record's signal bin over its largest other bin (DC left out);
               sfdr_raw_db the same before calibration
  image_dbc    bin 3 = fs/2 - fin (128 - 2 x 61 - 64 = 3: a gain difference dG and a skew dt put
               |dG/2 + j pi fin dt| there, relative to the signal); image_raw_dbc before calibration
  fs2_dbc      bin 64 = fs/2 (an offset difference dOS); fs2_raw_dbc before calibration
  hd3_X_dbc    each channel's own 64 samples at 80 MS/s: the tone at bin 61 of 64, which a real
               record folds to bin 3; its third harmonic, 183 = 2 x 64 + 55, folds to 64 - 55 = 9
  skew_ps      each channel's phase at bin 61 of its own 64 samples (a channel's samples 2 Ts
               apart see the tone advance 2 pi x 61/64 each, so bin 61 holds it whole): a sample
               time t0 gives the phase 2 pi fin t0 + phi. B's samples sit Ts = 6.25 ns after A's, so
               skew = wrap(phase_B - phase_A - 2 pi fin Ts) / (2 pi fin): B late is positive.
               skew_abs_ps is its magnitude, which the row holds. Gain and offset leave the
               phase alone, and no harmonic of bin 61 lands on 61 or 3 of 64 (m x 61 = +-61 mod 64
               only for m = 1 or -1 mod 64), so a channel's HD3 is not read as skew (design review
               DR21).
The spectrum is scripts/spectrum.py's (amplitudes, harmonic_dbc), with one convention of section
12 of the architecture on top: a tone at fs/2 puts its whole amplitude in one bin, where a sine
puts half of its own in each of two, so an offset difference dOS stands dOS/A below the signal.
spectrum.py reads the N/2 bin as a cosine's amplitude (dOS/2 against A, 6 dB lower); here that bin
counts twice, so the fs/2 spur is judged as the architecture's budget reads it (design review DR25).
The skew's phase is the one complex bin that spectrum.py, which returns magnitudes, does not give.

settle. error_mv is the largest |held - final| of the four windows; each is printed too.

function. Each channel's 16 windows go through scripts/measure.py's function_errors (the
channel's function row: largest |(held - mean held) - (input - mean input)|); max_error_mv is the
larger of the two channels'. first_after_stop_error_mv is the largest |error| of the first window
of each channel in bursts 2 and 3. trk_pulses_bad counts the windows without exactly one rising
TRK edge (a window's count runs over its own MCLK period and the next) plus every rising TRK edge
while stopped (before the first burst and in each stop); stopped_current_ua is the larger mean VDD
current of the two 1 us stops.

Any missing, short, long, non-numeric, non-finite or inconsistent record is an error (exit
status 2), never a figure.
"""
import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import RecordError, read_record, amplitudes, harmonic_dbc   # noqa: E402
from measure import function_errors                                       # noqa: E402

FS = 160e6                          # samples a second, both channels
TS = 1 / FS                         # 6.25 ns, nominal from A's sample to B's
POINTS, SIGNAL_BIN = 128, 61        # 76.25 MHz = 61/128 of 160 MHz
FIN = SIGNAL_BIN * FS / POINTS
IMAGE_BIN = POINTS // 2 - SIGNAL_BIN    # fs/2 - fin: bin 3
FS2_BIN = POINTS // 2                   # fs/2: bin 64
CHANNEL_POINTS = POINTS // 2            # 64 samples a channel at 80 MS/s
CHANNEL_FOLDED_BIN = CHANNEL_POINTS - SIGNAL_BIN    # bin 61 of 64 folds to bin 3
CAL_V = 0.2165                      # the calibration levels, V differential (DR24)
CHANNELS = "ab"


def check_integer(value, what):
    if value != int(value):
        raise RecordError(f"{what} {value!r} is not a whole number")
    return int(value)


# ---- sfdr ---------------------------------------------------------------------------------------

def read_sfdr(path):
    """The calibration windows {(channel, part): held} and the 128-sample record from pair_held.txt."""
    rows = read_record(path, 3)
    cal, record, windows = {}, [], []
    for w, part, held in rows:
        w, part = check_integer(w, "window"), check_integer(part, "part")
        channel = w % 2
        if part in (1, -1):
            if record:
                raise RecordError(f"{path}: calibration window {w} after the record began")
            if (channel, part) in cal:
                raise RecordError(f"{path}: two calibration windows of channel {CHANNELS[channel]} at part {part}")
            cal[channel, part] = held
        elif part == 0:
            record.append(held)
            windows.append(w)
        else:
            raise RecordError(f"{path}: part {part}, 1, -1 or 0 expected")
    missing = [(c, p) for c in (0, 1) for p in (1, -1) if (c, p) not in cal]
    if missing:
        raise RecordError(f"{path}: no calibration window for {missing} (channel, part)")
    if len(record) != POINTS:
        raise RecordError(f"{path}: {len(record)} record samples, {POINTS} expected")
    if windows[0] % 2 or windows != list(range(windows[0], windows[0] + POINTS)):
        raise RecordError(f"{path}: the record's windows are not {POINTS} consecutive ones starting with A")
    return cal, record


def calibration(cal, channel):
    """(gain, output offset) of one channel from its two calibration windows."""
    hp, hm = cal[channel, 1], cal[channel, -1]
    gain = (hp - hm) / (2 * CAL_V)
    if not gain > 0:
        raise RecordError(f"channel {CHANNELS[channel]}: gain {gain:.4g} from the calibration is not "
                          "positive: the levels are swapped or the output is dead")
    return gain, (hp + hm) / 2


def corrected(record, cals):
    """Each sample less its channel's offset, over its channel's gain (sample 0 is A's)."""
    return [(h - cals[n % 2][1]) / cals[n % 2][0] for n, h in enumerate(record)]


def pair_amplitudes(record):
    """spectrum.py's amplitudes with the fs/2 bin counted whole (the architecture, section 12)."""
    amps = amplitudes(record)
    amps[-1] *= 2
    return amps


def spur_dbc(amps, k, signal_bin=SIGNAL_BIN):
    sig = float(amps[signal_bin])
    return 20 * math.log10(max(float(amps[k]), 1e-15 * sig) / sig)


def sfdr_db(record):
    """(dB, spur bin): the signal bin over the largest other bin, DC left out; the signal must be
    the largest bin, or the record is not the coherent tone it claims to be."""
    amps = pair_amplitudes(record)
    sig = float(amps[SIGNAL_BIN])
    if not sig > 0:
        raise RecordError("the signal bin is empty")
    spur_bin = max((k for k in range(1, len(amps)) if k != SIGNAL_BIN), key=lambda k: amps[k])
    if not amps[spur_bin] < sig:
        raise RecordError(f"bin {spur_bin} is not below the signal bin {SIGNAL_BIN}: not a coherent record")
    return 20 * math.log10(sig / max(float(amps[spur_bin]), 1e-15 * sig)), spur_bin


def tone_phase(samples, k):
    """Phase (rad) of bin k of a record: the angle of sum x[n] exp(-j 2 pi k n / N)."""
    n = len(samples)
    if n < 4:
        raise RecordError(f"{n} samples: too few for a phase")
    z = sum(x * cmath.exp(-2j * math.pi * k * i / n) for i, x in enumerate(samples))
    if abs(z) == 0:
        raise RecordError(f"bin {k} is empty: no phase")
    return cmath.phase(z)


def skew_s(record):
    """B's sampling instant less (A's + 6.25 ns), from each channel's phase at bin 61 of its 64."""
    pa = tone_phase(record[0::2], SIGNAL_BIN)
    pb = tone_phase(record[1::2], SIGNAL_BIN)
    d = pb - pa - 2 * math.pi * FIN * TS
    d = (d + math.pi) % (2 * math.pi) - math.pi          # into -pi .. pi
    return d / (2 * math.pi * FIN)


def channel_hd3_dbc(samples):
    """(dBc, bin) of a channel's third harmonic in its own 64 samples (tone folded to bin 3)."""
    if len(samples) != CHANNEL_POINTS:
        raise RecordError(f"{len(samples)} samples of a channel, {CHANNEL_POINTS} expected")
    return harmonic_dbc(samples, CHANNEL_FOLDED_BIN, 3)


def sfdr_figures(cal, record):
    cals = [calibration(cal, c) for c in (0, 1)]
    fixed = corrected(record, cals)
    db, spur = sfdr_db(fixed)
    raw_db, raw_spur = sfdr_db(record)
    a_fix, a_raw = pair_amplitudes(fixed), pair_amplitudes(record)
    f = {"sfdr_db": db, "sfdr_spur_bin": spur, "sfdr_raw_db": raw_db, "sfdr_raw_spur_bin": raw_spur,
         "skew_ps": skew_s(record) * 1e12, "skew_abs_ps": abs(skew_s(record)) * 1e12,
         "image_dbc": spur_dbc(a_fix, IMAGE_BIN), "image_raw_dbc": spur_dbc(a_raw, IMAGE_BIN),
         "fs2_dbc": spur_dbc(a_fix, FS2_BIN), "fs2_raw_dbc": spur_dbc(a_raw, FS2_BIN)}
    for c, name in enumerate(CHANNELS):
        gain, off = cals[c]
        f[f"offset_{name}_mv"] = off / gain * 1e3
        f[f"gain_{name}"] = gain
        f[f"hd3_{name}_dbc"] = channel_hd3_dbc(record[c::2])[0]
    return f


# ---- settle -------------------------------------------------------------------------------------

def settle_figures(rows):
    """error_mv, the largest |held - final| of the four windows, and each window's."""
    seen = {}
    for channel, direction, held, final in rows:
        c, d = check_integer(channel, "channel"), check_integer(direction, "direction")
        if c not in (0, 1) or d not in (1, -1):
            raise RecordError(f"channel {c}, direction {d}: channel 0 or 1, direction 1 or -1 expected")
        if (c, d) in seen:
            raise RecordError(f"two windows of channel {CHANNELS[c]}, direction {d}")
        seen[c, d] = abs(held - final)
    if len(seen) != 4:
        raise RecordError(f"{len(seen)} windows, 4 expected (each channel up and down)")
    f = {f"error_{CHANNELS[c]}_{'up' if d == 1 else 'down'}_mv": e * 1e3 for (c, d), e in sorted(seen.items())}
    f["error_mv"] = max(seen.values()) * 1e3
    return f


# ---- function -----------------------------------------------------------------------------------

FUNCTION_WINDOWS, FUNCTION_BURSTS = 16, 3


def function_figures(windows, stops):
    """The function row's error over both channels, the TRK pulse count and the stopped current."""
    per = {0: [], 1: []}
    bursts_seen = []
    bad_windows = 0
    for burst, channel, vin, held, pulses in windows:
        b, c = check_integer(burst, "burst"), check_integer(channel, "channel")
        p = check_integer(pulses, "pulse count")
        if c not in (0, 1) or p < 0:
            raise RecordError(f"channel {c}, pulses {p}: channel 0 or 1 and a count of 0 or more expected")
        if bursts_seen and b < bursts_seen[-1]:
            raise RecordError(f"burst {b} after burst {bursts_seen[-1]}: not in time order")
        bursts_seen.append(b)
        first = all(x[0] != b for x in per[c])          # the channel's first window of this burst
        per[c].append((b, vin, held, first))
        bad_windows += p != 1
    if sorted(set(bursts_seen)) != list(range(1, FUNCTION_BURSTS + 1)):
        raise RecordError(f"bursts {sorted(set(bursts_seen))}, 1 to {FUNCTION_BURSTS} expected")
    f = {}
    after_stop = []
    for c, name in enumerate(CHANNELS):
        if len(per[c]) != FUNCTION_WINDOWS:
            raise RecordError(f"channel {name}: {len(per[c])} windows, {FUNCTION_WINDOWS} expected")
        worst, _, gain, errors = function_errors([x[1] for x in per[c]], [x[2] for x in per[c]])
        f[f"max_error_{name}_mv"] = worst * 1e3
        f[f"gain_{name}"] = gain
        after_stop += [abs(e) for x, e in zip(per[c], errors) if x[3] and x[0] > 1]
    f["max_error_mv"] = max(f["max_error_a_mv"], f["max_error_b_mv"])
    if len(after_stop) != 2 * (FUNCTION_BURSTS - 1):
        raise RecordError(f"{len(after_stop)} first windows after a stop, {2 * (FUNCTION_BURSTS - 1)} expected")
    f["first_after_stop_error_mv"] = max(after_stop) * 1e3

    kinds = {}
    for kind, pa, pb, current in stops:
        k = check_integer(kind, "stop kind")
        pa, pb = check_integer(pa, "pulse count"), check_integer(pb, "pulse count")
        if k not in (0, 1, 2) or k in kinds or pa < 0 or pb < 0:
            raise RecordError(f"stop kind {k} (pulses {pa}, {pb}): kinds 0, 1, 2 once each and counts of 0 or more expected")
        kinds[k] = (pa + pb, current)
    if sorted(kinds) != [0, 1, 2]:
        raise RecordError(f"stops {sorted(kinds)}, 0, 1 and 2 expected")
    stopped_pulses = sum(p for p, _ in kinds.values())
    f["trk_windows_bad"] = bad_windows
    f["trk_pulses_stopped"] = stopped_pulses
    f["trk_pulses_bad"] = bad_windows + stopped_pulses
    f["stopped_current_running_ua"] = kinds[1][1]
    f["stopped_current_stopped_ua"] = kinds[2][1]
    f["stopped_current_ua"] = max(kinds[1][1], kinds[2][1])
    return f


# ---- command line -------------------------------------------------------------------------------

FORMATS = {"sfdr_spur_bin": "{:d}", "sfdr_raw_spur_bin": "{:d}", "trk_windows_bad": "{:d}",
           "trk_pulses_stopped": "{:d}", "trk_pulses_bad": "{:d}"}


def main(argv):
    if len(argv) not in (3, 4) or (len(argv) == 4 and argv[1] != "function"):
        print(__doc__, file=sys.stderr)
        return 2
    kind, path = argv[1], argv[2]
    try:
        if kind == "sfdr":
            figures = sfdr_figures(*read_sfdr(path))
        elif kind == "settle":
            figures = settle_figures(read_record(path, 4, 4))
        elif kind == "function":
            stops = argv[3] if len(argv) == 4 else os.path.join(os.path.dirname(path), "pair_stops.txt")
            figures = function_figures(read_record(path, 5, 2 * FUNCTION_WINDOWS), read_record(stops, 4, 3))
        else:
            print(f"pair.py: unknown record kind {kind!r}", file=sys.stderr)
            return 2
    except RecordError as e:
        print(f"pair.py {kind}: {e}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {FORMATS.get(name, '{:.6g}').format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
