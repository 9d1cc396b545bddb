import numpy as np
import pytest

from pameas import settle


def charge(edge=100e-9, tau=20e-9, stop=3e-6, step=0.1e-9, final=1.5):
    time = np.arange(0, stop, step)
    values = np.where(time < edge, 0.0, final * (1 - np.exp(-(time - edge) / tau)))
    return time, values


def test_exponential():
    time, values = charge()
    result = settle.settling_time(time, values, 100e-9, 5e-3)
    assert result == pytest.approx(20e-9 * np.log(1.5 / 5e-3), rel=2e-3)


def test_edge_moves_result():
    time, values = charge(edge=100e-9)
    early = settle.settling_time(time, values, 100e-9, 5e-3)
    late = settle.settling_time(time, values, 150e-9, 5e-3)
    assert early - late == pytest.approx(50e-9, rel=1e-3)


def test_ringing_counts_last_exit():
    time = np.arange(0, 2e-6, 0.1e-9)
    values = 1.0 + 0.2 * np.exp(-time / 100e-9) * np.cos(2 * np.pi * 20e6 * time)
    result = settle.settling_time(time, values, 0.0, 5e-3, final=1.0)
    assert 300e-9 < result < 400e-9


def test_unsettled_refused():
    time, values = charge(tau=2e-6, stop=1e-6)
    with pytest.raises(settle.SettleError):
        settle.settling_time(time, values, 100e-9, 5e-3, final=1.5)


def test_edge_outside():
    time, values = charge()
    with pytest.raises(settle.SettleError):
        settle.settling_time(time, values, 5e-6, 5e-3)
