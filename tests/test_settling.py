# Settling tests

import numpy as np
import pytest

from cacao.errors import MeasurementError
from cacao.settling import recovery_time, settle_time, window_average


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


def test_recovery_time():
    period = 1 / 2.44e9
    steps = np.array([-3.0, -1.0, -0.3, 0.05, -0.2, 0.03, -0.03, 0.0, 0.05, -0.05, 0.02, 0.0])
    print("the tone is back after cycle 5, the last one beyond 0.1 dB")
    assert recovery_time(10 ** (steps / 20), 1.0, period, 0.1, 6) == pytest.approx(5 * period), "falling back"
    print("the same with every step of the opposite sign")
    assert recovery_time(10 ** (-steps / 20), 1.0, period, 0.1, 6) == pytest.approx(5 * period), "rising back"
    print("the later of two steps beyond 0.1 dB counts, whichever is larger")
    for pair in ([-0.3, -0.2], [-0.2, -0.3]):
        steps_of_two = np.array([pair[0], 0, 0, pair[1], 0, 0, 0, 0])
        assert recovery_time(10 ** (steps_of_two / 20), 1.0, period, 0.1, 4) == pytest.approx(4 * period), \
            f"steps {pair}"
    print("a first cycle alone beyond 0.1 dB gives one cycle, none gives 0")
    assert recovery_time(10 ** (np.array([-0.3, 0, 0, 0]) / 20), 1.0, period, 0.1, 3) == pytest.approx(period)
    assert recovery_time(np.ones(4), 1.0, period, 0.1, 3) == 0.0, "never outside"
    print("the same steps against a reference 1 dB higher")
    shifted = recovery_time(10 ** ((steps + 1.0) / 20), 10 ** (1.0 / 20), period, 0.1, 6)
    assert shifted == pytest.approx(5 * period), "scaled reference"


def test_recovery_refused():
    period = 1 / 2.44e9
    print("a tone still 0.2 dB off in the last settled cycles is refused")
    with pytest.raises(MeasurementError, match="still 0.200 dB"):
        recovery_time(10 ** (np.array([-3.0, 0.0, 0.0, 0.0, -0.2, 0.0]) / 20), 1.0, period, 0.1, 3)
    print("fewer cycles than the settled ones asked are refused")
    with pytest.raises(MeasurementError, match="at least 8 asked"):
        recovery_time(np.ones(5), 1.0, period, 0.1, 8)
    print("a cycle of zero amplitude is refused")
    with pytest.raises(MeasurementError, match="positive amplitude"):
        recovery_time([1.0, 0.0, 1.0, 1.0], 1.0, period, 0.1, 2)
