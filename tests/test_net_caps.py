# Net capacitance sums

import subprocess
import sys
from pathlib import Path

import pytest

from layout.net_caps import net_totals, side_table, value_of

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "net_caps"
SCRIPT = ROOT / "layout" / "net_caps.py"


def femto(totals):
    return {net: round(farads * 1e15, 6) for net, farads in totals.items()}


def test_values_in_every_notation():
    assert value_of("5.81e-15") == pytest.approx(5.81e-15)
    assert value_of("7.5f") == pytest.approx(7.5e-15)
    assert value_of("0.02p") == pytest.approx(20e-15)
    assert value_of("1.2meg") == pytest.approx(1.2e6)


def test_known_netlist():
    totals = net_totals((CASES / "tiny.spice").read_text())
    print("totals in fF:", femto(totals))
    assert femto(totals) == {"in_p": 12.0, "in_n": 10.5, "out_p": 23.5, "out_n": 29.5, "vss": 62.5}


def test_side_differences_keep_their_sign():
    totals = net_totals((CASES / "tiny.spice").read_text())
    rows = side_table(totals, [("in_p", "in_n"), ("out_p", "out_n"), ("cas_p", "cas_n")])
    differences = [round(row[4] * 1e15, 6) for row in rows]
    print("differences in fF:", differences)
    assert differences == [1.5, -6.0]


@pytest.mark.parametrize("case", ["garbled.spice", "bad_value.spice"])
def test_garbled_line_fails(case):
    with pytest.raises(ValueError, match="line 4"):
        net_totals((CASES / case).read_text())


def test_one_side_missing_fails():
    with pytest.raises(ValueError, match="x_p/x_n"):
        side_table(net_totals((CASES / "one_side.spice").read_text()))


def test_script_fails_on_missing_and_garbled_files(tmp_path):
    for path in (tmp_path / "absent.spice", CASES / "garbled.spice"):
        result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
        print(path.name, "->", result.returncode, result.stderr.strip())
        assert result.returncode != 0


def test_script_limit(tmp_path):
    netlist = tmp_path / "sides.spice"
    netlist.write_text("* sides\nCw0 x_p vss 10f\nCw1 x_n vss 12.5f\n")
    loose = subprocess.run([sys.executable, str(SCRIPT), str(netlist), "--limit", "3"], capture_output=True, text=True)
    tight = subprocess.run([sys.executable, str(SCRIPT), str(netlist), "--limit", "2"], capture_output=True, text=True)
    print(loose.stdout)
    assert loose.returncode == 0
    assert tight.returncode != 0
