# Tone, spectrum and record tests

from pathlib import Path

import numpy as np
import pytest

from cacao.errors import MeasurementError
from cacao.records import read_wrdata
from cacao.tone import (cycle_amplitudes, cycle_average, dbm50, dbv, harmonics, largest_line, power_dbm,
                        spurious_line)

CASES = Path(__file__).resolve().parent / "cases"
TONE_HZ = 2.44e9
PERIOD = 1 / TONE_HZ


def uneven_time(stop, step, seed):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, size=int(2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def test_tone_power_and_phase():
    # -10 dBm into 50 ohm is 0.1 V peak
    time = uneven_time(12 * PERIOD, PERIOD / 40, seed=1)
    omega = 2 * np.pi * TONE_HZ
    envelope = np.clip(time / (3 * PERIOD), 0, 1)
    values = 0.3 + envelope * (0.1 * np.cos(omega * time + 0.6) + 0.01 * np.cos(2 * omega * time - 1.1))
    amplitudes = harmonics(time, values, TONE_HZ, cycles=8, order=3)

    print(f"fundamental {power_dbm(amplitudes[1]):.4f} dBm, expected -10 dBm")
    assert power_dbm(amplitudes[1], 50) == pytest.approx(-10.0, abs=0.01), "fundamental power"
    print(f"fundamental phase {np.angle(amplitudes[1]):.4f} rad, expected 0.6 rad")
    assert np.angle(amplitudes[1]) == pytest.approx(0.6, abs=0.01), "fundamental phase"
    print(f"second harmonic {abs(amplitudes[2]):.5f} V at {np.angle(amplitudes[2]):.4f} rad")
    assert abs(amplitudes[2]) == pytest.approx(0.01, rel=0.01), "second harmonic amplitude"
    assert np.angle(amplitudes[2]) == pytest.approx(-1.1, abs=0.01), "second harmonic phase"
    assert abs(amplitudes[3]) < 1e-4, "no third harmonic was put in"
    assert amplitudes[0].real == pytest.approx(0.3, abs=1e-4), "DC offset"
    assert cycle_average(time, values, TONE_HZ, 8) == pytest.approx(0.3, abs=1e-4), "cycle average"

    print("into 100 ohm the same tone is 3 dB lower")
    assert power_dbm(amplitudes[1], 100) == pytest.approx(-13.0103, abs=0.01), "power into 100 ohm"


def test_record_too_short():
    print("refusing 8 cycles from a record of 6")
    time = uneven_time(6 * PERIOD, PERIOD / 40, seed=2)
    with pytest.raises(MeasurementError, match="shorter than 8 cycles"):
        harmonics(time, np.sin(2 * np.pi * TONE_HZ * time), TONE_HZ, cycles=8)


def test_cycle_amplitudes():
    print("a tone that doubles at cycle 5 and halves at cycle 8, with offset and third harmonic")
    time = uneven_time(12 * PERIOD, PERIOD / 40, seed=3)
    omega = 2 * np.pi * TONE_HZ
    amplitude = np.select([time < 5 * PERIOD, time < 8 * PERIOD], [0.2, 0.4], 0.1)
    values = 0.5 + amplitude * (np.sin(omega * time) + 0.1 * np.sin(3 * omega * time))
    found = cycle_amplitudes(time, values, TONE_HZ, 2 * PERIOD, 8)
    print(f"amplitudes {np.round(found, 4)}")
    expected = [0.2, 0.2, 0.2, 0.4, 0.4, 0.4, 0.1, 0.1]
    assert found == pytest.approx(expected, abs=2e-3), "one amplitude per cycle"

    print("refusing cycles past the end of the record and a record too coarse")
    with pytest.raises(MeasurementError, match="not inside the record"):
        cycle_amplitudes(time, values, TONE_HZ, 5 * PERIOD, 8)
    coarse = np.linspace(0, 12 * PERIOD, 50)
    with pytest.raises(MeasurementError, match="time points in 8 cycles"):
        cycle_amplitudes(coarse, np.sin(omega * coarse), TONE_HZ, 2 * PERIOD, 8)


def test_largest_line():
    # 1 mV peak is -50 dBm into 50 ohm, placed on a bin of the 400 ns window
    time = uneven_time(500e-9, 0.25e-9, seed=3)
    values = 1.2 + 1e-3 * np.cos(2 * np.pi * 300e6 * time + 0.4)
    frequency, peak = largest_line(time, values, 100e-9, 500e-9)
    print(f"largest line {dbm50(peak):.3f} dBm at {frequency / 1e6:.2f} MHz beside 1.2 V DC")
    assert frequency == pytest.approx(300e6), "line frequency"
    assert dbm50(peak) == pytest.approx(-50.0, abs=0.05), "line power into 50 ohm"
    assert dbv(peak) == pytest.approx(-63.01, abs=0.05), "line RMS voltage"


@pytest.mark.parametrize("spur, other", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_spurious_line(spur, other):
    # carrier and its harmonics far above two lines off them, over 195 whole cycles
    # The step is near the 2 ps of the benches, where the spline adds no lines of its own.
    time = uneven_time(100e-9, 0.004e-9, seed=4)
    start, stop = 100e-9 - 195 / TONE_HZ, 100e-9
    spacing = 1 / (stop - start)
    first, second = 90 * spacing, 300 * spacing
    values = (0.5 + np.cos(2 * np.pi * TONE_HZ * time) + 0.2 * np.cos(4 * np.pi * TONE_HZ * time)
              + spur * np.cos(2 * np.pi * first * time) + other * np.cos(2 * np.pi * second * time))
    frequency, peak = spurious_line(time, values, TONE_HZ, start, stop)
    expected = (first, spur) if spur > other else (second, other)
    print(f"largest line off the harmonics {peak * 1e3:.4f} mV at {frequency / 1e6:.2f} MHz")
    assert frequency == pytest.approx(expected[0]), "the larger of the two off-harmonic lines"
    assert peak == pytest.approx(expected[1], rel=0.02), "its amplitude, not the carrier's skirt"


def test_reads_wrdata():
    print("reading a small wrdata record")
    record = read_wrdata(CASES / "waveform" / "good.txt", required=["v(rf_out)"])
    assert list(record) == ["time", "v(rf_out)"], f"columns {list(record)}"
    assert len(record["time"]) == 11, "row count"
    assert record["time"][-1] == pytest.approx(2e-9), "last time point"


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "not found"),
    ("missing_value.txt", "1 values for 2 columns"),
    ("garbled.txt", "not a number"),
    ("nan.txt", "not finite"),
    ("no_header.txt", "name the vectors"),
    ("header_only.txt", "0 rows"),
])
def test_refuses_broken_record(name, message):
    print(f"refusing {name}")
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / "waveform" / name)


def test_refuses_missing_column():
    print("refusing a record without v(rf_out)")
    with pytest.raises(MeasurementError, match="no column vcm"):
        read_wrdata(CASES / "waveform" / "good.txt", required=["vcm"])
