# Stability factor tests

import numpy as np
import pytest

from cacao.stability import gain_band, mu, mu_prime, rollett_k, swap_ports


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


# A gain that falls linearly in dB from its peak at 2.44 GHz crosses 0 dB
# exactly peak/slope GHz away, and interpolation in dB finds that edge exactly.
SWEEP_HZ = np.linspace(0.1e9, 10e9, 496)


def triangle_db(low_slope, high_slope, peak_hz=2.44e9, peak_db=12.0):
    slope = np.where(SWEEP_HZ < peak_hz, low_slope, high_slope)
    return peak_db - slope * abs(SWEEP_HZ - peak_hz) / 1e9


@pytest.mark.parametrize("low_slope, high_slope", [(8.0, 4.0), (4.0, 8.0)])
def test_band_edges(low_slope, high_slope):
    low, high = 2.44 - 7.9 / low_slope, 2.44 + 7.9 / high_slope
    print(f"7.9 dB of gain falling {low_slope:g} dB/GHz below and {high_slope:g} dB/GHz above 2.44 GHz: "
          f"edges {low:.4f} and {high:.4f} GHz")
    band = gain_band(SWEEP_HZ, triangle_db(low_slope, high_slope, peak_db=7.9))
    assert band.stretches == 1, "one stretch above 0 dB"
    assert band.low_hz / 1e9 == pytest.approx(low, abs=1e-9), "lower edge"
    assert band.high_hz / 1e9 == pytest.approx(high, abs=1e-9), "upper edge"
    assert np.array_equal(band.inside, (SWEEP_HZ > low * 1e9) & (SWEEP_HZ < high * 1e9)), "points inside"


def test_band_at_sweep_ends():
    print("a gain still above 0 dB at the start or the end of the sweep leaves that edge open")
    rising = gain_band(SWEEP_HZ, triangle_db(1.0, 4.0))
    assert rising.low_hz is None, "no lower edge inside the sweep"
    assert rising.high_hz / 1e9 == pytest.approx(5.44, abs=1e-9), "upper edge"
    falling = gain_band(SWEEP_HZ, triangle_db(8.0, 1.0))
    assert falling.low_hz / 1e9 == pytest.approx(0.94, abs=1e-9), "lower edge"
    assert falling.high_hz is None, "no upper edge inside the sweep"


def test_no_band_and_two_stretches():
    print("a gain below 0 dB everywhere has no band")
    band = gain_band(SWEEP_HZ, triangle_db(8.0, 4.0, peak_db=-1.0))
    assert band.stretches == 0 and band.low_hz is None and band.high_hz is None, "no band"
    assert not band.inside.any(), "no point inside"

    print("two gain peaks give the outer edges and two stretches")
    gain = np.maximum(triangle_db(8.0, 8.0), triangle_db(8.0, 8.0, peak_hz=7e9, peak_db=4.0))
    band = gain_band(SWEEP_HZ, gain)
    assert band.stretches == 2, "two stretches"
    assert band.low_hz / 1e9 == pytest.approx(0.94, abs=1e-9), "lower edge of the first stretch"
    assert band.high_hz / 1e9 == pytest.approx(7.5, abs=1e-9), "upper edge of the second stretch"
    assert not band.inside[np.argmin(abs(SWEEP_HZ - 5e9))], "5 GHz lies between the stretches"


def test_band_least_factors():
    print("a matched two-port with its gain peak in band: least mu = 1/|S12 S21| at the peak")
    gain = 10 ** (triangle_db(8.0, 4.0) / 20)
    s = np.zeros((len(SWEEP_HZ), 2, 2), dtype=complex)
    s[:, 1, 0] = gain
    s[:, 0, 1] = 0.05
    band = gain_band(SWEEP_HZ, 20 * np.log10(gain))
    for order, matrix in both_orders(s):
        in_band = matrix[band.inside]
        print(f"{order}: least mu {np.min(mu(in_band)):.4f}, least K {np.min(rollett_k(in_band)):.4f}")
        loop = 0.05 * 10 ** (12 / 20)
        assert np.min(mu(in_band)) == pytest.approx(1 / loop, rel=1e-9), f"least mu, {order}"
        assert np.min(rollett_k(in_band)) == pytest.approx((1 + loop ** 2) / (2 * loop), rel=1e-9), \
            f"least K, {order}"
