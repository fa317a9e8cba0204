# Modulation and spectrum tests

import numpy as np
import pytest

from cacao.envelope import Compression
from cacao.errors import MeasurementError
from cacao.modulation import (QAM16_POINTS, acpr_dbc, channel_power, evm_pct, power_spectrum, qam16,
                              qam_regrowth, raised_cosine, shape, two_tone_im3_dbc)

SAMPLES_PER_SYMBOL = 16


def test_qam16_points_and_seed():
    print("16QAM: average power of the 16 points and a reproducible draw")
    assert QAM16_POINTS.size == 16 and np.unique(QAM16_POINTS).size == 16
    assert np.mean(QAM16_POINTS.real ** 2 + QAM16_POINTS.imag ** 2) == 10.0
    assert set(np.unique(QAM16_POINTS.real)) == {-3.0, -1.0, 1.0, 3.0}

    drawn = qam16(20000, 2440)
    assert np.array_equal(drawn, qam16(20000, 2440)), "same seed, same symbols"
    assert not np.array_equal(drawn, qam16(20000, 2441)), "another seed, other symbols"
    assert np.all(np.isin(drawn, QAM16_POINTS))
    assert np.mean(np.abs(drawn) ** 2) == pytest.approx(10.0, rel=0.02)
    with pytest.raises(MeasurementError):
        qam16(0, 1)
    with pytest.raises(MeasurementError):
        qam16("many", 1)


