"""Spectra of coherent held records: the project's one spectrum routine.

The row benches' post script (scripts/measure.py: sfdr, supply) and the model bench
(model/bench.py: the model's and the transistors' sfdr records, the error budget, the SNDR) both
import it. A record is the held differential output, one value a sample, with its tone on a
whole bin (coherent), taken with a rectangular window:

    A[k] = 2 |X[k]| / N for 0 < k < N/2, and |X[k]| / N at DC and at N/2

so that a sine of amplitude a on bin k reads a. SFDR is the signal bin over the largest other
bin, DC left out; harmonic m of a tone on bin b lands on m b mod N, folded into 0..N/2.

A record that is missing, shorter than 4 points, of odd length or not all finite, or a signal
bin that is not the record's largest, raises RecordError: never a figure.
"""
import math

import numpy as np


class RecordError(Exception):
    """A record that can't give a figure."""


def read_record(path, columns, points=None, min_points=1):
    """Rows of `columns` finite floats from a text file; '#' lines and blank lines are skipped."""
    try:
        with open(path, encoding="ascii") as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise RecordError(f"{path}: can't read the record ({e})") from e
    rows = []
    for n, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != columns:
            raise RecordError(f"{path}:{n}: {len(fields)} fields, {columns} expected: {text!r}")
        try:
            values = [float(x) for x in fields]
        except ValueError as e:
            raise RecordError(f"{path}:{n}: not a number: {text!r}") from e
        if not all(math.isfinite(v) for v in values):
            raise RecordError(f"{path}:{n}: not finite: {text!r}")
        rows.append(values)
    if points is not None and len(rows) != points:
        raise RecordError(f"{path}: {len(rows)} points, {points} expected")
    if len(rows) < min_points:
        raise RecordError(f"{path}: {len(rows)} points, at least {min_points} expected")
    return rows


def amplitudes(record):
    """Single-sided amplitude of each bin 0..N/2 of a real record (rectangular window)."""
    if record is None:
        raise RecordError("no record")
    try:
        x = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as e:
        raise RecordError(f"the record is not numbers ({e})") from e
    n = x.size
    if x.ndim != 1 or n < 4 or n % 2:
        raise RecordError(f"a record of {n} points: an even length of 4 or more is needed")
    if not np.all(np.isfinite(x)):
        raise RecordError("a value of the record is not finite")
    a = np.abs(np.fft.rfft(x)) / n
    a[1:-1] *= 2
    return a


def folded_bin(order, signal_bin, points):
    """The bin that harmonic `order` of a tone on `signal_bin` lands on, folded into 0..N/2."""
    b = (order * signal_bin) % points
    return points - b if b > points // 2 else b


def largest_other(amps, exclude):
    """(bin, amplitude) of the largest bin outside DC and `exclude` (the lowest bin on a tie)."""
    best_bin, best = None, -1.0
    for k in range(1, len(amps)):
        if k not in exclude and amps[k] > best:
            best_bin, best = k, float(amps[k])
    return best_bin, best


def _signal(amps, signal_bin):
    if not 0 < signal_bin < len(amps):
        raise RecordError(f"signal bin {signal_bin} outside 1..{len(amps) - 1}")
    if not amps[signal_bin] > 0:
        raise RecordError("the signal bin is empty")
    return float(amps[signal_bin])


def sfdr(record, signal_bin):
    """(sfdr_db, spur_bin, signal amplitude): the signal bin over the largest other bin, DC left
    out. The signal must be the largest bin, or the record is not the coherent tone it claims."""
    amps = amplitudes(record)
    sig = _signal(amps, signal_bin)
    spur_bin, spur = largest_other(amps, {signal_bin})
    if sig <= spur:
        raise RecordError(f"bin {spur_bin} ({spur:.4g}) is not below the signal bin "
                          f"{signal_bin} ({sig:.4g}): not a coherent record")
    return 20 * math.log10(sig / max(spur, 1e-15 * sig)), spur_bin, sig   # an exact zero reads 300 dB


def harmonic_dbc(record, signal_bin, order):
    """(dBc, bin) of harmonic `order`, folded (negative below the carrier); it must not fold onto
    the signal's own bin or DC."""
    amps = amplitudes(record)
    sig = _signal(amps, signal_bin)
    b = folded_bin(order, signal_bin, len(record))
    if b in (0, signal_bin):
        raise RecordError(f"harmonic {order} of bin {signal_bin} folds onto bin {b}")
    return 20 * math.log10(max(float(amps[b]), 1e-15 * sig) / sig), b


def thd_dbc(record, signal_bin, orders=range(2, 10)):
    """Total harmonic distortion over the given orders (each folded bin counted once), dBc."""
    amps = amplitudes(record)
    sig = _signal(amps, signal_bin)
    bins = {folded_bin(k, signal_bin, len(record)) for k in orders} - {0, signal_bin}
    p = sum(float(amps[b]) ** 2 for b in bins)
    return 10 * math.log10(max(p, 1e-30 * sig ** 2) / sig ** 2)


def sndr(record, signal_bin):
    """Signal over everything else but DC, in dB (power; the N/2 bin holds a cosine of its
    amplitude, so its power is A^2, not A^2/2)."""
    amps = amplitudes(record)
    sig = _signal(amps, signal_bin)
    p = amps ** 2 / 2
    p[-1] = amps[-1] ** 2
    rest = float(p[1:].sum() - p[signal_bin])
    if not rest > 0:
        raise RecordError("the record holds nothing but its signal")
    return 10 * math.log10(float(p[signal_bin]) / rest)


def rejection_db(held, vdd, tone_bin, signal_bin):
    """Supply rejection: the tone's amplitude on VDD over its amplitude on the held output,
    (dB, on VDD, on the output). Both records are sampled at the same instants, so the tone lands
    on the same bin in each; each record's largest bin must be its own tone's (swapped records fail)."""
    a_out = amplitudes(held)
    a_vdd = amplitudes(vdd)
    vdd_bin, _ = largest_other(a_vdd, set())
    if vdd_bin != tone_bin:
        raise RecordError(f"the supply record's largest bin is {vdd_bin}, not the tone's {tone_bin}")
    out_bin, _ = largest_other(a_out, set())
    if out_bin != signal_bin:
        raise RecordError(f"the output record's largest bin is {out_bin}, not the input's {signal_bin}")
    tone = float(a_vdd[tone_bin])
    return 20 * math.log10(tone / max(float(a_out[tone_bin]), 1e-15 * tone)), tone, float(a_out[tone_bin])
