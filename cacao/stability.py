# Two-port stability factors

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