@pytest.mark.parametrize("rolloff", [0.35, 0.25, 0.5, 1.0])
def test_raised_cosine_has_no_isi(rolloff):
    taps = raised_cosine(rolloff, SAMPLES_PER_SYMBOL, 32)
    centre = taps.size // 2
    others = np.delete(taps[centre % SAMPLES_PER_SYMBOL::SAMPLES_PER_SYMBOL], centre // SAMPLES_PER_SYMBOL)
    print(f"roll-off {rolloff}: {taps.size} taps, sum {taps.sum():.5f}, largest other centre {np.max(np.abs(others)):.1e}")
    assert taps.size == 32 * SAMPLES_PER_SYMBOL + 1
    assert taps[centre] == 1.0 and np.argmax(taps) == centre
    assert np.max(np.abs(others)) < 1e-12, "zero ISI at the other symbol centres"
    assert taps.sum() == pytest.approx(SAMPLES_PER_SYMBOL, rel=1e-3), "DC gain of one symbol period"
    assert np.all(np.isfinite(taps))
    assert np.allclose(taps, taps[::-1], atol=1e-15)


def test_raised_cosine_singular_tap():
    # at roll-off 0.8 the 0/0 lies at t = 0.625 T, which is sample 10 of 16
    rolloff, time = 0.8, 0.625
    taps = raised_cosine(rolloff, SAMPLES_PER_SYMBOL, 8)
    singular = taps[taps.size // 2 + round(time * SAMPLES_PER_SYMBOL)]
    nearby = [np.sinc(t) * np.cos(np.pi * rolloff * t) / (1 - (2 * rolloff * t) ** 2) for t in (time - 1e-6, time + 1e-6)]
    print(f"tap at t = 0.625 T: {singular:.8f}, beside it {nearby[0]:.8f} and {nearby[1]:.8f}")
    assert abs(singular) > 0.1
    assert singular == pytest.approx(np.mean(nearby), abs=1e-6)
    assert np.all(np.isfinite(taps))


def test_shape_puts_each_symbol_at_its_centre():
    symbols = qam16(64, 5)
    signal = shape(symbols, raised_cosine(0.35, SAMPLES_PER_SYMBOL, 16), SAMPLES_PER_SYMBOL)
    print(f"{symbols.size} symbols, largest error at the centres "
          f"{np.max(np.abs(signal[::SAMPLES_PER_SYMBOL] - symbols)):.1e}")
    assert signal.size == symbols.size * SAMPLES_PER_SYMBOL
    assert np.allclose(signal[::SAMPLES_PER_SYMBOL], symbols, atol=1e-12)

    # one symbol gives the pulse itself, centred on its sample and wrapped at the ends
    impulse = np.zeros(64, dtype=complex)
    impulse[3] = 1
    taps = raised_cosine(0.35, SAMPLES_PER_SYMBOL, 16)
    pulse = shape(impulse, taps, SAMPLES_PER_SYMBOL)
    start = 3 * SAMPLES_PER_SYMBOL - taps.size // 2
    assert np.allclose(np.roll(pulse, -start)[:taps.size], taps, atol=1e-12), "pulse alignment"


def test_power_spectrum_of_a_tone():
    rate, tone, amplitude = 32e6, 2e6, 0.3
    time = np.arange(65536) / rate
    spectrum = power_spectrum(amplitude * np.exp(2j * np.pi * tone * time), rate, 2048)
    step = spectrum.frequency[1] - spectrum.frequency[0]
    peak = spectrum.frequency[np.argmax(spectrum.psd)]
    print(f"tone at +{tone / 1e6:g} MHz: peak at {peak / 1e6:g} MHz, power {np.sum(spectrum.psd) * step:.6f} V^2")
    assert peak == pytest.approx(tone), "a positive tone lies at positive frequency"
    assert np.sum(spectrum.psd) * step == pytest.approx(amplitude ** 2, rel=1e-6)
    assert spectrum.frequency[0] == pytest.approx(-rate / 2) and np.all(np.diff(spectrum.frequency) > 0)
    assert channel_power(spectrum.frequency, spectrum.psd, tone, 0.2e6) == pytest.approx(amplitude ** 2, rel=1e-3)
    assert channel_power(spectrum.frequency, spectrum.psd, -tone, 0.2e6) < 1e-8 * amplitude ** 2


def test_channel_power_counts_edge_bins_by_fraction():
    frequency = np.arange(-50, 50) * 1e3
    psd = np.full(frequency.size, 2e-9)
    print("flat density over 12.5 kHz, a channel with edges inside bins")
    assert channel_power(frequency, psd, 1.2e3, 12.5e3) == pytest.approx(2e-9 * 12.5e3, rel=1e-12)
    with pytest.raises(MeasurementError, match="beyond"):
        channel_power(frequency, psd, 45e3, 12.5e3)


def sided_spectrum(lower, upper):
    """Flat density of 1 in the main channel and the given densities in the adjacent ones."""
    frequency = np.arange(-1000, 1000) * 1e4
    psd = np.full(frequency.size, 1e-12)
    psd[np.abs(frequency) <= 1.3e6] = 1.0
    psd[np.abs(frequency + 3e6) <= 1.3e6] = lower
    psd[np.abs(frequency - 3e6) <= 1.3e6] = upper
    return frequency, psd


@pytest.mark.parametrize("lower, upper, worst", [(1e-3, 1e-4, "lower"), (1e-4, 1e-3, "upper")])
def test_acpr_picks_the_worse_side(lower, upper, worst):
    frequency, psd = sided_spectrum(lower, upper)
    acpr = acpr_dbc(frequency, psd, 3e6, 2.7e6)
    print(f"lower {acpr.lower_dbc:.3f} dBc, upper {acpr.upper_dbc:.3f} dBc, worst {acpr.worst_dbc:.3f} dBc")
    assert acpr.lower_dbc == pytest.approx(10 * np.log10(lower), abs=0.01)
    assert acpr.upper_dbc == pytest.approx(10 * np.log10(upper), abs=0.01)
    assert acpr.worst_dbc == pytest.approx(-30.0, abs=0.01)
    assert acpr.worst_dbc == getattr(acpr, f"{worst}_dbc")


def test_evm_after_the_best_gain():
    symbols = qam16(1000, 11)
    rng = np.random.default_rng(3)
    noise = rng.normal(size=1000) + 1j * rng.normal(size=1000)

    # remove the part of the error that a gain would absorb
    error = noise - np.vdot(symbols, noise) / np.vdot(symbols, symbols) * symbols
    error *= 0.05 * np.sqrt(np.mean(np.abs(symbols) ** 2) / np.mean(np.abs(error) ** 2))
    gain = 0.7 * np.exp(1.3j)
    evm = evm_pct(gain * (symbols + error), symbols)
    print(f"5 % error vector under a gain of 0.7 at 1.3 rad: EVM {evm:.6f} %")
    assert evm == pytest.approx(5.0, rel=1e-9)
    assert evm_pct(symbols * 1e-3j, symbols) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        evm_pct(symbols[:-1], symbols)
    with pytest.raises(MeasurementError):
        evm_pct(np.zeros(1000), symbols)


def test_linear_model_adds_no_regrowth():
    result = qam_regrowth(lambda source: (3 - 1j) * source, 3.0)
    print(f"linear: ACPR in {result.input_acpr.worst_dbc:.2f} dBc, out {result.output_acpr.worst_dbc:.2f} dBc, "
          f"EVM {result.evm_pct:.2e} %, PAPR {result.papr_db:.2f} dB")
    assert result.average_output_dbm == pytest.approx(3.0, abs=1e-6)
    assert result.output_acpr.worst_dbc == pytest.approx(result.input_acpr.worst_dbc, abs=0.05)
    assert result.evm_pct < 0.01
    assert result.input_acpr.worst_dbc < -80, "the filter itself leaks little"
    assert 4 < result.papr_db < 9
    assert np.sum(result.output_psd) * (result.frequency[1] - result.frequency[0]) == pytest.approx(
        10 ** 0.3, rel=0.02), "output density integrates to 3 dBm"
    assert np.allclose(result.input_psd, result.output_psd, rtol=1e-9, atol=0)


def test_cubic_regrowth_rises_two_db_per_db():
    def cubic(source):
        return 4 * source * (1 - 10 * np.abs(source) ** 2)

    low = qam_regrowth(cubic, -15.0)
    high = qam_regrowth(cubic, -10.0)
    slope = (high.output_acpr.worst_dbc - low.output_acpr.worst_dbc) / 5
    print(f"cubic: ACPR {low.output_acpr.worst_dbc:.2f} dBc at -15 dBm, {high.output_acpr.worst_dbc:.2f} dBc "
          f"at -10 dBm, slope {slope:.3f} dB/dB, EVM {low.evm_pct:.3f} % and {high.evm_pct:.3f} %")
    assert slope == pytest.approx(2.0, abs=0.05)
    assert low.output_acpr.worst_dbc > low.input_acpr.worst_dbc + 10
    assert high.evm_pct == pytest.approx(low.evm_pct * 10 ** 0.5, rel=0.05)


def test_regrowth_out_of_reach_refused():
    core = Compression(a0=1.0, p=2.0, alpha=0.0, beta=0.0, limit=1.0)
    print("a target beyond the model's sweep and a broken envelope are refused")
    with pytest.raises(MeasurementError, match="reach"):
        qam_regrowth(lambda source: 2 * source * core(np.abs(source)), 10.0)
    with pytest.raises(MeasurementError):
        qam_regrowth(lambda source: source[:10], 0.0)
    with pytest.raises(MeasurementError):
        qam_regrowth(lambda source: source * np.nan, 0.0)


@pytest.mark.parametrize("a3", [-0.5, 0.5, 0.5j])
def test_two_tone_cubic(a3):
    a1, amplitude = 10 * np.exp(0.4j), 0.3
    result = two_tone_im3_dbc(lambda x: a1 * x + 0.75 * a3 * np.abs(x) ** 2 * x, amplitude, 1e6)
    product = 0.75 * abs(a3) * amplitude ** 3
    tone = abs(a1 * amplitude + 2.25 * a3 * amplitude ** 3)
    expected = 20 * np.log10(product / tone)
    print(f"a3 = {a3}: IM3 {result.worst_dbc:.4f} dBc, closed form {expected:.4f} dBc")
    assert np.allclose(np.abs(result.products), product, rtol=1e-9), "IM3 amplitude"
    assert np.allclose(np.abs(result.tones), tone, rtol=1e-9), "fundamental amplitude"
    assert result.lower_dbc == pytest.approx(expected, abs=0.05)
    assert result.upper_dbc == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("call", [
    lambda: power_spectrum([1, 2, np.nan] * 100, 1e6, 16),
    lambda: power_spectrum(np.ones(10), 1e6, 16),
    lambda: power_spectrum("noise", 1e6, 16),
    lambda: channel_power([0, 1, 2], [1, 1], 1, 1),
    lambda: channel_power([0, 1, 3], [1, 1, 1], 1, 1),
    lambda: acpr_dbc([0, 1, 2], [1, np.inf, 1], 1, 1),
    lambda: evm_pct([1, "x"], [1, 1]),
    lambda: evm_pct([], []),
    lambda: shape([1, np.nan], raised_cosine(0.35, 4, 4), 4),
    lambda: shape(qam16(8, 1), [1.0, 2.0], 4),
    lambda: raised_cosine(1.5, 4, 4),
    lambda: raised_cosine(0.35, 3, 3),
], ids=["nan signal", "short signal", "text signal", "short density", "uneven grid", "infinite density",
        "text symbol", "no symbols", "nan symbol", "even taps", "roll-off above 1", "odd span"])
def test_garbled_inputs_refused(call):
    with pytest.raises(MeasurementError):
        call()
