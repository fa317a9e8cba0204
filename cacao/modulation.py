# Modulated test signals

from typing import NamedTuple

import numpy as np
from scipy import optimize, signal

from .errors import MeasurementError

QAM16_LEVELS = np.array([-3.0, -1.0, 1.0, 3.0])
QAM16_POINTS = (QAM16_LEVELS[:, None] + 1j * QAM16_LEVELS[None, :]).ravel()

# scale search for the average output power
SCALE_STEP_DB = 0.5
SCALE_STEPS = 120
SCALE_START = 1e-6


def finite_array(values, name, dtype=float, dimensions=1, least=1):
    """values as a numpy array of dtype, refused when garbled, empty or not finite."""
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} cannot be read as numbers: {error}") from error
    if dimensions is not None and array.ndim != dimensions:
        raise MeasurementError(f"{name} must have {dimensions} dimension(s), has {array.ndim}")
    if array.size < least:
        raise MeasurementError(f"{name} holds {array.size} values, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def positive_count(value, name, least=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise MeasurementError(f"{name} must be an integer of at least {least}, got {value!r}")
    return int(value)


def positive_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} {value!r} is not a number") from error
    if not np.isfinite(number) or number <= 0:
        raise MeasurementError(f"{name} must be finite and positive, got {value!r}")
    return number


def qam16(count, seed):
    """count 16QAM symbols on the levels -3, -1, 1 and 3 of each axis, drawn with a seeded generator."""
    count = positive_count(count, "symbol count")
    generator = np.random.default_rng(seed)
    return QAM16_POINTS[generator.integers(0, QAM16_POINTS.size, size=count)]


def raised_cosine(rolloff, samples_per_symbol, span_symbols):
    """Taps of the raised-cosine pulse, 1 at the centre, span_symbols * samples_per_symbol + 1 long."""
    rolloff = float(rolloff)
    if not 0 <= rolloff <= 1:
        raise MeasurementError(f"roll-off {rolloff} lies outside 0 to 1")
    samples_per_symbol = positive_count(samples_per_symbol, "samples per symbol", 2)
    span_symbols = positive_count(span_symbols, "span", 2)
    if span_symbols * samples_per_symbol % 2:
        raise MeasurementError("span times samples per symbol must be even to put a tap at the centre")

    half = span_symbols * samples_per_symbol // 2
    time = np.arange(-half, half + 1) / samples_per_symbol
    denominator = 1 - (2 * rolloff * time) ** 2

    # replace the 0/0 at t = +-T/(2 rolloff) by its limit
    singular = np.isclose(denominator, 0, atol=1e-12)
    taps = np.sinc(time) * np.cos(np.pi * rolloff * time) / np.where(singular, 1, denominator)
    if rolloff > 0:
        taps[singular] = np.pi / 4 * np.sinc(1 / (2 * rolloff))
    return taps


def shape(symbols, taps, samples_per_symbol):
    """Symbols through the pulse taps, one sample in samples_per_symbol at each symbol centre.

    The convolution is circular, so the signal repeats after the last
    symbol and has no start or end transient to spread its spectrum.
    Sample k * samples_per_symbol is the centre of symbol k.
    """
    symbols = finite_array(symbols, "symbols", complex)
    taps = finite_array(taps, "taps", float, least=3)
    samples_per_symbol = positive_count(samples_per_symbol, "samples per symbol", 2)
    length = symbols.size * samples_per_symbol
    if taps.size % 2 == 0 or taps.size > length:
        raise MeasurementError(f"{taps.size} taps: an odd count no longer than the {length}-sample signal needed")

    # place the impulses and centre the taps on sample 0
    impulses = np.zeros(length, dtype=complex)
    impulses[::samples_per_symbol] = symbols
    kernel = np.zeros(length)
    centre = taps.size // 2
    kernel[:centre + 1] = taps[centre:]
    kernel[length - centre:] = taps[:centre]
    return np.fft.ifft(np.fft.fft(impulses) * np.fft.fft(kernel))


class Spectrum(NamedTuple):
    frequency: np.ndarray
    psd: np.ndarray


def power_spectrum(signal_values, sample_rate, segment):
    """Two-sided Welch density of a complex envelope, Hann window, centred on zero frequency.

    The density integrates to the mean square of the signal.
    """
    values = finite_array(signal_values, "signal", complex)
    sample_rate = positive_number(sample_rate, "sample rate")
    segment = positive_count(segment, "segment", 8)
    if values.size < segment:
        raise MeasurementError(f"signal of {values.size} samples is shorter than one {segment}-sample segment")
    frequency, psd = signal.welch(values, fs=sample_rate, window="hann", nperseg=segment,
                                  return_onesided=False, detrend=False, scaling="density")
    return Spectrum(np.fft.fftshift(frequency), np.fft.fftshift(psd))


