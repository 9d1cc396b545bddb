"""Carrier amplitude over time, and how long it takes to settle after an edge."""

import math

import numpy as np

from . import tones


class EnvelopeError(ValueError):
    pass


def track(time, signal, frequency, start, stop, window):
    """Carrier amplitude in windows of the given length, one period apart, from start to stop.

    Returns (ends, amplitudes), each window labelled by its end, so a level at t uses no sample after t.
    """
    period = 1 / frequency
    if stop - start < window:
        raise EnvelopeError(f"span {stop - start:.4g} s is shorter than the window {window:.4g} s")
    count = int(math.floor((stop - start - window) / period + 1e-9)) + 1
    ends, amplitudes = [], []
    for k in range(count):
        first = start + k * period
        _, phasors = tones.fit(time, signal, frequency, first, window, harmonics=3)
        ends.append(first + window)
        amplitudes.append(abs(phasors[0]))
    return np.array(ends), np.array(amplitudes)


def settle_time(ends, levels_db, edge, final_db, tolerance_db):
    """Time from edge until every later level stays within tolerance_db of final_db.

    A level still outside the band in the last window has not settled, which raises.
    """
    ends = np.asarray(ends, dtype=float)
    levels_db = np.asarray(levels_db, dtype=float)
    if ends.shape != levels_db.shape or ends.size == 0:
        raise EnvelopeError("window ends and levels differ in shape or are empty")
    after = ends >= edge
    if not after.any():
        raise EnvelopeError(f"no window ends after the edge at {edge:.4g} s")
    outside = np.abs(levels_db[after] - final_db) > tolerance_db
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last == np.count_nonzero(after) - 1:
        raise EnvelopeError("the level is still outside the band in the last window")
    return float(ends[after][last + 1] - edge)


def drift_db(time, signal, frequency, end, span, window):
    """Carrier level in the window that ends at end, less the level in the window that ends span earlier, in dB."""
    levels = []
    for stop in (end - span, end):
        _, phasors = tones.fit(time, signal, frequency, stop - window, window)
        amplitude = abs(phasors[0])
        if not amplitude > 0:
            raise EnvelopeError(f"no carrier in the window that ends at {stop:.4g} s")
        levels.append(20 * math.log10(amplitude))
    return levels[1] - levels[0]
