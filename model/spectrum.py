"""Spectra of coherent held records (numpy), for the model benches.

The definitions follow scripts/measure.py (the sfdr row's own figures): single-sided amplitudes
with a rectangular window, the signal bin over the largest other bin with DC left out, harmonics
folded into 0..N/2.
"""
import math

import numpy as np


class SpectrumError(Exception):
    """A record that can't give a spectral figure."""


def amplitudes(record):
    """Single-sided amplitude of each bin 0..N/2: a sine of amplitude a on bin k reads a."""
    x = np.asarray(record, dtype=float)
    n = len(x)
    if n < 4 or n % 2 or not np.all(np.isfinite(x)):
        raise SpectrumError(f"a record of {n} points: an even length of 4 or more, all finite, is needed")
    a = np.abs(np.fft.rfft(x)) / n
    a[1:-1] *= 2
    return a


def folded_bin(order, signal_bin, points):
    """The bin that harmonic `order` of a tone on `signal_bin` lands on, folded into 0..N/2."""
    b = (order * signal_bin) % points
    return points - b if b > points // 2 else b


def sfdr(record, signal_bin):
    """(sfdr_db, spur_bin, signal amplitude): the signal bin over the largest other bin, DC left out."""
    a = amplitudes(record)
    if not 0 < signal_bin < len(a) - 1:
        raise SpectrumError(f"signal bin {signal_bin} outside 1..{len(a) - 2}")
    others = a.copy()
    others[0] = -1.0
    others[signal_bin] = -1.0
    spur_bin = int(np.argmax(others))
    if a[signal_bin] <= others[spur_bin]:
        raise SpectrumError(f"bin {spur_bin} is not below the signal bin {signal_bin}: not a coherent record")
    return 20 * math.log10(a[signal_bin] / max(others[spur_bin], 1e-15 * a[signal_bin])), spur_bin, float(a[signal_bin])


def harmonic_dbc(record, signal_bin, order):
    """(dBc, bin) of harmonic `order`, folded."""
    a = amplitudes(record)
    b = folded_bin(order, signal_bin, len(record))
    if b in (0, signal_bin):
        raise SpectrumError(f"harmonic {order} of bin {signal_bin} folds onto bin {b}")
    return 20 * math.log10(max(a[b], 1e-15 * a[signal_bin]) / a[signal_bin]), b


def thd_dbc(record, signal_bin, orders=range(2, 10)):
    """Total harmonic distortion over the given orders (each folded bin counted once)."""
    a = amplitudes(record)
    bins = {folded_bin(k, signal_bin, len(record)) for k in orders} - {0, signal_bin}
    p = sum(a[b] ** 2 for b in bins)
    return 10 * math.log10(max(p, 1e-30) / a[signal_bin] ** 2)


def sndr(record, signal_bin):
    """Signal over everything else but DC, in dB (power)."""
    a = amplitudes(record)
    if not 0 < signal_bin < len(a) - 1:
        raise SpectrumError(f"signal bin {signal_bin} outside 1..{len(a) - 2}")
    p = a ** 2 / 2
    p[-1] = a[-1] ** 2                    # the Nyquist bin holds a cosine of amplitude a[-1]
    rest = p[1:].sum() - p[signal_bin]
    if rest <= 0:
        raise SpectrumError("the record holds nothing but its signal")
    return 10 * math.log10(p[signal_bin] / rest)
