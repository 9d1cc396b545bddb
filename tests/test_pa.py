import math

import numpy as np
import pytest

from pameas import pa

F = 2.4e9


def waves(out_amp, in_amp, supply_v=1.8, supply_a=0.02, in_phase=0.0):
    time = np.linspace(0, 8e-9, 20001)
    carrier = np.cos(2 * np.pi * F * time)
    return {
        "out": (time, out_amp * carrier + 0.05 * np.cos(2 * np.pi * 2 * F * time)),
        "vp": (time, in_amp / 2 * carrier),
        "ip": (time, in_amp / 2 / 50 * np.cos(2 * np.pi * F * time + in_phase)),
        "vn": (time, -in_amp / 2 * carrier),
        "in": (time, -in_amp / 2 / 50 * np.cos(2 * np.pi * F * time + in_phase)),
        "vs": (time, supply_v + 0 * time),
        "is": (time, supply_a + 0.01 * np.cos(2 * np.pi * 2 * F * time)),
    }


def level(wave):
    return pa.measure_level(wave, F, 5e-9, 2e-9, 50.0, "out", [("vp", "ip"), ("vn", "in")], [("vs", "is")])


def test_level_figures():
    result = level(waves(out_amp=1.0, in_amp=0.2))
    # 1 V into 50 ohm: 10 mW; 0.1 V a pin into 50 ohm: 2 x 0.1 mW
    assert result.pout == pytest.approx(10e-3, rel=1e-3)
    assert result.pin == pytest.approx(0.2e-3, rel=1e-3)
    assert result.pdc == pytest.approx(36e-3, rel=1e-3)
    assert result.gain_db == pytest.approx(10 * math.log10(50), abs=0.01)
    assert result.pae_pct == pytest.approx(100 * (9.8e-3) / 36e-3, rel=1e-3)


def test_input_and_output_not_swapped():
    small_out = level(waves(out_amp=0.1, in_amp=2.0))
    assert small_out.gain_db < 0
    assert small_out.pae_pct < 0


def test_input_power_follows_current_phase():
    half = level(waves(out_amp=1.0, in_amp=0.2, in_phase=math.pi / 3))
    assert half.pin == pytest.approx(0.1e-3, rel=1e-3)
    with pytest.raises(pa.MeasureError):
        level(waves(out_amp=1.0, in_amp=0.2, in_phase=math.pi))


def test_missing_waveform():
    wave = waves(1.0, 0.2)
    del wave["is"]
    with pytest.raises(pa.MeasureError):
        level(wave)


class Fake(pa.Level):
    def __init__(self, pin_dbm, gain_db, pae):
        super().__init__(1e-3 * 10 ** ((pin_dbm + gain_db) / 10), 1e-3 * 10 ** (pin_dbm / 10), 1.0)
        self._pae = pae

    @property
    def pae_pct(self):
        return self._pae


def sweep(gains, paes, first=-20.0):
    return [Fake(first + k, gain, pae) for k, (gain, pae) in enumerate(zip(gains, paes))]


def test_p1db_interpolated():
    gains = [20.0] * 10 + [19.8, 19.4, 18.8, 18.0, 17.0]
    paes = list(range(15))
    full = sweep(gains, paes)
    pout, position = pa.p1db(full)
    # gain 1 dB down half way between levels 12 (-1.2 dB) and 11 (-0.6 dB)... at 11 + 0.4/0.6
    assert position == pytest.approx(11 + 0.4 / 0.6)
    low = -20 + 11 + 19.4
    high = -20 + 12 + 18.8
    assert pout == pytest.approx(low + (high - low) * 0.4 / 0.6)


def test_never_compresses():
    with pytest.raises(pa.MeasureError):
        pa.p1db(sweep([20.0] * 12, [0] * 12))


def test_backoff_expansion_is_negative_and_gain_positive():
    full = sweep([20.0] * 10 + [19.8, 19.4, 18.8, 18.0, 17.0], [5 + 2 * k for k in range(15)])
    backed = sweep([21.0 + 0.05 * k for k in range(15)], [8 + 2 * k for k in range(15)])
    figures = pa.backoff(full, backed)
    assert figures["comp_bo_db"] < 0
    assert figures["pae_gain_bo_pts"] > 0
    assert figures["backoff_dbm"] == pytest.approx(figures["p1db_ff_dbm"] - 4)


def test_backoff_compression_positive():
    full = sweep([20.0] * 10 + [19.8, 19.4, 18.8, 18.0, 17.0], [5 + 2 * k for k in range(15)])
    backed = sweep([22.0 - 0.1 * k for k in range(15)], [3 + 2 * k for k in range(15)])
    figures = pa.backoff(full, backed)
    assert figures["comp_bo_db"] > 0
    assert figures["pae_gain_bo_pts"] < 0


@pytest.mark.parametrize("values", [{"tt": 2.0, "ss": 1.0}, {"ss": 1.0, "tt": 2.0}])
def test_worst_both_orders(values):
    assert pa.worst(values, "min") == (1.0, "ss")
    assert pa.worst(values, "max") == (2.0, "tt")


def test_worst_refuses_nan_and_empty():
    with pytest.raises(pa.MeasureError):
        pa.worst({}, "min")
    with pytest.raises(pa.MeasureError):
        pa.worst({"a": float("nan")}, "max")
