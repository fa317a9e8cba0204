# Compression point tests

import numpy as np
import pytest

from cacao.compression import compression_point, largest_up_to_output, value_at_output
from cacao.errors import MeasurementError

GAIN_DB = 12.0
PSAT_DBM = 10.0

# Rapp with p = 2 is 1 dB down where G Pin / Psat = sqrt(10^0.2 - 1) = 0.764783
OP1DB_DBM = 7.8354
IP1DB_DBM = -3.1646

# 1 dB gain drop of a Saleh amplifier, G Pin / (1 + b Pin)^2, at b Pin = 10^0.05 - 1
SALEH_KNEE = 10 ** 0.05 - 1


def rapp(pin_dbm, smoothness=2, gain_db=GAIN_DB, psat_dbm=PSAT_DBM):
    """Output power (dBm) of a Rapp amplifier, G Pin / (1 + (G Pin / Psat)^p)^(1/p)."""
    linear = 10 ** ((np.asarray(pin_dbm, dtype=float) + gain_db) / 10)
    saturation = 10 ** (psat_dbm / 10)
    return 10 * np.log10(linear / (1 + (linear / saturation) ** smoothness) ** (1 / smoothness))


def rapp_for_point(ip1db_dbm, smoothness, gain_db):
    """A Rapp curve with its 1 dB point at ip1db_dbm input."""
    knee = (10 ** (smoothness / 10) - 1) ** (1 / smoothness)
    psat_dbm = ip1db_dbm + gain_db - 10 * np.log10(knee)
    return lambda pin_dbm: rapp(pin_dbm, smoothness, gain_db, psat_dbm)


def saleh_for_point(ip1db_dbm, gain_db):
    """A Saleh curve with its 1 dB point at ip1db_dbm input."""
    scale = SALEH_KNEE / 10 ** (ip1db_dbm / 10)

    def curve(pin_dbm):
        pin_mw = 10 ** (np.asarray(pin_dbm, dtype=float) / 10)
        return gain_db + 10 * np.log10(pin_mw / (1 + scale * pin_mw) ** 2)
    return curve


def bench_levels(curve):
    """Input levels (dBm) that benches/p1db.sp runs on a curve, in the order it runs them.

    This follows the rule of the bench: the -40 dBm reference, 1 dB steps from
    -20 dBm until the level is at least -9 dBm, the output at least 3 dBm and
    the gain 1 dB down (or +5 dBm is passed), then 0.5 dB below the first
    compressed level, and 0.5 dB beyond each end of that step whose compression
    lies within 0.02 dB of 1 dB.
    """
    reference = float(curve(-40.0)) + 40.0
    levels = [-40.0]
    level, previous, crossed = -20.0, 0.0, None
    while True:
        levels.append(level)
        compression = reference - (float(curve(level)) - level)
        if crossed is None and compression >= 1:
            crossed, below, above = level, previous > 0.98, compression < 1.02
        previous = compression
        level += 1
        if (crossed is not None and level > -9 and float(curve(level - 1)) >= 3) or level > 5:
            break
    if crossed is not None:
        levels.append(crossed - 0.5)
        if below:
            levels.append(crossed - 1.5)
        if above:
            levels.append(crossed + 0.5)
    return np.array(levels)


def test_rapp_curve():
    pin = np.arange(-30, 5.01, 0.5)
    point = compression_point(pin, rapp(pin))
    print(f"Rapp p = 2: OP1dB {point.output_dbm:.4f} dBm, IP1dB {point.input_dbm:.4f} dBm, "
          f"gain {point.gain_db:.4f} dB")
    assert point.gain_db == pytest.approx(GAIN_DB, abs=1e-3), "small-signal gain"
    assert point.output_dbm == pytest.approx(OP1DB_DBM, abs=0.02), "output 1 dB point"
    assert point.input_dbm == pytest.approx(IP1DB_DBM, abs=0.02), "input 1 dB point"


# 1 dB points across the range the bench must cover, at the gain of the first
# circuit and near the specified floor, each with a 0.5 dB step around it
BENCH_CASES = [
    (ip1db, smoothness, gain)
    for ip1db, gain in [(-14.0, 19.0), (-12.7, 19.0), (-11.2, 19.0), (-9.6, 16.0),
                        (-7.3, 14.0), (-5.1, 12.0), (-3.0, 11.0)]
    for smoothness in (1, 2, 3)
]


def check_on_bench_levels(name, curve, ip1db, gain):
    """The extractor reads a known curve's 1 dB point within 0.05 dB on the bench's own levels."""
    levels = bench_levels(curve)
    point = compression_point(levels, curve(levels))
    print(f"{name}, gain {gain:g} dB, IP1dB {ip1db:g} dBm on {len(levels)} levels: "
          f"read {point.input_dbm:.4f} dBm in, {point.output_dbm:.4f} dBm out")
    assert point.gain_db == pytest.approx(gain, abs=0.01), "small-signal gain"
    assert point.input_dbm == pytest.approx(ip1db, abs=0.05), "input 1 dB point"
    assert point.output_dbm == pytest.approx(ip1db + gain - 1, abs=0.05), "output 1 dB point"


@pytest.mark.parametrize("ip1db, smoothness, gain", BENCH_CASES)
def test_rapp_on_bench_levels(ip1db, smoothness, gain):
    check_on_bench_levels(f"Rapp p = {smoothness}", rapp_for_point(ip1db, smoothness, gain), ip1db, gain)


