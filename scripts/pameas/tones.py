"""Least-squares fit of DC, a carrier and its harmonics over a short window."""

import numpy as np


class WindowError(ValueError):
    pass


def fit(time, signal, frequency, start, length, harmonics=5, points_per_cycle=16):
    """Return (dc, phasors) with signal = dc + sum Re(phasor[k-1] exp(j 2 pi k f t)).

    The window need not hold a whole number of periods, because every harmonic
    is a fitted column rather than a DFT bin.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal)
    if time.ndim != 1 or signal.shape != time.shape:
        raise WindowError("time and signal differ in shape")
    if np.any(np.diff(time) <= 0):
        raise WindowError("time is not increasing")
    stop = start + length
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise WindowError(f"window {start:.4g}..{stop:.4g} s lies outside the run {time[0]:.4g}..{time[-1]:.4g} s")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    cycles = length * frequency
    if inside < 4 * harmonics * max(cycles, 1):
        raise WindowError(f"only {inside} samples in the window")
    count = int(np.ceil(cycles * harmonics * points_per_cycle)) + 1
    grid = np.linspace(start, stop, count)
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * (grid - 0.0)
    columns = [np.ones_like(grid)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phase), -np.sin(k * phase)]
    matrix = np.stack(columns, axis=1)
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    dc = solution[0]
    phasors = solution[1::2] + 1j * solution[2::2]
    return dc, phasors


def power(dc_v, phasors_v, dc_i, phasors_i):
    """Mean power of v times i, from the fitted terms."""
    return dc_v * dc_i + 0.5 * float(np.sum(np.real(phasors_v * np.conj(phasors_i))))


def fit_at(time, signal, frequencies, start, length, points_per_cycle=16):
    """Return (dc, phasors) of the given frequencies, each a fitted column, over one window.

    Tones closer than 1/length apart cannot be told apart and raise.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal)
    frequencies = np.asarray(frequencies, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise WindowError("time and signal differ in shape")
    if np.any(np.diff(time) <= 0):
        raise WindowError("time is not increasing")
    if frequencies.size == 0 or np.any(frequencies <= 0):
        raise WindowError("frequencies must be positive")
    spacing = np.diff(np.sort(frequencies))
    if spacing.size and spacing.min() * length < 1:
        raise WindowError(f"tones {spacing.min():.4g} Hz apart need a window longer than {length:.4g} s")
    stop = start + length
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise WindowError(f"window {start:.4g}..{stop:.4g} s lies outside the run {time[0]:.4g}..{time[-1]:.4g} s")
    count = int(np.ceil(length * frequencies.max() * points_per_cycle)) + 1
    if np.count_nonzero((time >= start) & (time <= stop)) < count / points_per_cycle * 4:
        raise WindowError("too few samples in the window")
    grid = np.linspace(start, stop, count)
    values = np.interp(grid, time, signal)
    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * grid
        columns += [np.cos(phase), -np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.stack(columns, axis=1), values, rcond=None)
    return solution[0], solution[1::2] + 1j * solution[2::2]
