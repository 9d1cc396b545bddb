import numpy as np
import pytest

from pameas import sparams


def transconductor(gm):
    """100 ohm across the inputs, 50 ohm on the output, gm from vd into the load."""
    y = np.zeros((1, 3, 3), dtype=complex)
    y[0, 0, 0] = y[0, 1, 1] = 1 / 100
    y[0, 0, 1] = y[0, 1, 0] = -1 / 100
    y[0, 2, 2] = 1 / 50
    y[0, 2, 0] = gm
    y[0, 2, 1] = -gm
    return y


def test_differential_gain_and_match():
    s = sparams.mixed_mode(transconductor(0.02))
    assert abs(s[0, 0, 0]) < 1e-12
    assert abs(s[0, 1, 1]) < 1e-12
    # vd = 10 a1, v2 = 25 gm vd, b2 = v2 / sqrt(50)
    assert s[0, 1, 0].real == pytest.approx(-250 * 0.02 / np.sqrt(50))
    assert abs(s[0, 0, 1]) < 1e-12


def test_gain_sign_follows_input_polarity():
    forward = sparams.mixed_mode(transconductor(0.02))[0, 1, 0]
    backward = sparams.mixed_mode(transconductor(-0.02))[0, 1, 0]
    assert forward == pytest.approx(-backward)


def test_rollett_known_values():
    stable = np.array([[[0.5, 0.1], [2.0, 0.5]]], dtype=complex)
    k, delta = sparams.rollett(stable)
    assert delta[0] == pytest.approx(0.05)
    assert k[0] == pytest.approx(0.5025 / 0.4)
    unstable = np.array([[[0.9, 0.3], [3.0, 0.9]]], dtype=complex)
    k, delta = sparams.rollett(unstable)
    assert k[0] == pytest.approx((1 - 0.81 - 0.81 + 0.0081) / 1.8)
    assert k[0] < 1


def test_shape_refused():
    with pytest.raises(ValueError):
        sparams.mixed_mode(np.zeros((2, 2, 2)))


def test_return_loss_of_a_200_ohm_termination():
    # 200 ohm against the 100 ohm source: S11 = 1/3, 9.54 dB
    y = transconductor(0.02)
    y[0, 0, 0] = y[0, 1, 1] = 1 / 200
    y[0, 0, 1] = y[0, 1, 0] = -1 / 200
    s = sparams.mixed_mode(np.repeat(y, 2, axis=0))
    assert sparams.return_loss([1e9, 1e10], s, 2.4e9) == pytest.approx(20 * np.log10(3))


def test_return_loss_interpolates_between_points():
    s = np.zeros((2, 2, 2), dtype=complex)
    s[:, 0, 0] = [0.1, 0.01]
    # halfway on a log axis between 1 and 100 GHz lies 10 GHz; |S11| is interpolated linearly there
    assert sparams.return_loss([1e9, 1e11], s, 1e10) == pytest.approx(-20 * np.log10(0.055))


def test_return_loss_outside_the_sweep_refused():
    s = np.zeros((2, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.5
    with pytest.raises(ValueError):
        sparams.return_loss([1e9, 2e9], s, 2.4e9)
