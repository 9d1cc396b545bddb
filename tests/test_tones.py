import numpy as np
import pytest

from pameas import tones

F = 2.4e9


def uneven_time(stop, count, seed=7):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, count)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time / time[-1] * stop


def test_carrier_and_harmonics_on_uneven_steps():
    time = uneven_time(10e-9, 8000)
    signal = 0.3 + 0.8 * np.cos(2 * np.pi * F * time + 0.4) + 0.1 * np.cos(2 * np.pi * 3 * F * time - 1.0)
    # 4.8 periods: no whole number of cycles
    dc, phasors = tones.fit(time, signal, F, 5e-9, 2e-9)
    assert dc == pytest.approx(0.3, abs=1e-4)
    assert abs(phasors[0]) == pytest.approx(0.8, rel=1e-3)
    assert np.angle(phasors[0]) == pytest.approx(0.4, abs=2e-3)
    assert abs(phasors[1]) < 1e-3
    assert abs(phasors[2]) == pytest.approx(0.1, rel=1e-2)


def test_power_sign_and_phase():
    v = np.array([2.0 + 0j])
    i = np.array([0.5 * np.exp(1j * np.pi / 3)])
    assert tones.power(0.0, v, 0.0, i) == pytest.approx(0.25)
    assert tones.power(1.0, v, -0.1, -i) == pytest.approx(-0.35)


def test_window_outside_run():
    time = np.linspace(0, 5e-9, 5000)
    with pytest.raises(tones.WindowError):
        tones.fit(time, np.sin(time), F, 4e-9, 2e-9)


def test_too_few_samples():
    time = np.linspace(0, 10e-9, 40)
    with pytest.raises(tones.WindowError):
        tones.fit(time, np.sin(2 * np.pi * F * time), F, 5e-9, 2e-9)


def test_two_tones_and_third_order_products():
    f1, f2 = F - 2.5e6, F + 2.5e6
    time = uneven_time(220e-9, 400000)
    signal = (0.5 * np.cos(2 * np.pi * f1 * time) + 0.4 * np.cos(2 * np.pi * f2 * time + 1.0)
              + 0.01 * np.cos(2 * np.pi * (2 * f1 - f2) * time) + 0.003 * np.cos(2 * np.pi * (2 * f2 - f1) * time)
              + 0.2 * np.cos(2 * np.pi * 2 * F * time))
    frequencies = [2 * f1 - f2, f1, f2, 2 * f2 - f1]
    _, phasors = tones.fit_at(time, signal, frequencies, 20e-9, 200e-9)
    assert np.abs(phasors) == pytest.approx([0.01, 0.5, 0.4, 0.003], abs=2e-4)
    assert np.angle(phasors[2]) == pytest.approx(1.0, abs=2e-3)


def test_tones_too_close_for_the_window():
    time = np.linspace(0, 100e-9, 100000)
    with pytest.raises(tones.WindowError):
        tones.fit_at(time, np.sin(2 * np.pi * F * time), [F, F + 5e6], 10e-9, 50e-9)


def test_tones_garbled_time():
    time = np.linspace(0, 250e-9, 100000)
    time[500] = time[400]
    with pytest.raises(tones.WindowError):
        tones.fit_at(time, np.sin(2 * np.pi * F * time), [F - 2.5e6, F + 2.5e6], 20e-9, 200e-9)
