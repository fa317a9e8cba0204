# Linear composition of block networks

from typing import NamedTuple

import numpy as np
import skrf
from skrf.circuit import Circuit

from .errors import MeasurementError

# relative tolerance on frequency grids, which are read back from printed files
GRID_TOLERANCE = 1e-9


class CarrierPoint(NamedTuple):
    frequency: float
    s: np.ndarray
    gate_transfer: complex

    @property
    def s21(self):
        return complex(self.s[1, 0])

    @property
    def s12(self):
        return complex(self.s[0, 1])


class Composition(NamedTuple):
    frequency: np.ndarray
    s: skrf.Network
    gate_transfer: np.ndarray
    z0: float

    def at(self, frequency_hz):
        """The composition at one point of its grid, refusing a frequency between points."""
        index = grid_index(self.frequency, frequency_hz)
        return CarrierPoint(float(self.frequency[index]), self.s.s[index].copy(),
                            complex(self.gate_transfer[index]))


def grid_index(frequency, frequency_hz):
    """Index of the grid point that equals frequency_hz."""
    try:
        target = float(frequency_hz)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"frequency {frequency_hz!r} is not a number") from error
    matches = np.flatnonzero(np.isclose(frequency, target, rtol=GRID_TOLERANCE, atol=0))
    if matches.size != 1:
        raise MeasurementError(
            f"{target:.6g} Hz is not a point of the grid ({frequency[0]:.6g} to {frequency[-1]:.6g} Hz, "
            f"{frequency.size} points)")
    return int(matches[0])


def checked_network(network, label, z0):
    """A renamed copy of a block or package network, referred to z0 on every port."""
    if not isinstance(network, skrf.Network):
        raise MeasurementError(f"{label} is not an skrf.Network")
    names = list(network.port_names or [])
    if len(names) != network.nports:
        raise MeasurementError(f"{label} has {network.nports} ports but {len(names)} port names")
    if any(not isinstance(name, str) or not name for name in names):
        raise MeasurementError(f"{label} has an empty or non-text port name")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{label} names a node on two ports: {names}")
    if network.frequency.npoints == 0:
        raise MeasurementError(f"{label} has no frequency points")
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{label} holds an S-parameter that is not finite")
    if not np.all(np.isfinite(network.z0)) or np.any(network.z0.real <= 0):
        raise MeasurementError(f"{label} has a reference impedance that is not a finite positive value")

    copy = network.copy()
    if not np.allclose(copy.z0, z0, rtol=1e-12, atol=0):
        copy.renormalize(z0)
    copy.name = label
    copy.port_names = names
    return copy


def same_grid(networks):
    """Frequency grid shared by every network."""
    frequency = networks[0].frequency.f
    for network in networks[1:]:
        other = network.frequency.f
        if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=GRID_TOLERANCE, atol=0):
            raise MeasurementError(
                f"{network.name} has a frequency grid that differs from {networks[0].name} "
                f"({other.size} against {frequency.size} points)")
    return frequency


def node_ports(networks):
    """Every node with the (network, port) pairs that sit on it, in order of appearance."""
    nodes = {}
    for network in networks:
        for port, name in enumerate(network.port_names):
            nodes.setdefault(name, []).append((network, port))
    return nodes


def terminated_response(s):
    """Two-port S and node voltages with port 0 driven, port 1 loaded and the rest open.

    s holds the circuit's S-matrices (f, n, n) with port 0 the source, port 1
    the load and any further port a probe. Every port is terminated in its
    reference impedance except the probes, which see an open circuit (a = b).
    Returns the 2-port S-matrices and the voltage at each port for 1 V of
    open-circuit source voltage.
    """
    count, size = s.shape[0], s.shape[1]
    opened = np.zeros(size)
    opened[2:] = 1
    system = np.eye(size) - s * opened[None, None, :]

    # drive each end in turn with the other terminated in z0
    launched = np.zeros((count, size, 2), dtype=complex)
    launched[:, 0, 0] = 1
    launched[:, 1, 1] = 1
    reflected = np.linalg.solve(system, s @ launched)
    incident = launched + reflected * opened[None, :, None]
    two_port = reflected[:, :2, :]

    # scale to 1 V open-circuit at the source, which launches a0 = 1 / (2 sqrt(z0))
    voltages = (incident[:, :, 0] + reflected[:, :, 0]) / 2
    return two_port, voltages


def compose(blocks, package, source="rf_in", load="rf_out", probes=("gate_p", "gate_n"), z0=50.0):
    """Block networks and the package network joined at their named nodes.

    Every port of every network is referred to the bench ground and named
    after the node it sits on, and ports of the same name are one node. The
    source node is driven from z0, the load node is terminated in z0 and
    the two probe nodes are left open. Returns the source-to-load two-port
    and the differential probe voltage per volt of open-circuit source.
    """
    if isinstance(blocks, skrf.Network) or not blocks:
        raise MeasurementError("blocks must be a non-empty list of networks")
    probes = tuple(probes)
    if len(probes) != 2 or probes[0] == probes[1]:
        raise MeasurementError(f"two different probe nodes needed, got {probes}")
    if source == load:
        raise MeasurementError(f"source and load are the same node ({source})")
    if not np.isfinite(z0) or z0 <= 0:
        raise MeasurementError(f"reference impedance {z0} is not a finite positive value")

    networks = [checked_network(block, f"block{index}", z0) for index, block in enumerate(blocks)]
    networks.append(checked_network(package, "package", z0))
    frequency = same_grid(networks)
    nodes = node_ports(networks)

    # refuse missing terminals and dangling ports
    external = list(dict.fromkeys([source, load, *probes]))
    missing = [name for name in external if name not in nodes]
    if missing:
        raise MeasurementError(f"no network has a port on {', '.join(missing)}")
    dangling = [name for name, pairs in nodes.items() if len(pairs) < 2 and name not in external]
    if dangling:
        raise MeasurementError(f"nodes on one port only, neither source, load nor probe: {', '.join(dangling)}")

    # join the nodes with skrf.Circuit, one external port on each terminal node
    grid = networks[0].frequency
    connections = [[(Circuit.Port(grid, f"port_{name}", z0=z0), 0), *nodes[name]] for name in external]
    connections += [pairs for name, pairs in nodes.items() if name not in external]
    try:
        joined = Circuit(connections).network
    except (ValueError, np.linalg.LinAlgError) as error:
        raise MeasurementError(f"the networks cannot be joined: {error}") from error
    if joined.port_names != [f"port_{name}" for name in external]:
        raise MeasurementError(f"circuit ports came back as {joined.port_names}")

    # terminate the joined network and read the probes
    two_port, voltages = terminated_response(joined.s)
    gate_transfer = voltages[:, external.index(probes[0])] - voltages[:, external.index(probes[1])]
    if not (np.all(np.isfinite(two_port)) and np.all(np.isfinite(gate_transfer))):
        raise MeasurementError("the composed network is not finite (a singular connection)")

    s = skrf.Network(frequency=grid.copy(), s=two_port, z0=z0, name="composition")
    s.port_names = [source, load]
    return Composition(frequency.copy(), s, gate_transfer, float(z0))