def spectrum_grid(frequency, psd):
    frequency = finite_array(frequency, "frequency", float, least=2)
    psd = finite_array(psd, "power density", float)
    if psd.shape != frequency.shape:
        raise MeasurementError(f"{psd.size} densities for {frequency.size} frequencies")
    if np.any(psd < 0):
        raise MeasurementError("a power density is negative")
    step = np.diff(frequency)
    if step[0] <= 0 or not np.allclose(step, step[0], rtol=1e-6, atol=0):
        raise MeasurementError("frequencies must rise in equal steps")
    return frequency, psd, float(step[0])


def channel_power(frequency, psd, centre_hz, bandwidth_hz):
    """Power of the density over a channel, with the edge bins counted by the fraction inside."""
    frequency, psd, step = spectrum_grid(frequency, psd)
    bandwidth_hz = positive_number(bandwidth_hz, "bandwidth")
    low, high = centre_hz - bandwidth_hz / 2, centre_hz + bandwidth_hz / 2
    if low < frequency[0] - step / 2 or high > frequency[-1] + step / 2:
        raise MeasurementError(
            f"channel {low:.6g} to {high:.6g} Hz reaches beyond the spectrum "
            f"({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")
    overlap = np.clip(np.minimum(frequency + step / 2, high) - np.maximum(frequency - step / 2, low), 0, step)
    return float(np.sum(psd * overlap))


class Acpr(NamedTuple):
    worst_dbc: float
    lower_dbc: float
    upper_dbc: float


def acpr_dbc(frequency, psd, offset_hz, bandwidth_hz):
    """Adjacent-channel power of both sides against the main channel, and the worse side."""
    offset_hz = positive_number(offset_hz, "offset")
    main = channel_power(frequency, psd, 0.0, bandwidth_hz)
    if main <= 0:
        raise MeasurementError("no power in the main channel")
    with np.errstate(divide="ignore"):
        lower = 10 * np.log10(channel_power(frequency, psd, -offset_hz, bandwidth_hz) / main)
        upper = 10 * np.log10(channel_power(frequency, psd, offset_hz, bandwidth_hz) / main)
    return Acpr(float(max(lower, upper)), float(lower), float(upper))


def evm_pct(received_centres, symbols):
    """RMS error vector after the least-squares complex gain, in percent of the RMS symbol."""
    received = finite_array(received_centres, "received symbols", complex)
    symbols = finite_array(symbols, "symbols", complex)
    if received.shape != symbols.shape:
        raise MeasurementError(f"{received.size} received symbols for {symbols.size} sent")
    energy = np.vdot(symbols, symbols).real
    if energy == 0:
        raise MeasurementError("every sent symbol is zero")

    gain = np.vdot(symbols, received) / energy
    if gain == 0:
        raise MeasurementError("the received symbols carry nothing of the sent ones")
    error = received - gain * symbols
    return float(100 * np.sqrt(np.vdot(error, error).real / energy) / abs(gain))


def average_power_dbm(voltage, load_ohm):
    return 10 * np.log10(np.mean(np.abs(voltage) ** 2) / (2 * load_ohm) / 1e-3)


def checked_envelope(envelope, source, load_ohm):
    """Average output power (dBm) of envelope driven with source, refusing a bad response."""
    output = np.asarray(envelope(source))
    if output.shape != source.shape or not np.all(np.isfinite(output)):
        raise MeasurementError("the envelope returned values of the wrong shape or not finite")
    return output, average_power_dbm(output, load_ohm)


def source_scale(envelope, unit, average_output_dbm, load_ohm):
    """Scale of the unit-RMS source that gives average_output_dbm at the output."""
    def excess(log_scale):
        return checked_envelope(envelope, np.exp(log_scale) * unit, load_ohm)[1] - average_output_dbm

    # start from a small drive and the small-signal gain it shows
    low = np.log(SCALE_START)
    start = excess(low)
    if not np.isfinite(start) or start >= 0:
        raise MeasurementError(f"output lies {start:+.3f} dB from the target at the smallest drive")
    high = low - start / 20 * np.log(10)

    # step up until the output passes the target
    step = SCALE_STEP_DB / 20 * np.log(10)
    for _ in range(SCALE_STEPS):
        try:
            if excess(high) >= 0:
                break
        except MeasurementError as error:
            raise MeasurementError(
                f"{average_output_dbm:g} dBm average output is out of the envelope's reach: {error}") from error
        high += step
    else:
        raise MeasurementError(f"output never reaches {average_output_dbm:g} dBm average")
    return float(np.exp(optimize.brentq(excess, low, high, xtol=1e-12, rtol=1e-12, maxiter=200)))


