# Largest detector offset among mismatch samples

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "largest_offset.awk"
CASES = ROOT / "tests" / "cases" / "offset"


def largest(path, expected=3):
    return subprocess.run(["awk", "-v", f"expected={expected}", "-f", str(SCRIPT), str(path)],
                          capture_output=True, text=True, timeout=30)


@pytest.mark.parametrize("case, value, where", [
    ("negative_largest.csv", "-5.5", "tt sample 2"),
    ("positive_largest.csv", "5.5", "tt sample 2"),
])
def test_picks_largest_magnitude(case, value, where):
    print(f"{case}: largest is {value} mV at {where}, a smaller one of the other sign beside it")
    result = largest(CASES / case)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == f"largest offset: {value} mV at {where}"


def test_wrong_count_fails():
    print("short.csv: two samples where three are expected")
    result = largest(CASES / "short.csv")
    assert result.returncode != 0
    assert "2 samples" in result.stdout


def test_garbled_value_fails():
    print("garbled.csv: a value that is no number")
    result = largest(CASES / "garbled.csv")
    assert result.returncode != 0
    assert "holds no number" in result.stdout


def test_missing_file_fails(tmp_path):
    print("no values.csv at all")
    assert largest(tmp_path / "values.csv").returncode != 0


def test_missing_count_fails():
    print("no expected count given")
    result = subprocess.run(["awk", "-f", str(SCRIPT), str(CASES / "negative_largest.csv")],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode != 0
