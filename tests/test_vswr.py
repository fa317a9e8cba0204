# Mismatched-load tests

from pathlib import Path

import numpy as np
import pytest

from cacao.errors import MeasurementError
from cacao.vswr import load_impedance, post_vswr, reflection

CASES = Path(__file__).resolve().parent / "cases" / "vswr"
PERIOD = 1 / 2.44e9


def test_load_of_the_bench():
    # a reflection of 1/3 at -90 degrees is 40 - 30j ohm
    omega = 2 * np.pi * 2.44e9
    impedance = load_impedance(40.0, (-30.0 + 1 / (omega * 1e-12)) / omega)
    print(f"load {impedance:.3f} ohm, reflection {reflection(impedance):.4f}")
    assert impedance == pytest.approx(40 - 30j)
    assert reflection(impedance) == pytest.approx(-1j / 3)


def test_record_figures():
    figures = post_vswr(CASES, 1.8, settle_s=3 * PERIOD, cycles=24).values
    print(f"figures {figures}")
    assert figures["load_vswr"] == pytest.approx(2.0, abs=1e-6)
    assert figures["load_phase_deg"] == pytest.approx(270.0, abs=1e-3)

    # 0.5 V peak into 40 - 30j ohm is 0.5^2 * 40 / (2 * 2500) W
    assert figures["pout_load_dbm"] == pytest.approx(10 * np.log10(0.25 * 40 / 5000 / 1e-3), abs=0.01)

    # Vds of M3 at 1.2 V plus 0.9 of 0.505 V, against 1.95 V
    assert figures["stress_v"] == pytest.approx(1.2 + 0.9 * 0.505, abs=0.01)
    assert figures["stress_margin_v"] == pytest.approx(1.95 - 1.2 - 0.9 * 0.505, abs=0.01)

    # the extra line at 0.375 of the carrier, 40 dB below it
    assert figures["spur_mhz"] == pytest.approx(0.375 * 2440, abs=1)
    assert figures["spur_dbc"] == pytest.approx(-40.0, abs=0.3)


def test_short_record_fails():
    print("a record without 24 cycles after its settling must fail")
    with pytest.raises(MeasurementError, match="settled cycles"):
        post_vswr(CASES, 1.8, settle_s=10 * PERIOD, cycles=24)


def test_missing_load_fails():
    print("a record without the load's inductance must fail")
    with pytest.raises(MeasurementError, match="no column load_l"):
        post_vswr(CASES / "no_load", 1.8)
