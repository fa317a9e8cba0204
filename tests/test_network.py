# Network composition tests

import numpy as np
import pytest
import skrf
from skrf.network import y2s, z2s

from cacao.errors import MeasurementError
from cacao.network import compose

FREQUENCY = np.array([1.0e9, 2.44e9, 5.0e9])
OMEGA = 2 * np.pi * FREQUENCY
Z0 = 50.0


def network(y_or_z, names, kind="y", frequency=FREQUENCY):
    """A network from Y- or Z-matrices shaped (f, n, n), 50 ohm on every port."""
    matrices = np.asarray(y_or_z, dtype=complex)
    s = y2s(matrices, Z0) if kind == "y" else z2s(matrices, Z0)
    result = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)
    result.port_names = list(names)
    return result


def stamp(pairs, size):
    """Nodal Y-matrices of two-terminal admittances, node -1 being ground."""
    y = np.zeros((FREQUENCY.size, size, size), dtype=complex)
    for first, second, admittance in pairs:
        for node, other in ((first, second), (second, first)):
            if node >= 0:
                y[:, node, node] += admittance
                if other >= 0:
                    y[:, node, other] -= admittance
    return y


def driven(z, source_node=0, load_node=1):
    """Port currents of a two-port Z-matrix driven by 1 V through 50 ohm and loaded by 50 ohm."""
    system = z.copy()
    system[:, source_node, source_node] += Z0
    system[:, load_node, load_node] += Z0
    excitation = np.zeros((z.shape[0], 2, 1), dtype=complex)
    excitation[:, source_node, 0] = 1.0
    return np.linalg.solve(system, excitation)[:, :, 0]


def series_shunt_case():
    """rf_in -R1- rf_out -R2- g in the block, R3 + jwL from g to ground in the package."""
    r1, r2, r3, inductance = 30.0, 80.0, 5.0, 1e-9
    block = network(stamp([(0, 1, 1 / r1), (1, 2, 1 / r2)], 3), ["rf_in", "rf_out", "g"])
    return_path = r3 + 1j * OMEGA * inductance
    package = network(return_path[:, None, None], ["g"], kind="z")
    return block, package, r1, r2, return_path


def test_series_shunt_with_package_return():
    block, package, r1, r2, return_path = series_shunt_case()
    result = compose([block], package, probes=("rf_out", "g"))

    # hand-worked Z-matrix: series R1, shunt R2 + R3 + jwL
    shunt = r2 + return_path
    z = np.zeros((FREQUENCY.size, 2, 2), dtype=complex)
    z[:, 0, 0] = r1 + shunt
    z[:, 0, 1] = z[:, 1, 0] = z[:, 1, 1] = shunt
    print("series-shunt block on a package return: S against the hand-worked Z-matrix")
    assert result.s.port_names == ["rf_in", "rf_out"]
    assert np.allclose(result.s.s, z2s(z, Z0), atol=1e-12), "S of series-shunt case"

    # voltage across R2 per volt of source, through the output divider
    shunt_and_load = shunt * Z0 / (shunt + Z0)
    output = shunt_and_load / (Z0 + r1 + shunt_and_load)
    expected = output / shunt * r2
    print(f"probe transfer at 2.44 GHz {result.gate_transfer[1]:.6f}, hand-worked {expected[1]:.6f}")
    assert np.allclose(result.gate_transfer, expected, atol=1e-12), "probe transfer"
    assert np.allclose(compose([block], package, probes=("g", "rf_out")).gate_transfer, -expected,
                       atol=1e-12), "probe order sets the sign"


