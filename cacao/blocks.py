# Block bench results

import re
from pathlib import Path

import numpy as np
import skrf

from .errors import MeasurementError
from .records import numbered_records, read_wrdata
from .tone import harmonics

PORT_REFERENCE_OHM = 50.0
CURRENT_NAME = re.compile(r"i\(vport_(\w+)\)")


def read_port_record(path):
    """Frequency and the complex port currents of one driven port.

    The record is an ngspice wrdata file of an .ac run, whose complex vectors
    each take two columns (real, imaginary) under the same name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: record has {max(len(lines) - 1, 0)} rows")
    header = [name.lower() for name in lines[0]]
    if header[0] != "frequency" or len(header) % 2 != 1:
        raise MeasurementError(f"{path}: header must be frequency then real and imaginary pairs")

    # pair the columns
    names = []
    for real, imaginary in zip(header[1::2], header[2::2]):
        match = CURRENT_NAME.fullmatch(real)
        if real != imaginary or match is None:
            raise MeasurementError(f"{path}: columns {real} and {imaginary} are not a port current")
        names.append(match.group(1))
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: a port repeats")

    # parse the rows
    try:
        data = np.array([[float(token) for token in row] for row in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: a row does not hold {len(header)} values")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies do not rise")
    currents = data[:, 1::2] + 1j * data[:, 2::2]
    return frequency, names, currents


def read_block_network(folder, block, ports):
    """Network of a block from the records of its port bench, one per driven port.

    Every port is an ideal source to the bench ground, so the records give the
    admittance matrix: column j holds the currents into the block when port j
    carries 1 V. The network is returned as S-parameters referred to 50 ohm,
    with the nodes as port names.
    """
    folder = Path(folder)
    frequency = None
    columns = []
    for port in ports:
        path = folder / f"{block}_port_{port}.txt"
        grid, names, currents = read_port_record(path)
        if names != list(ports):
            raise MeasurementError(f"{path}: ports {', '.join(names)}, expected {', '.join(ports)}")
        if frequency is None:
            frequency = grid
        elif grid.shape != frequency.shape or not np.allclose(grid, frequency, rtol=1e-9):
            raise MeasurementError(f"{path}: frequency grid differs from the first port's")

        # source current flows into its positive pin, out of the block
        columns.append(-currents)
    admittance = np.stack(columns, axis=2)

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                           s=skrf.network.y2s(admittance, z0=PORT_REFERENCE_OHM),
                           z0=PORT_REFERENCE_OHM, name=block)
    network.port_names = list(ports)
    return network


def read_sweep(folder, stem, drive, response, tone_hz, cycles, levels):
    """Drive amplitude and complex transfer (response over drive) of each level.

    Both are fundamentals over the last whole cycles of each record. The
    number of levels must be exactly that of the bench.
    """
    paths = numbered_records(folder, stem)
    if len(paths) != levels:
        raise MeasurementError(f"{folder}: {len(paths)} {stem} records, the bench runs {levels}")
    amplitude, transfer = [], []
    for path in paths:
        record = read_wrdata(path, required=[drive, response])
        drive_phasor = harmonics(record["time"], record[drive], tone_hz, cycles, order=1)[1]
        response_phasor = harmonics(record["time"], record[response], tone_hz, cycles, order=1)[1]
        if abs(drive_phasor) == 0:
            raise MeasurementError(f"{path}: no drive at {tone_hz / 1e9:g} GHz")
        amplitude.append(abs(drive_phasor))
        transfer.append(response_phasor / drive_phasor)
    return np.array(amplitude), np.array(transfer)


def read_tones(folder, stem, columns, tone_hz, cycles, levels):
    """The complex tone of each named column in every level of a sweep, one array a column.

    Tones are fundamentals over the last whole cycles of each record. The
    number of levels must be exactly that of the bench.
    """
    paths = numbered_records(folder, stem)
    if len(paths) != levels:
        raise MeasurementError(f"{folder}: {len(paths)} {stem} records, the bench runs {levels}")
    tones = {column: [] for column in columns}
    for path in paths:
        record = read_wrdata(path, required=columns)
        for column in columns:
            tones[column].append(harmonics(record["time"], record[column], tone_hz, cycles, order=1)[1])
    return [np.array(tones[column]) for column in columns]
