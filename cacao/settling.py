# Window averages and settling

from typing import NamedTuple

import numpy as np

from .errors import MeasurementError
from .records import window_record


class Settling(NamedTuple):
    time: float
    settled: bool
    final: float


def window_average(time, values, start, stop):
    """Time average from start to stop, trapezoidal over the ngspice points."""
    time, values = window_record(time, values, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def settle_time(time, values, edge, final_window, tolerance=0.02):
    """Time after edge until values stay within tolerance of their final value.

    The final value is the average over the last final_window seconds. The
    crossing into the band is interpolated between time points. A record that
    ends outside the band gives the record length past the edge and
    settled = False.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if edge >= time[-1] - final_window:
        raise MeasurementError(
            f"record ends {(time[-1] - edge) * 1e9:.4g} ns after the edge, "
            f"the final value needs {final_window * 1e9:.4g} ns")
    final = window_average(time, values, time[-1] - final_window, time[-1])
    band = tolerance * abs(final)

    after = time >= edge
    excess = abs(values[after] - final) - band
    times = time[after]
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return Settling(0.0, True, final)
    last = int(outside[-1])
    if last == len(times) - 1:
        return Settling(float(times[-1] - edge), False, final)

    crossing = times[last] + (times[last + 1] - times[last]) * excess[last] / (excess[last] - excess[last + 1])
    return Settling(float(crossing - edge), True, final)


def recovery_time(amplitudes, reference, period, tolerance_db, settled_cycles):
    """Time from the first cycle until the amplitudes stay within tolerance_db of reference.

    amplitudes holds one value per whole cycle of length period. The time is
    the end of the last cycle outside the tolerance, or 0 when none is. The
    last settled_cycles cycles must all lie inside it, to show that the
    amplitude stays there.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < settled_cycles or reference <= 0 or np.any(amplitudes <= 0):
        raise MeasurementError(
            f"{amplitudes.size} cycles of positive amplitude needed, at least {settled_cycles} asked")
    deviation = abs(20 * np.log10(amplitudes / reference))
    outside = np.flatnonzero(deviation > tolerance_db)
    if outside.size == 0:
        return 0.0
    if outside[-1] >= amplitudes.size - settled_cycles:
        raise MeasurementError(
            f"amplitude is still {deviation[outside[-1]]:.3f} dB from its reference in cycle "
            f"{outside[-1] + 1} of {amplitudes.size}, within the last {settled_cycles}")
    return float((outside[-1] + 1) * period)