def test_coupled_ground_wires():
    ra, rb = 40.0, 70.0
    r1, l1, r2, l2, mutual = 0.1, 0.5e-9, 0.05, 0.2e-9, 0.12e-9
    shunt_in = network(stamp([(0, 1, 1 / ra)], 2), ["rf_in", "ground_in"])
    shunt_out = network(stamp([(0, 1, 1 / rb)], 2), ["rf_out", "ground_out"])
    coupling = np.zeros((FREQUENCY.size, 2, 2), dtype=complex)
    coupling[:, 0, 0] = r1 + 1j * OMEGA * l1
    coupling[:, 1, 1] = r2 + 1j * OMEGA * l2
    coupling[:, 0, 1] = coupling[:, 1, 0] = 1j * OMEGA * mutual
    package = network(coupling, ["ground_in", "ground_out"], kind="z")
    result = compose([shunt_in, shunt_out], package, probes=("ground_in", "ground_out"))

    # hand-worked Z = [[Ra + Z1, jwM], [jwM, Rb + Z2]]
    z = coupling.copy()
    z[:, 0, 0] += ra
    z[:, 1, 1] += rb
    print("two shunt blocks on coupled ground wires: S against the hand-worked Z-matrix")
    assert np.allclose(result.s.s, z2s(z, Z0), atol=1e-12), "S of coupled-ground case"
    assert abs(result.s.s[1, 1, 0]) > 1e-3, "the mutual inductance must pass signal"

    # ground voltages from the wire currents, including the mutual term
    currents = driven(z)
    grounds = coupling @ currents[:, :, None]
    expected = grounds[:, 0, 0] - grounds[:, 1, 0]
    assert np.allclose(result.gate_transfer, expected, atol=1e-12), "ground probe transfer"


def nodal_reference(admittances, nodes, source, load, probes):
    """S21, S11 and probe transfer of nodal Y-matrices by direct nodal analysis."""
    index = {name: number for number, name in enumerate(nodes)}
    total = np.zeros((FREQUENCY.size, len(nodes), len(nodes)), dtype=complex)
    for y, names in admittances:
        for row, first in enumerate(names):
            for column, second in enumerate(names):
                total[:, index[first], index[second]] += y[:, row, column]
    total[:, index[source], index[source]] += 1 / Z0
    total[:, index[load], index[load]] += 1 / Z0
    current = np.zeros((FREQUENCY.size, len(nodes)), dtype=complex)
    current[:, index[source]] = 1 / Z0
    voltage = np.linalg.solve(total, current[:, :, None])[:, :, 0]
    s21 = 2 * voltage[:, index[load]]
    s11 = 2 * voltage[:, index[source]] - 1
    transfer = voltage[:, index[probes[0]]] - voltage[:, index[probes[1]]]
    return s21, s11, transfer


def test_seven_port_blocks_against_nodal_analysis():
    rng = np.random.default_rng(7)
    balun_names = ["rf_in", "gate_p", "gate_n", "vcas", "vdd", "vss", "vss_in"]
    core_names = ["gate_p", "gate_n", "vcas", "vdd", "vss", "vss_out", "rf_out"]
    package_names = ["vdd", "vss", "vss_in", "vss_out"]

    # lossy passive meshes with a transconductance from input to output nodes
    def block(size, gain):
        conductance = rng.uniform(2e-3, 2e-2, size=(size, size))
        conductance = (conductance + conductance.T) / 2
        y = np.diag(conductance.sum(axis=1)) - conductance + np.diag(rng.uniform(1e-3, 5e-3, size))
        y = y[None] + 1j * OMEGA[:, None, None] * 1e-13 * np.eye(size)
        y[:, -1, 0] += gain
        y[:, 1, 0] -= gain
        return y

    balun_y = block(7, 0.04)
    core_y = block(7, 0.06)
    package_z = np.zeros((FREQUENCY.size, 4, 4), dtype=complex)
    for number, (resistance, inductance) in enumerate([(0.2, 1e-9), (0.05, 0.2e-9), (0.1, 0.5e-9), (0.1, 0.5e-9)]):
        package_z[:, number, number] = resistance + 1j * OMEGA * inductance
    for other in (2, 3):
        package_z[:, 1, other] = package_z[:, other, 1] = 1j * OMEGA * 0.3 * np.sqrt(0.2e-9 * 0.5e-9)
    package_y = np.linalg.inv(package_z)

    result = compose([network(balun_y, balun_names), network(core_y, core_names)],
                     network(package_z, package_names, kind="z"))
    nodes = list(dict.fromkeys(balun_names + core_names))
    s21, s11, transfer = nodal_reference(
        [(balun_y, balun_names), (core_y, core_names), (package_y, package_names)],
        nodes, "rf_in", "rf_out", ("gate_p", "gate_n"))
    print(f"seven-port blocks on the package: S21 at 2.44 GHz {20 * np.log10(abs(s21[1])):.3f} dB")
    assert np.allclose(result.s.s[:, 1, 0], s21, rtol=1e-9, atol=1e-12), "S21 against nodal analysis"
    assert np.allclose(result.s.s[:, 0, 0], s11, rtol=1e-9, atol=1e-12), "S11 against nodal analysis"
    assert np.allclose(result.gate_transfer, transfer, rtol=1e-9, atol=1e-12), "gate transfer"

    carrier = result.at(2.44e9)
    assert carrier.frequency == 2.44e9
    assert carrier.s21 == pytest.approx(s21[1], rel=1e-9)
    assert carrier.gate_transfer == pytest.approx(transfer[1], rel=1e-9)


