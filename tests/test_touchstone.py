# Touchstone reader tests

from pathlib import Path

import numpy as np
import pytest

from cacao.errors import TouchstoneError
from cacao.touchstone import grid_index, read_s2p

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_ngspice_layout():
    print("reading the first rows of the synthetic driver in wrs2p layout")
    network = read_s2p(CASES / "touchstone" / "good.s2p")
    assert len(network.f) == 6, f"{len(network.f)} frequencies read, 6 written"
    assert network.f[0] == pytest.approx(0.1e9), "first frequency"
    assert network.f[-1] == pytest.approx(0.2e9), "last frequency"
    assert np.allclose(network.z0, 50), "reference resistance"
    assert network.s[0, 0, 0] == pytest.approx(0.6), "S11 of the first row"
    assert network.s[0, 1, 0] == pytest.approx(0.4625963 - 0.02910409j), "S21 of the first row"
    assert network.s[0, 0, 1] == pytest.approx(9.980267e-03 + 6.279052e-04j), "S12 of the first row"
    assert network.s[0, 1, 1] == pytest.approx(0.9), "S22 of the first row"


def test_grid_points():
    print("finding 2.40, 2.44 and 2.48 GHz on the 20 MHz grid")
    frequency = read_s2p(CASES / "sp" / "sp.s2p").f
    assert len(frequency) == 496, f"{len(frequency)} points in the full sweep"
    for target in (2.40e9, 2.44e9, 2.48e9, 10e9):
        assert frequency[grid_index(frequency, target)] == pytest.approx(target), f"grid point {target}"

    print("refusing 10 GHz when the last row is missing")
    with pytest.raises(TouchstoneError, match="no grid point"):
        grid_index(frequency[:-1], 10e9)


@pytest.mark.parametrize("name, message", [
    ("truncated.s2p", "8 values"),
    ("cut_number.s2p", "cut short"),
    ("short_row.s2p", "7 values"),
    ("garbled.s2p", "not a number"),
    ("unsorted.s2p", "does not rise"),
    ("empty.s2p", "no data"),
    ("absent.s2p", "not found"),
])
def test_refuses_broken_file(name, message):
    print(f"refusing {name}")
    with pytest.raises(TouchstoneError, match=message):
        read_s2p(CASES / "touchstone" / name)
