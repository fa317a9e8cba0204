# Stability factor tests

import numpy as np
import pytest

from cacao.stability import mu, mu_prime, rollett_k, swap_ports


def both_orders(s):
    return [("ports 1-2", np.asarray(s)), ("ports 2-1", swap_ports(s))]


def test_matched_attenuator():
    for a in (0.9, 0.5, 0.1):
        s = np.array([[0, a], [a, 0]], dtype=complex)
        for order, matrix in both_orders(s):
            print(f"attenuator S21 = {a}, {order}: mu = 1/a^2 = {1 / a ** 2:.4f}")
            assert mu(matrix) == pytest.approx(1 / a ** 2, rel=1e-12), f"mu of attenuator {a}, {order}"
            assert mu_prime(matrix) == pytest.approx(1 / a ** 2, rel=1e-12), f"mu' of attenuator {a}, {order}"
            assert rollett_k(matrix) == pytest.approx((1 + a ** 4) / (2 * a ** 2), rel=1e-12), f"K of attenuator {a}"


def test_matched_lossless_line():
    phase = np.linspace(0, 2 * np.pi, 37)
    through = np.exp(-1j * phase)
    s = np.zeros((len(phase), 2, 2), dtype=complex)
    s[:, 0, 1] = through
    s[:, 1, 0] = through
    for order, matrix in both_orders(s):
        print(f"lossless line over {len(phase)} phases, {order}: mu = 1")
        assert mu(matrix).shape == (len(phase),), "mu must keep the frequency axis"
        assert np.allclose(mu(matrix), 1, atol=1e-12), f"mu of lossless line, {order}"
        assert np.allclose(mu_prime(matrix), 1, atol=1e-12), f"mu' of lossless line, {order}"


# S11 = 0.5 at 0.3 rad, S22 = 0, S21 = S12 = 0.5 give mu = 2 and mu' = 4/3.
# S11 = 0.5j, S22 = 0.2, S21 = S12 = 0.5 give mu = 0.75 / (0.195256 + 0.25) and
# mu' = 0.96 / (0.482597 + 0.25), where the phase of S11 matters.
# S11 = 0.3 + 0.2j, S22 = 0.4 - 0.1j, S21 = 2j, S12 = 0.05 give D = 0.14 - 0.05j,
# mu = 0.87 / (0.372388 + 0.1) and mu' = 0.83 / (0.315527 + 0.1).
ASYMMETRIC = [
    ([[0.5 * np.exp(0.3j), 0.5], [0.5, 0]], 2.0, 4 / 3),
    ([[0.5j, 0.5], [0.5, 0.2]], 1.684423, 1.310406),
    ([[0.3 + 0.2j, 0.05], [2j, 0.4 - 0.1j]], 1.841705, 1.997466),
]


@pytest.mark.parametrize("s, mu_value, mu_prime_value", ASYMMETRIC)
def test_asymmetric_two_port(s, mu_value, mu_prime_value):
    s = np.array(s, dtype=complex)
    print(f"asymmetric two-port, ports 1-2: mu = {mu_value:.6f}, mu' = {mu_prime_value:.6f}")
    assert mu(s) == pytest.approx(mu_value, abs=1e-6), "mu with the ports in order"
    assert mu_prime(s) == pytest.approx(mu_prime_value, abs=1e-6), "mu' with the ports in order"

    print("asymmetric two-port, ports 2-1: mu and mu' swap")
    swapped = swap_ports(s)
    assert mu(swapped) == pytest.approx(mu_prime_value, abs=1e-6), "mu with the ports exchanged"
    assert mu_prime(swapped) == pytest.approx(mu_value, abs=1e-6), "mu' with the ports exchanged"
