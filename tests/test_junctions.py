# Drawn junctions in the schematic

import re
from pathlib import Path

import pytest

from layout.driver_core import build, junctions

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "circuit" / "driver_core.spice"


def schematic_junctions(text):
    """ad, as, pd and ps of xm1 to xm4, as written in the schematic."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^xm([1-4])\s", line, re.IGNORECASE)
        if not match:
            continue
        device = line.split("$")[0]
        values = dict(re.findall(r"\b(ad|as|pd|ps)=([0-9.eE+-]+)", device))
        if sorted(values) != ["ad", "as", "pd", "ps"]:
            raise ValueError(f"xm{match.group(1)} lacks a junction: {line!r}")
        found[f"M{match.group(1)}"] = {key: float(value) for key, value in values.items()}
    return found


@pytest.fixture(scope="module")
def drawn():
    _, _, row = build()
    return junctions(row)


def test_schematic_carries_the_drawn_junctions(drawn):
    written = schematic_junctions(SCHEMATIC.read_text())
    print("drawn:", drawn)
    print("schematic:", written)
    assert sorted(written) == ["M1", "M2", "M3", "M4"]
    for device, values in drawn.items():
        assert written[device] == pytest.approx(values, abs=1e-3), device


def test_drawing_counts_known_columns(drawn):
    # 6 units a device, each with three vss and two drain columns of 0.8 x 10 um and four x
    # strips of 0.3 x 10 um, every strip split between an M1 and an M3 finger
    assert drawn["M1"] == pytest.approx({"ad": 36.0, "as": 144.0, "pd": 247.2, "ps": 388.8})
    assert drawn["M3"] == pytest.approx({"ad": 96.0, "as": 36.0, "pd": 259.2, "ps": 247.2})


def test_missing_junction_fails():
    with pytest.raises(ValueError, match="xm2"):
        schematic_junctions("xm2 x_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 ad=96 as=144 pd=259.2\n")
