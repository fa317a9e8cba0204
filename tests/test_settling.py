# Settling tests

import numpy as np
import pytest

from cacao.settling import settle_time, window_average


def test_exponential_settling():
    # from zero, 2 % of the final value is reached after tau ln 50
    time = np.linspace(0, 1e-6, 4001)
    edge, tau = 100e-9, 40e-9
    current = np.where(time >= edge, 10e-3 * (1 - np.exp(-(time - edge) / tau)), 0.0)
    settling = settle_time(time, current, edge, 100e-9)
    print(f"settles in {settling.time * 1e9:.3f} ns, expected {tau * np.log(50) * 1e9:.3f} ns")
    assert settling.settled, "current settles"
    assert settling.time == pytest.approx(tau * np.log(50), abs=0.05e-9), "settle time"
    assert settling.final == pytest.approx(10e-3, rel=1e-6), "final value"


def test_never_settles():
    print("a ramp never settles, the record length past the edge is given")
    time = np.linspace(0, 1e-6, 1001)
    settling = settle_time(time, 1e-3 + 1e4 * time, 100e-9, 100e-9)
    assert not settling.settled, "ramp is flagged as not settled"
    assert settling.time == pytest.approx(900e-9), "record length past the edge"


def test_window_average():
    print("average of a ramp over a window between time points")
    time = np.array([0, 1e-9, 3e-9, 7e-9, 10e-9])
    assert window_average(time, 2 * time / 1e-9, 2e-9, 8e-9) == pytest.approx(10.0), "ramp average"
