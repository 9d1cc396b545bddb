"""Mixed-mode S-parameters, Rollett's stability figures and the input return loss."""

import math

import numpy as np


def mixed_mode(y3, impedances=(100.0, 25.0, 50.0)):
    """Two-port S of (differential input, output) from the Y matrix of (INP, INN, OUT).

    y3 has shape (points, 3, 3). The common-mode input is terminated in its own
    reference impedance (25 ohm, i.e. 50 ohm a pin), so the result is the two-port
    that a 100 ohm differential source and the output load see.
    """
    y3 = np.asarray(y3, dtype=complex)
    if y3.ndim != 3 or y3.shape[1:] != (3, 3):
        raise ValueError(f"Y matrix of shape {y3.shape} is not (points, 3, 3)")
    # v = T v', v' = (differential, common, output)
    transform = np.array([[0.5, 1.0, 0.0], [-0.5, 1.0, 0.0], [0.0, 0.0, 1.0]])
    ymixed = transform.T @ y3 @ transform
    root = np.diag(np.sqrt(np.asarray(impedances, dtype=float)))
    normal = root @ ymixed @ root
    identity = np.eye(3)
    s3 = (identity - normal) @ np.linalg.inv(identity + normal)
    keep = [0, 2]
    return s3[:, keep][:, :, keep]


def rollett(s):
    """(K, |Delta|) for each point of a two-port S array of shape (points, 2, 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    product = np.abs(s12 * s21)
    with np.errstate(divide="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * product)
    k = np.where(product > 0, k, np.inf)
    return k, np.abs(delta)


def return_loss(frequency, s, at):
    """Input return loss in dB at frequency at, |S11| interpolated on a log frequency axis."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"the sweep does not reach {at:.4g} Hz")
    magnitude = np.interp(np.log(at), np.log(frequency), np.abs(np.asarray(s)[:, 0, 0]))
    if magnitude <= 0:
        raise ValueError("|S11| is zero")
    return -20 * math.log10(magnitude)
