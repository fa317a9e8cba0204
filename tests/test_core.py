# Core bench neutralization ratio

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "core.sp"
CASES = ROOT / "tests" / "cases" / "core"
FIGURE = re.compile(r"^([a-z_]+) = ([-+0-9.eE]+)$", re.M)
BIAS_INCLUDE = ".include circuit/bias.spice"


def deck_for(case):
    """The core bench as it stands, with passive stand-ins for the bias generator and the core."""
    lines = BENCH.read_text().splitlines()
    assert lines.count(BIAS_INCLUDE) == 1, f"{BENCH.name} no longer includes the bias generator as expected"
    deck = [lines[0], ".param vdd=1.8"]
    for line in lines[1:]:
        if line == BIAS_INCLUDE:
            deck += [f".include {CASES / 'bias_stand_in.spice'}", f".include {CASES / case}"]
        elif line.startswith(".include circuit/"):
            deck.append(f".include {ROOT / line.split()[1]}")
        else:
            deck.append(line)
    return "\n".join(deck) + "\n"


def run(case, folder):
    """Run the core bench on a stand-in and return its figures and log."""
    deck = folder / "core.sp"
    deck.write_text(deck_for(case))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    return {name: float(value) for name, value in FIGURE.findall(log)}, log


@pytest.mark.parametrize(
    "case, ratio_p, ratio_n, worst",
    [
        ("n_farther.spice", 0.80, 0.60, 0.60),
        ("p_farther.spice", 0.90, 0.70, 0.90),
    ],
)
def test_known_ratio(tmp_path, case, ratio_p, ratio_n, worst):
    print(f"{case}: Cn/Cgd of {ratio_p} at gate_p and {ratio_n} at gate_n, 3 to 4 fF from each drain to its gate")
    figures, log = run(case, tmp_path)
    assert "rror" not in log, log
    print("figures:", figures)
    assert figures["ratio_p"] == pytest.approx(ratio_p, abs=0.002)
    assert figures["ratio_n"] == pytest.approx(ratio_n, abs=0.002)
    assert figures["cn_ratio"] == pytest.approx(worst, abs=0.002)


@pytest.mark.parametrize("case", ["missing_x_p.spice", "missing_x_n.spice"])
def test_missing_internal_node_fails(tmp_path, case):
    print(f"{case}: one internal node of the core is missing, so the bench must stop without a ratio")
    figures, log = run(case, tmp_path)
    print("figures:", figures)
    assert "cn_ratio" not in figures, log
    assert "moved no gate" in log, log
