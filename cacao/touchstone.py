# Touchstone two-port reader

from pathlib import Path

import numpy as np
import skrf

from .errors import TouchstoneError

FREQUENCY_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
DATA_FORMATS = ("ri", "ma", "db")
VALUES_PER_ROW = 9


def parse_options(line, where):
    """Frequency scale, data format and reference resistance of a '#' line."""
    tokens = line[1:].lower().split()
    scale, data_format, resistance = 1e9, "ma", 50.0
    parameter = "s"
    position = 0
    while position < len(tokens):
        token = tokens[position]
        if token in FREQUENCY_UNITS:
            scale = FREQUENCY_UNITS[token]
        elif token in DATA_FORMATS:
            data_format = token
        elif token in ("s", "y", "z", "g", "h"):
            parameter = token
        elif token == "r" and position + 1 < len(tokens):
            position += 1
            try:
                resistance = float(tokens[position])
            except ValueError:
                raise TouchstoneError(f"{where}: reference resistance {tokens[position]!r} is not a number")
        else:
            raise TouchstoneError(f"{where}: unknown option {token!r}")
        position += 1
    if parameter != "s":
        raise TouchstoneError(f"{where}: holds {parameter.upper()}-parameters, S-parameters are needed")
    return scale, data_format, resistance


def check_rows(path):
    """Frequencies (Hz) and reference resistance from the raw rows of a two-port file.

    Every row must hold exactly nine finite numbers and the frequency must rise
    from row to row.
    """
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: file not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise TouchstoneError(f"{path}: not a text file")

    options = None
    frequencies = []
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{number}"
        content = line.split("!", 1)[0].strip()
        if not content:
            continue

        # parse the option line
        if content.startswith("#"):
            if options is not None:
                raise TouchstoneError(f"{where}: second option line")
            options = parse_options(content, where)
            continue
        if options is None:
            raise TouchstoneError(f"{where}: data row ahead of the option line")

        # check the data row
        tokens = content.split()
        if len(tokens) != VALUES_PER_ROW:
            raise TouchstoneError(
                f"{where}: row has {len(tokens)} values, a two-port row has {VALUES_PER_ROW}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise TouchstoneError(f"{where}: row holds a value that is not a number")
        if not np.all(np.isfinite(values)):
            raise TouchstoneError(f"{where}: row holds a value that is not finite")
        frequencies.append(values[0] * options[0])

    if not frequencies:
        raise TouchstoneError(f"{path}: no data rows")

    # Check the line end too, because a row cut inside its last number still parses.
    if not text.endswith("\n"):
        raise TouchstoneError(f"{path}: last row has no line end, the file was cut short")

    frequencies = np.array(frequencies)
    falling = np.flatnonzero(np.diff(frequencies) <= 0)
    if falling.size:
        raise TouchstoneError(
            f"{path}: frequency does not rise after {frequencies[falling[0]]:.6g} Hz")
    return frequencies, options[2]


def read_s2p(path, z0=50.0):
    """Two-port network from a Touchstone v1 file, as a scikit-rf Network.

    Raises TouchstoneError for a file that is missing, truncated or garbled, or
    whose reference resistance is not z0.
    """
    frequencies, resistance = check_rows(path)
    if z0 is not None and not np.isclose(resistance, z0):
        raise TouchstoneError(f"{path}: reference resistance is {resistance:g} ohm, {z0:g} ohm expected")

    # pass on any scikit-rf failure with its own message
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"{path}: scikit-rf cannot read it ({type(error).__name__}: {error})")

    if network.nports != 2:
        raise TouchstoneError(f"{path}: {network.nports}-port data, two ports expected")
    if len(network.f) != len(frequencies) or not np.allclose(network.f, frequencies, rtol=1e-9):
        raise TouchstoneError(
            f"{path}: scikit-rf read {len(network.f)} frequencies from {len(frequencies)} rows")
    return network


def grid_index(frequencies, target, tolerance=1e3):
    """Index of the grid point at target (Hz); raises if there is none."""
    frequencies = np.asarray(frequencies)
    index = int(np.argmin(abs(frequencies - target)))
    if abs(frequencies[index] - target) > tolerance:
        raise TouchstoneError(
            f"no grid point at {target / 1e9:.4g} GHz (nearest {frequencies[index] / 1e9:.6g} GHz)")
    return index