@pytest.mark.parametrize("ip1db, gain", [(-14.0, 19.0), (-11.2, 19.0), (-8.4, 15.0), (-3.0, 11.0)])
def test_saleh_on_bench_levels(ip1db, gain):
    check_on_bench_levels("Saleh", saleh_for_point(ip1db, gain), ip1db, gain)


def test_point_on_a_grid_level():
    print("a 1 dB point within 0.02 dB of a grid level adds a 0.5 dB level on both sides of it")
    for ip1db in (-11.0, -10.995, -11.005):
        curve = rapp_for_point(ip1db, 2, 19.0)
        levels = bench_levels(curve)
        print(f"IP1dB {ip1db:g} dBm: 0.5 dB levels {levels[levels != np.round(levels)]}")
        assert -11.5 in levels and -10.5 in levels, f"levels around -11 dBm for {ip1db}"
        point = compression_point(levels, curve(levels))
        assert point.input_dbm == pytest.approx(ip1db, abs=0.05), "input 1 dB point"


def test_reverse_order():
    print("levels in falling input power give the same point")
    pin = np.arange(-30, 5.01, 0.5)
    forward = compression_point(pin, rapp(pin))
    backward = compression_point(pin[::-1], rapp(pin)[::-1])
    assert backward == pytest.approx(forward, abs=1e-12), "reversed levels"

    print("bench levels in their own order and in rising order give the same point")
    curve = saleh_for_point(-11.2, 19.0)
    levels = bench_levels(curve)
    assert not np.all(np.diff(levels) > 0), "the bench runs its 0.5 dB level last"
    rising = np.sort(levels)
    assert compression_point(levels, curve(levels)) == pytest.approx(
        compression_point(rising, curve(rising)), abs=1e-12), "bench order"


def test_reference_too_close_refused():
    print("a reference 19 dB below the 1 dB point is refused")
    curve = rapp_for_point(-11.0, 2, 19.0)
    levels = np.append(-30.0, np.arange(-20, -8.9, 0.5))
    with pytest.raises(MeasurementError, match="only 19.0"):
        compression_point(levels, curve(levels))

    print("the same grid with its reference at -31 dBm is accepted")
    levels[0] = -31.0
    point = compression_point(levels, curve(levels))
    assert point.input_dbm == pytest.approx(-11.0, abs=0.05), "input 1 dB point"


def test_coarse_step_refused():
    print("the bench levels without the 0.5 dB level leave a 1 dB step at the point, refused")
    curve = saleh_for_point(-11.2, 19.0)
    levels = bench_levels(curve)
    coarse = levels[levels != -11.5]
    assert len(coarse) == len(levels) - 1, "the bench adds -11.5 dBm"
    with pytest.raises(MeasurementError, match="1 dB apart"):
        compression_point(coarse, curve(coarse))

    print("the first bench grid, -24 to -4 dBm in 2 dB steps, is refused")
    grid = np.arange(-24, -3.9, 2.0)
    with pytest.raises(MeasurementError, match="at least 20 dB needed"):
        compression_point(grid, curve(grid))
    with pytest.raises(MeasurementError, match="2 dB apart"):
        compression_point(grid, curve(grid), reference_margin_db=0)


def test_linear_curve_never_compresses():
    print("a linear curve has no 1 dB point")
    pin = np.arange(-30, 5.01, 1.0)
    with pytest.raises(MeasurementError, match="never falls"):
        compression_point(pin, pin + GAIN_DB)


def test_repeated_level_refused():
    print("refusing two levels at the same input power")
    with pytest.raises(MeasurementError, match="same input power"):
        compression_point([-40, -10, -10, 0], [-28, 2, 2, 10])


def test_missing_or_garbled_levels_refused():
    print("refusing a curve with a missing or a non-finite level")
    curve = rapp_for_point(-11.2, 2, 19.0)
    levels = bench_levels(curve)
    with pytest.raises(MeasurementError, match="one value per drive level"):
        compression_point(levels, curve(levels)[:-1])
    spoiled = curve(levels)
    spoiled[5] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        compression_point(levels, spoiled)
    with pytest.raises(MeasurementError, match="at least 2 needed"):
        compression_point([-40], [-21])


def test_column_at_output():
    pin = [-40, -11, -10, -9]
    pout = [-28, 1.9, 3.7, 5.4]
    supply = [20, 21, 23, 26]
    print("supply read at 3 dBm output between 1.9 and 3.7 dBm")
    assert value_at_output(pin, pout, supply, 3.0) == pytest.approx(21 + 2 * 1.1 / 1.8), "interpolated"
    assert largest_up_to_output(pin, pout, supply, 3.0) == pytest.approx(21 + 2 * 1.1 / 1.8), "largest"
    assert largest_up_to_output(pin, pout, [30, 21, 23, 26], 3.0) == pytest.approx(30), "largest below"
    assert largest_up_to_output(pin[::-1], pout[::-1], [26, 23, 21, 30], 3.0) == pytest.approx(30), \
        "largest below, levels in falling order"

    print("refusing 6 dBm output, which is never reached")
    with pytest.raises(MeasurementError, match="never reaches"):
        value_at_output(pin, pout, supply, 6.0)

    print("refusing 3 dBm output between levels 2 dB apart")
    with pytest.raises(MeasurementError, match="2 dB apart"):
        value_at_output([-40, -11, -9], [-28, 1.9, 5.4], [20, 21, 26], 3.0)
    with pytest.raises(MeasurementError, match="2 dB apart"):
        largest_up_to_output([-40, -11, -9], [-28, 1.9, 5.4], [20, 21, 26], 3.0)