class Regrowth(NamedTuple):
    frequency: np.ndarray
    input_psd: np.ndarray
    output_psd: np.ndarray
    input_acpr: Acpr
    output_acpr: Acpr
    evm_pct: float
    papr_db: float
    average_output_dbm: float
    source_peak: float


def qam_regrowth(envelope, average_output_dbm, symbol_rate=2e6, rolloff=0.35, symbols=4096,
                 samples_per_symbol=16, seed=2440, offset_hz=3e6, bandwidth_hz=2.7e6,
                 span_symbols=32, segment=2048, load_ohm=50.0):
    """Spectral regrowth and EVM of raised-cosine 16QAM through a complex-envelope model.

    envelope maps the source's complex envelope (V) to the output's (V).
    The source is scaled so that the average output power into load_ohm is
    average_output_dbm. Densities are in mW/Hz into load_ohm, and the input
    is scaled to the same average power as the output for comparison.
    """
    symbol_rate = positive_number(symbol_rate, "symbol rate")
    load_ohm = positive_number(load_ohm, "load")
    average_output_dbm = float(average_output_dbm)
    if not np.isfinite(average_output_dbm):
        raise MeasurementError("average output power is not finite")

    # build the shaped 16QAM source at unit RMS
    sent = qam16(symbols, seed)
    samples_per_symbol = positive_count(samples_per_symbol, "samples per symbol", 2)
    shaped = shape(sent, raised_cosine(rolloff, samples_per_symbol, span_symbols), samples_per_symbol)
    unit = shaped / np.sqrt(np.mean(np.abs(shaped) ** 2))

    # set the drive for the average output power
    scale = source_scale(envelope, unit, average_output_dbm, load_ohm)
    source = scale * unit
    output, reached_dbm = checked_envelope(envelope, source, load_ohm)
    reference = source * np.sqrt(np.mean(np.abs(output) ** 2) / np.mean(np.abs(source) ** 2))

    # measure spectra, ACPR and EVM
    sample_rate = symbol_rate * samples_per_symbol
    to_milliwatt = 1e3 / (2 * load_ohm)
    input_spectrum = power_spectrum(reference, sample_rate, segment)
    output_spectrum = power_spectrum(output, sample_rate, segment)
    input_psd = input_spectrum.psd * to_milliwatt
    output_psd = output_spectrum.psd * to_milliwatt
    frequency = input_spectrum.frequency
    papr = np.max(np.abs(source) ** 2) / np.mean(np.abs(source) ** 2)
    return Regrowth(
        frequency=frequency,
        input_psd=input_psd,
        output_psd=output_psd,
        input_acpr=acpr_dbc(frequency, input_psd, offset_hz, bandwidth_hz),
        output_acpr=acpr_dbc(frequency, output_psd, offset_hz, bandwidth_hz),
        evm_pct=evm_pct(output[::samples_per_symbol], sent),
        papr_db=float(10 * np.log10(papr)),
        average_output_dbm=float(reached_dbm),
        source_peak=float(np.max(np.abs(source))),
    )


class TwoTone(NamedTuple):
    worst_dbc: float
    lower_dbc: float
    upper_dbc: float
    tones: np.ndarray
    products: np.ndarray


def two_tone_im3_dbc(envelope, amplitude, spacing_hz, samples=256):
    """Third-order intermodulation of two equal tones, spacing_hz apart, through a memoryless envelope.

    Each tone has peak amplitude amplitude (V) in the source envelope. One
    period of the beat is sampled, so the tones fall on bins -1 and +1 and
    the products on bins -3 and +3. Each product is given in dBc against
    the output tone beside it, and tones and products are the complex output
    amplitudes at -1, +1 and -3, +3.
    """
    amplitude = positive_number(amplitude, "tone amplitude")
    spacing_hz = positive_number(spacing_hz, "tone spacing")
    samples = positive_count(samples, "samples", 16)
    time = np.arange(samples) * (2 / spacing_hz) / samples
    source = amplitude * 2 * np.cos(np.pi * spacing_hz * time)
    output = np.asarray(envelope(source.astype(complex)))
    if output.shape != source.shape or not np.all(np.isfinite(output)):
        raise MeasurementError("the envelope returned values of the wrong shape or not finite")

    # take the bins of one beat period
    bins = np.fft.fft(output) / samples
    tones = bins[[-1, 1]]
    products = bins[[-3, 3]]
    if np.any(tones == 0):
        raise MeasurementError("an output tone is zero")
    with np.errstate(divide="ignore"):
        lower, upper = 20 * np.log10(np.abs(products / tones))
    return TwoTone(float(max(lower, upper)), float(lower), float(upper), tones, products)
