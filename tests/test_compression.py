# Compression point tests

import numpy as np
import pytest

from cacao.compression import compression_point, largest_up_to_output, value_at_output
from cacao.errors import MeasurementError

GAIN_DB = 12.0
PSAT_DBM = 10.0

# Rapp with p = 2 is 1 dB down where G Pin / Psat = sqrt(10^0.2 - 1) = 0.764783
OP1DB_DBM = 7.8354
IP1DB_DBM = -3.1646


def rapp(pin_dbm, smoothness=2):
    linear = 10 ** ((np.asarray(pin_dbm) + GAIN_DB) / 10)
    saturation = 10 ** (PSAT_DBM / 10)
    return 10 * np.log10(linear / (1 + (linear / saturation) ** smoothness) ** (1 / smoothness))


def test_rapp_curve():
    pin = np.arange(-30, 5.01, 0.5)
    point = compression_point(pin, rapp(pin))
    print(f"Rapp p = 2: OP1dB {point.output_dbm:.4f} dBm, IP1dB {point.input_dbm:.4f} dBm, "
          f"gain {point.gain_db:.4f} dB")
    assert point.gain_db == pytest.approx(GAIN_DB, abs=1e-3), "small-signal gain"
    assert point.output_dbm == pytest.approx(OP1DB_DBM, abs=0.02), "output 1 dB point"
    assert point.input_dbm == pytest.approx(IP1DB_DBM, abs=0.02), "input 1 dB point"


def test_reverse_order():
    print("levels in falling input power give the same point")
    pin = np.arange(-30, 5.01, 0.5)
    forward = compression_point(pin, rapp(pin))
    backward = compression_point(pin[::-1], rapp(pin)[::-1])
    assert backward == pytest.approx(forward, abs=1e-12), "reversed levels"


def test_linear_curve_never_compresses():
    print("a linear curve has no 1 dB point")
    pin = np.arange(-30, 5.01, 1.0)
    with pytest.raises(MeasurementError, match="never falls"):
        compression_point(pin, pin + GAIN_DB)


def test_repeated_level_refused():
    print("refusing two levels at the same input power")
    with pytest.raises(MeasurementError, match="same input power"):
        compression_point([-20, -10, -10, 0], [-8, 2, 2, 10])


def test_column_at_output():
    pin = [-20, -10, -8, -6]
    pout = [-8, 1.9, 3.7, 5.4]
    supply = [20, 21, 23, 26]
    print("supply read at 3 dBm output between 1.9 and 3.7 dBm")
    assert value_at_output(pin, pout, supply, 3.0) == pytest.approx(21 + 2 * 1.1 / 1.8), "interpolated"
    assert largest_up_to_output(pin, pout, supply, 3.0) == pytest.approx(21 + 2 * 1.1 / 1.8), "largest"
    assert largest_up_to_output(pin, pout, [30, 21, 23, 26], 3.0) == pytest.approx(30), "largest below"

    print("refusing 6 dBm output, which is never reached")
    with pytest.raises(MeasurementError, match="never reaches"):
        value_at_output(pin, pout, supply, 6.0)
