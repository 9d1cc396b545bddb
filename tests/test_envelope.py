import numpy as np
import pytest

from pameas import envelope, tones

FREQUENCY = 2.4e9


def stepped(low, high, step, stop):
    time = np.linspace(0.0, stop, int(stop * FREQUENCY * 64) + 1)
    amplitude = np.where(time < step, low, high)
    return time, amplitude * np.sin(2 * np.pi * FREQUENCY * time)


def test_track_follows_a_step():
    time, signal = stepped(0.5, 1.0, 20e-9, 40e-9)
    ends, amplitudes = envelope.track(time, signal, FREQUENCY, 0.0, 40e-9, 2e-9)
    assert amplitudes[ends <= 19e-9] == pytest.approx(0.5, rel=1e-3)
    assert amplitudes[ends >= 23e-9] == pytest.approx(1.0, rel=1e-3)
    assert np.all(ends >= 2e-9) and ends[-1] <= 40e-9 + 1e-15


def test_settle_time_of_a_known_ramp():
    ends = np.arange(0, 100) * 1e-9
    levels = np.where(ends < 30e-9, -6.0, 0.0)
    assert envelope.settle_time(ends, levels, 10e-9, 0.0, 0.5) == pytest.approx(20e-9)
    # a level twice as far off still settles at the same window, and one inside the band at once
    assert envelope.settle_time(ends, 2 * levels, 10e-9, 0.0, 0.5) == pytest.approx(20e-9)
    assert envelope.settle_time(ends, levels * 0.05, 10e-9, 0.0, 0.5) == 0.0


def test_unsettled_record_raises():
    ends = np.arange(0, 10) * 1e-9
    with pytest.raises(envelope.EnvelopeError):
        envelope.settle_time(ends, np.full(10, -3.0), 0.0, 0.0, 0.5)


def test_short_record_raises():
    time, signal = stepped(1.0, 1.0, 0.0, 3e-9)
    with pytest.raises(envelope.EnvelopeError):
        envelope.track(time, signal, FREQUENCY, 0.0, 1e-9, 2e-9)


def settling(stop, tau, start_offset):
    time = np.linspace(0.0, stop, int(stop * FREQUENCY * 32) + 1)
    amplitude = 1.0 + start_offset * np.exp(-time / tau)
    return time, amplitude * np.sin(2 * np.pi * FREQUENCY * time)


def test_drift_of_a_known_rise_and_fall():
    # each 2 ns window reads the level at its middle, here 199 and 399 ns
    for offset in (-0.5, 0.5):
        time, signal = settling(400e-9, 100e-9, offset)
        expected = 20 * np.log10((1 + offset * np.exp(-3.99)) / (1 + offset * np.exp(-1.99)))
        drift = envelope.drift_db(time, signal, FREQUENCY, 400e-9, 200e-9, 2e-9)
        assert drift == pytest.approx(expected, rel=0.02)
        assert np.sign(drift) == -np.sign(offset)


def test_drift_of_a_steady_carrier_is_zero():
    time, signal = stepped(0.7, 0.7, 0.0, 300e-9)
    assert abs(envelope.drift_db(time, signal, FREQUENCY, 300e-9, 200e-9, 2e-9)) < 1e-3


def test_drift_outside_the_record_raises():
    time, signal = stepped(1.0, 1.0, 0.0, 100e-9)
    with pytest.raises(tones.WindowError):
        envelope.drift_db(time, signal, FREQUENCY, 100e-9, 200e-9, 2e-9)


def test_drift_without_a_carrier_raises():
    time, signal = stepped(0.0, 0.0, 0.0, 300e-9)
    with pytest.raises(envelope.EnvelopeError):
        envelope.drift_db(time, signal, FREQUENCY, 300e-9, 200e-9, 2e-9)