def test_frequency_off_the_grid_refused():
    block, package, *_ = series_shunt_case()
    result = compose([block], package, probes=("rf_out", "g"))
    print("a frequency between grid points is refused")
    with pytest.raises(MeasurementError, match="not a point of the grid"):
        result.at(2.45e9)
    with pytest.raises(MeasurementError):
        result.at("carrier")


def test_grids_that_differ_refused():
    block, _, _, _, return_path = series_shunt_case()
    shifted = FREQUENCY * (1 + 1e-6)
    package = network(return_path[:, None, None], ["g"], kind="z", frequency=shifted)
    print("networks on different grids are refused")
    with pytest.raises(MeasurementError, match="frequency grid"):
        compose([block], package, probes=("rf_out", "g"))


def test_dangling_port_refused():
    block, package, *_ = series_shunt_case()
    extra = network(stamp([(0, 1, 1e-3), (1, 2, 1e-3)], 3), ["rf_out", "g", "vcas"])
    print("a node on one port only is refused")
    with pytest.raises(MeasurementError, match="vcas"):
        compose([block, extra], package, probes=("rf_out", "g"))


def test_missing_terminal_refused():
    block, package, *_ = series_shunt_case()
    print("missing probes and a missing source are refused")
    with pytest.raises(MeasurementError, match="gate_p"):
        compose([block], package)
    with pytest.raises(MeasurementError, match="rf_antenna"):
        compose([block], package, source="rf_antenna", probes=("rf_out", "g"))
    with pytest.raises(MeasurementError):
        compose([block], package, source="rf_out", probes=("rf_out", "g"))


def test_garbled_networks_refused():
    block, package, *_ = series_shunt_case()
    broken = block.copy()
    broken.s[1, 0, 1] = np.nan
    broken.port_names = block.port_names
    print("a non-finite value, a repeated node, missing names and a bare array are refused")
    with pytest.raises(MeasurementError, match="not finite"):
        compose([broken], package, probes=("rf_out", "g"))
    twice = block.copy()
    twice.port_names = ["rf_in", "rf_out", "rf_out"]
    with pytest.raises(MeasurementError, match="two ports"):
        compose([twice], package, probes=("rf_out", "g"))
    unnamed = block.copy()
    unnamed.port_names = None
    with pytest.raises(MeasurementError, match="port names"):
        compose([unnamed], package, probes=("rf_out", "g"))
    with pytest.raises(MeasurementError):
        compose([block.s], package, probes=("rf_out", "g"))
    with pytest.raises(MeasurementError):
        compose([], package, probes=("rf_out", "g"))
