"""Power-amplifier figures from a stepped drive sweep."""

import math

import numpy as np

from . import tones


class MeasureError(ValueError):
    pass


def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"power {watts:.3g} W is not positive")
    return 10 * math.log10(watts / 1e-3)


class Level:
    """Figures of one drive level."""

    def __init__(self, pout, pin, pdc, supplies=()):
        if pin <= 0:
            raise MeasureError(f"input power {pin:.3g} W is not positive")
        if pdc <= 0:
            raise MeasureError(f"supply power {pdc:.3g} W is not positive")
        self.pout = pout
        self.pin = pin
        self.pdc = pdc
        self.supplies = list(supplies)

    @property
    def pout_dbm(self):
        return dbm(self.pout)

    @property
    def pin_dbm(self):
        return dbm(self.pin)

    @property
    def gain_db(self):
        return self.pout_dbm - self.pin_dbm

    @property
    def pae_pct(self):
        return 100 * (self.pout - self.pin) / self.pdc


def measure_level(wave, frequency, start, length, load_ohm, output, inputs, supplies, harmonics=5):
    """One level from the waveforms of a transient.

    wave maps names to (time, values). output names the load voltage; inputs and
    supplies list (voltage, current) name pairs, each current flowing into the
    circuit. Pout is the carrier alone, Pin every fitted term at the input pins,
    Pdc the DC terms of the supplies.
    """
    def terms(name):
        if name not in wave:
            raise MeasureError(f"no waveform {name}")
        time, values = wave[name]
        return tones.fit(time, values, frequency, start, length, harmonics)

    _, out = terms(output)
    pout = abs(out[0]) ** 2 / (2 * load_ohm)
    pin = 0.0
    for voltage, current in inputs:
        pin += tones.power(*terms(voltage), *terms(current))
    parts = []
    for voltage, current in supplies:
        v_dc, _ = terms(voltage)
        i_dc, _ = terms(current)
        parts.append(v_dc * i_dc)
    return Level(pout, pin, sum(parts), parts)


def crossing(x, y, target):
    """First x where y, walked in order, reaches target; linear between samples."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError("need two or more points")
    if y[0] >= target:
        raise MeasureError(f"the sweep starts at {y[0]:.3f}, already past {target:.3f}")
    for k in range(1, len(y)):
        if y[k] >= target:
            share = (target - y[k - 1]) / (y[k] - y[k - 1])
            return x[k - 1] + share * (x[k] - x[k - 1]), k - 1 + share
    raise MeasureError(f"the sweep never reaches {target:.3f} (largest {y.max():.3f})")


def at(position, values):
    """Value at a fractional index, linear between levels."""
    values = np.asarray(values, dtype=float)
    low = int(math.floor(position))
    if low < 0 or low >= len(values):
        raise MeasureError(f"position {position} lies outside the sweep")
    if low == len(values) - 1:
        return float(values[low])
    share = position - low
    return float(values[low] + share * (values[low + 1] - values[low]))


def p1db(levels):
    """(Pout in dBm, fractional level) where the gain first falls 1 dB below the lowest level's."""
    gains = np.array([level.gain_db for level in levels])
    drop = gains[0] - gains
    try:
        _, position = crossing(np.arange(len(levels)), drop, 1.0)
    except MeasureError as error:
        raise MeasureError(f"gain never compresses by 1 dB: {error}") from error
    pout = at(position, [level.pout_dbm for level in levels])
    return pout, position


def at_output(levels, target_dbm):
    """Fractional level where Pout first reaches target_dbm."""
    pouts = [level.pout_dbm for level in levels]
    _, position = crossing(np.arange(len(levels)), pouts, target_dbm)
    return position


def backoff(full, backed, backoff_db=4.0):
    """Figures at backoff_db below the full-power state's P1dB, in each state.

    comp_bo_db is the back-off state's gain at its lowest level less its gain
    at that point: negative where the state expands.
    """
    p1, position = p1db(full)
    target = p1 - backoff_db
    full_at = at_output(full, target)
    backed_at = at_output(backed, target)
    pae_full = at(full_at, [level.pae_pct for level in full])
    pae_backed = at(backed_at, [level.pae_pct for level in backed])
    gain_backed = at(backed_at, [level.gain_db for level in backed])
    return {
        "p1db_ff_dbm": p1,
        "pae_p1db_ff_pct": at(position, [level.pae_pct for level in full]),
        "pin_p1db_ff_dbm": at(position, [level.pin_dbm for level in full]),
        "backoff_dbm": target,
        "pae_ff_backoff_pct": pae_full,
        "pae_bo_backoff_pct": pae_backed,
        "pae_gain_bo_pts": pae_backed - pae_full,
        "comp_bo_db": backed[0].gain_db - gain_backed,
        "p1db_position": position,
    }


def worst(values, kind):
    """(value, key) of the worst entry of a mapping: 'min' or 'max'."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    if kind not in ("min", "max"):
        raise MeasureError(f"unknown kind {kind}")
    pick = min if kind == "min" else max
    key = pick(values, key=lambda name: values[name])
    value = values[key]
    if not math.isfinite(value):
        raise MeasureError(f"{key} is not finite")
    return value, key
