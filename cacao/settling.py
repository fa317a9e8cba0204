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
