# Two-port stability factors

from typing import NamedTuple, Optional

import numpy as np


def swap_ports(s):
    """The same two-port seen with port 1 and port 2 exchanged."""
    return np.asarray(s)[..., ::-1, ::-1]


def mu(s):
    """Edwards-Sinsky load-side factor of S-matrices shaped (..., 2, 2).

    The two-port is unconditionally stable where mu > 1.
    """
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def mu_prime(s):
    """Edwards-Sinsky source-side factor (mu with the ports exchanged)."""
    return mu(swap_ports(s))


def rollett_k(s):
    """Rollett stability factor K of S-matrices shaped (..., 2, 2)."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


class GainBand(NamedTuple):
    inside: np.ndarray
    low_hz: Optional[float]
    high_hz: Optional[float]
    stretches: int


def gain_band(frequency, gain_db, threshold_db=0.0):
    """Points of a sweep where the gain is above threshold_db, and the edges of that range.

    An edge is interpolated linearly in dB between the grid points that
    bracket the crossing. It is None where the gain is still above the
    threshold at that end of the sweep, because the edge then lies outside
    it. Where the gain rises above the threshold in more than one stretch,
    the edges are those of the lowest and the highest stretch.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    inside = gain_db > threshold_db
    points = np.flatnonzero(inside)
    if points.size == 0:
        return GainBand(inside, None, None, 0)
    stretches = 1 + int(np.count_nonzero(np.diff(points) > 1))

    def crossing(below, above):
        fraction = (threshold_db - gain_db[below]) / (gain_db[above] - gain_db[below])
        return float(frequency[below] + fraction * (frequency[above] - frequency[below]))

    first, last = int(points[0]), int(points[-1])
    low = crossing(first - 1, first) if first > 0 else None
    high = crossing(last + 1, last) if last < len(frequency) - 1 else None
    return GainBand(inside, low, high, stretches)
