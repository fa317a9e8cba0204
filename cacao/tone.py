# Tone and spectrum measurements

import numpy as np
from scipy.interpolate import CubicSpline

from .errors import MeasurementError
from .records import window_record

SAMPLES_PER_CYCLE = 128
MIN_POINTS_PER_CYCLE = 8
MAX_SPECTRUM_POINTS = 2 ** 20


def settled_window(time, frequency, cycles):
    """Start and stop of the last whole cycles of the record."""
    if cycles < 1 or int(cycles) != cycles:
        raise MeasurementError(f"cycle count {cycles} is not a positive whole number")
    stop = time[-1]
    start = stop - cycles / frequency
    if start < time[0]:
        raise MeasurementError(
            f"record of {(time[-1] - time[0]) * 1e9:.4g} ns is shorter than "
            f"{cycles} cycles at {frequency / 1e9:.4g} GHz")
    return start, stop


def resample(time, values, start, stop, count):
    """Values on count uniform points from start, spaced (stop - start) / count.

    The ngspice time points are not uniform, so a cubic spline through the
    points around the window is evaluated on the new grid.
    """
    grid = start + (stop - start) * np.arange(count) / count
    first = max(int(np.searchsorted(time, start)) - 3, 0)
    last = min(int(np.searchsorted(time, stop)) + 3, len(time))
    spline = CubicSpline(time[first:last], values[first:last])
    return grid, spline(grid)


def settled_samples(time, values, frequency, cycles):
    """Uniform samples over the last whole cycles, SAMPLES_PER_CYCLE per cycle."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start, stop = settled_window(time, frequency, cycles)

    # refuse a record too coarse to carry the harmonics
    points = np.count_nonzero((time >= start) & (time <= stop))
    if points < MIN_POINTS_PER_CYCLE * cycles:
        raise MeasurementError(
            f"only {points} time points in the last {cycles} cycles, "
            f"{MIN_POINTS_PER_CYCLE * cycles} needed")
    return resample(time, values, start, stop, int(cycles) * SAMPLES_PER_CYCLE)


def harmonics(time, values, frequency, cycles=8, order=3):
    """Complex peak amplitudes of DC (index 0) and harmonics 1 to order.

    Only the last whole cycles are used. The phase is referred to time zero,
    so values(t) = Re(sum of X[h] exp(j 2 pi h f t)).
    """
    grid, samples = settled_samples(time, values, frequency, cycles)
    amplitudes = np.empty(order + 1, dtype=complex)
    amplitudes[0] = samples.mean()
    for h in range(1, order + 1):
        amplitudes[h] = 2 * np.mean(samples * np.exp(-2j * np.pi * h * frequency * grid))
    return amplitudes


def cycle_average(time, values, frequency, cycles=8):
    """Average over the last whole cycles."""
    return float(settled_samples(time, values, frequency, cycles)[1].mean())


def cycle_peak(time, values, frequency, cycles=8):
    """Largest magnitude over the last whole cycles."""
    return float(np.max(abs(settled_samples(time, values, frequency, cycles)[1])))


def power_dbm(peak_volts, resistance=50.0):
    """Power of a tone of complex peak amplitude peak_volts into resistance, in dBm."""
    watts = abs(peak_volts) ** 2 / (2 * resistance)
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(watts / 1e-3))


def dbm50(peak_volts):
    """Tone power into 50 ohm, in dBm."""
    return power_dbm(peak_volts, 50.0)


def dbv(peak_volts):
    """Tone RMS voltage in dB relative to 1 V RMS."""
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(abs(peak_volts) / np.sqrt(2)))


def window_spectrum(time, values, start, stop):
    """Bin spacing (Hz) and Hann-weighted peak amplitudes of a window, DC removed."""
    time, values = window_record(time, values, start, stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 16:
        raise MeasurementError(f"only {np.count_nonzero(inside)} time points in the spectrum window")

    # resample and weight
    step = np.median(np.diff(time[inside]))
    count = int(min(np.ceil((stop - start) / step), MAX_SPECTRUM_POINTS))
    grid, samples = resample(time, values, start, stop, count)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft((samples - samples.mean()) * window)
    return 1 / (stop - start), 2 * abs(spectrum) / window.sum()


def largest_line(time, values, start, stop):
    """Frequency (Hz) and peak amplitude of the largest spectral line, DC excluded.

    The window is resampled at the median ngspice step and Hann weighted.
    """
    spacing, peaks = window_spectrum(time, values, start, stop)

    # Skip bins 0 and 1 because they hold the Hann main lobe of DC.
    line = 2 + int(np.argmax(peaks[2:]))
    return line * spacing, float(peaks[line])


def spurious_line(time, values, tone, start, stop, guard=3):
    """Frequency and peak amplitude of the largest line off DC and off every harmonic of tone.

    Bins within guard of DC or of a harmonic hold that line's Hann skirt and are skipped.
    """
    spacing, peaks = window_spectrum(time, values, start, stop)
    frequency = np.arange(peaks.size) * spacing
    nearest = np.round(frequency / tone) * tone
    away = np.abs(frequency - nearest) > guard * spacing
    if not away.any():
        raise MeasurementError("no bin lies away from the harmonics")
    line = int(np.flatnonzero(away)[np.argmax(peaks[away])])
    return float(frequency[line]), float(peaks[line])


def cycle_amplitudes(time, values, frequency, start, count):
    """Peak amplitude of the fundamental over each of count whole cycles from start."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if count < 1 or int(count) != count:
        raise MeasurementError(f"cycle count {count} is not a positive whole number")
    count = int(count)
    stop = start + count / frequency
    time, values = window_record(time, values, start, stop)

    # refuse a record too coarse to carry the tone
    points = np.count_nonzero((time >= start) & (time <= stop))
    if points < MIN_POINTS_PER_CYCLE * count:
        raise MeasurementError(
            f"only {points} time points in {count} cycles from {start * 1e9:.4g} ns, "
            f"{MIN_POINTS_PER_CYCLE * count} needed")

    # take one DFT bin per cycle
    grid, samples = resample(time, values, start, stop, count * SAMPLES_PER_CYCLE)
    rotation = np.exp(-2j * np.pi * np.arange(SAMPLES_PER_CYCLE) / SAMPLES_PER_CYCLE)
    return 2 * abs(samples.reshape(count, SAMPLES_PER_CYCLE) @ rotation) / SAMPLES_PER_CYCLE
