# Gain compression

from typing import NamedTuple

import numpy as np

from .errors import MeasurementError

# grid rules of the compression sweep
REFERENCE_MARGIN_DB = 20.0
POINT_STEP_DB = 0.5
OUTPUT_STEP_DB = 1.0
STEP_TOLERANCE_DB = 1e-6


class CompressionPoint(NamedTuple):
    input_dbm: float
    output_dbm: float
    gain_db: float


def sorted_levels(pin_dbm, *columns):
    """Drive levels in rising input power, with their columns in the same order."""
    pin = np.asarray(pin_dbm, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    if pin.ndim != 1 or pin.size < 2:
        raise MeasurementError(f"{pin.size} drive levels, at least 2 needed")
    if any(column.shape != pin.shape for column in columns):
        raise MeasurementError("every column must hold one value per drive level")
    if not all(np.all(np.isfinite(values)) for values in [pin, *columns]):
        raise MeasurementError("a drive level holds a value that is not finite")

    order = np.argsort(pin, kind="stable")
    pin = pin[order]
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("two drive levels have the same input power")
    return pin, [column[order] for column in columns]


def small_signal_gain(pin_dbm, pout_dbm, levels=1):
    """Average gain (dB) of the lowest drive levels."""
    pin, (pout,) = sorted_levels(pin_dbm, pout_dbm)
    return float(np.mean((pout - pin)[:levels]))


def compression_point(pin_dbm, pout_dbm, drop_db=1.0, levels=1,
                      reference_margin_db=REFERENCE_MARGIN_DB, max_step_db=POINT_STEP_DB):
    """Input and output power where the gain is drop_db below its small-signal value.

    pin_dbm is the available input power and pout_dbm the output power of each
    drive level. The small-signal gain is the average of the lowest levels. The
    point is interpolated linearly between the two levels that bracket it.

    The point is refused when the highest reference level lies less than
    reference_margin_db below it, because the reference is then already
    compressed, or when its bracketing levels lie more than max_step_db apart,
    because compression is not linear in dB between distant levels.
    """
    pin, (pout,) = sorted_levels(pin_dbm, pout_dbm)
    gain = pout - pin
    gain_ss = float(np.mean(gain[:levels]))
    compression = gain_ss - gain

    beyond = np.flatnonzero(compression >= drop_db)
    if beyond.size == 0:
        raise MeasurementError(
            f"gain never falls {drop_db:g} dB below {gain_ss:.3f} dB "
            f"(largest drop {compression.max():.3f} dB at {pin[-1]:.3g} dBm input)")
    upper = int(beyond[0])
    if upper < levels:
        raise MeasurementError("gain is already compressed within the small-signal levels")
    lower = upper - 1

    fraction = (drop_db - compression[lower]) / (compression[upper] - compression[lower])
    input_dbm = pin[lower] + fraction * (pin[upper] - pin[lower])

    # refuse a compressed reference or a coarse step
    margin = input_dbm - pin[levels - 1]
    if margin < reference_margin_db:
        raise MeasurementError(
            f"reference at {pin[levels - 1]:.3g} dBm input lies only {margin:.2f} dB below the "
            f"{drop_db:g} dB point at {input_dbm:.3f} dBm, at least {reference_margin_db:g} dB needed")
    step = pin[upper] - pin[lower]
    if step > max_step_db + STEP_TOLERANCE_DB:
        raise MeasurementError(
            f"the {drop_db:g} dB point at {input_dbm:.3f} dBm input lies between levels "
            f"{step:.3g} dB apart ({pin[lower]:.3g} and {pin[upper]:.3g} dBm), "
            f"at most {max_step_db:g} dB allowed")
    return CompressionPoint(float(input_dbm), float(input_dbm + gain_ss - drop_db), gain_ss)


def output_crossing(pin, pout, target_dbm, max_step_db=OUTPUT_STEP_DB):
    """Levels below and above the first rise of pout through target_dbm, and the fraction between.

    The crossing is refused when its bracketing levels lie more than
    max_step_db apart in input power.
    """
    if pout[0] > target_dbm:
        raise MeasurementError(f"lowest drive level is already above {target_dbm:g} dBm output")
    above = np.flatnonzero(pout >= target_dbm)
    if above.size == 0:
        raise MeasurementError(
            f"output never reaches {target_dbm:g} dBm (largest {pout.max():.3f} dBm)")
    upper = int(above[0])
    if upper == 0:
        return 0, 0, 0.0
    lower = upper - 1

    step = pin[upper] - pin[lower]
    if step > max_step_db + STEP_TOLERANCE_DB:
        raise MeasurementError(
            f"{target_dbm:g} dBm output lies between levels {step:.3g} dB apart "
            f"({pin[lower]:.3g} and {pin[upper]:.3g} dBm input), at most {max_step_db:g} dB allowed")
    return lower, upper, float((target_dbm - pout[lower]) / (pout[upper] - pout[lower]))


def value_at_output(pin_dbm, pout_dbm, values, target_dbm, max_step_db=OUTPUT_STEP_DB):
    """A per-level column read at an output power, by linear interpolation between levels."""
    pin, (pout, values) = sorted_levels(pin_dbm, pout_dbm, values)
    lower, upper, fraction = output_crossing(pin, pout, target_dbm, max_step_db)
    return float(values[lower] + fraction * (values[upper] - values[lower]))


def largest_up_to_output(pin_dbm, pout_dbm, values, target_dbm, max_step_db=OUTPUT_STEP_DB):
    """Largest value of a column from the lowest level up to an output power.

    The column is interpolated at the output power, and levels beyond it are
    left out.
    """
    pin, (pout, values) = sorted_levels(pin_dbm, pout_dbm, values)
    lower, upper, fraction = output_crossing(pin, pout, target_dbm, max_step_db)
    at_target = values[lower] + fraction * (values[upper] - values[lower])
    return float(np.max(np.append(values[:upper], at_target)))
