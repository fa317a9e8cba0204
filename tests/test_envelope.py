# Complex-envelope model tests

import numpy as np
import pytest
import skrf

from cacao.compression import compression_point
from cacao.envelope import Compression, DriverModel, fit_compression, rapp_gain_db, saleh_phase
from cacao.errors import MeasurementError
from cacao.network import Composition

CARRIER_HZ = 2.44e9
S21 = 4.0 * np.exp(0.5j)
S12 = 0.01 * np.exp(-1.1j)
GATE_TRANSFER = 2.0 * np.exp(-0.3j)
LINEAR = Compression(a0=np.inf, p=np.nan, alpha=0.0, beta=0.0, limit=10.0)


def flat_composition(s21=S21, gate_transfer=GATE_TRANSFER):
    """A two-port on a one-point grid with a hand-set gate transfer."""
    frequency = np.array([CARRIER_HZ])
    s = np.array([[[0.1, S12], [s21, 0.2]]], dtype=complex)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50.0)
    return Composition(frequency, network, np.array([gate_transfer]), 50.0)


def one_db_amplitude(a0, p):
    """Drive amplitude at which a Rapp gain is 1 dB down."""
    return a0 * (10 ** (p / 10) - 1) ** (1 / (2 * p))


def available_dbm(source_amplitude):
    return 10 * np.log10(source_amplitude ** 2 / (8 * 50) / 1e-3)


def one_db_point(model):
    """Input 1 dB point read from the model's curve on a 0.25 dB grid."""
    grid = np.arange(model.drive_limit_dbm - 60, model.drive_limit_dbm, 0.25)
    curve = model.curve(grid)
    return compression_point(curve.pin_dbm, curve.pout_dbm)


def synthetic_sweep(a0, p, alpha, beta, amplitude, small_signal=3 - 2j):
    compression = 10 ** (rapp_gain_db(amplitude, a0, p) / 20) * np.exp(1j * saleh_phase(amplitude, alpha, beta))
    return small_signal * compression


@pytest.mark.parametrize("a0, p", [(0.8, 2.0), (1.5, 1.2), (0.4, 3.5)])
def test_rapp_core_one_db_point(a0, p):
    core = Compression(a0=a0, p=p, alpha=0.0, beta=0.0, limit=4 * a0)
    model = DriverModel(flat_composition(), LINEAR, core)
    point = one_db_point(model)

    # the core sees |T_gate| |Vs|
    expected = available_dbm(one_db_amplitude(a0, p) / abs(GATE_TRANSFER))
    print(f"core A0 = {a0} V, p = {p}: IP1dB {point.input_dbm:.4f} dBm, closed form {expected:.4f} dBm")
    assert point.gain_db == pytest.approx(20 * np.log10(abs(S21)), abs=1e-4), "small-signal gain"
    assert point.input_dbm == pytest.approx(expected, abs=0.02), "input 1 dB point"
    assert point.output_dbm == pytest.approx(expected + 20 * np.log10(abs(S21)) - 1, abs=0.02), "output 1 dB point"

    # twice the knee moves the point by 6.02 dB
    doubled = DriverModel(flat_composition(), LINEAR, core._replace(a0=2 * a0, limit=8 * a0))
    shift = one_db_point(doubled).input_dbm - point.input_dbm
    assert shift == pytest.approx(20 * np.log10(2), abs=0.02), "a factor of 2 in A0"


def test_rapp_balun_one_db_point():
    balun = Compression(a0=0.3, p=2.0, alpha=0.0, beta=0.0, limit=1.0)
    core = Compression(a0=np.inf, p=np.nan, alpha=0.0, beta=0.0, limit=10.0)
    model = DriverModel(flat_composition(), balun, core)
    point = one_db_point(model)

    # the balun sees the open-circuit source amplitude itself
    expected = available_dbm(one_db_amplitude(0.3, 2.0))
    print(f"balun A0 = 0.3 V: IP1dB {point.input_dbm:.4f} dBm, closed form {expected:.4f} dBm")
    assert point.input_dbm == pytest.approx(expected, abs=0.02), "balun 1 dB point"


def test_small_signal_levels_and_phase():
    alpha, beta = 0.2, 0.5
    core = Compression(a0=1.0, p=2.0, alpha=alpha, beta=beta, limit=3.0)
    model = DriverModel(flat_composition(), LINEAR, core)
    print(f"gain {model.gain_ss_db:.4f} dB, S12 {model.s12_db:.4f} dB, limit {model.drive_limit_dbm:.4f} dBm")
    assert model.gain_ss_db == pytest.approx(20 * np.log10(4), abs=1e-12)
    assert model.s12_db == pytest.approx(-40, abs=1e-12)
    assert model.gain_db(-60.0) == pytest.approx(model.gain_ss_db, abs=1e-6), "transducer gain"

    # 0 dBm available from 50 ohm is 0.6325 V peak open-circuit
    assert model.source_amplitude(0.0) == pytest.approx(np.sqrt(0.4), rel=1e-12)
    assert abs(model.gate(model.source_amplitude(-60.0))) == pytest.approx(
        abs(GATE_TRANSFER) * np.sqrt(0.4e-6), rel=1e-9), "gate amplitude"
    assert model.pout_dbm(-60.0) == pytest.approx(-60 + model.gain_ss_db, abs=1e-6), "output into 50 ohm"

    # AM-PM follows the gate amplitude with its sign
    gate = 1.2
    pin = available_dbm(gate / abs(GATE_TRANSFER))
    expected = np.degrees(alpha * gate ** 2 / (1 + beta * gate ** 2))
    assert model.phase_deg(pin) == pytest.approx(expected, abs=1e-9), "AM-PM"
    mirrored = DriverModel(flat_composition(), LINEAR, core._replace(alpha=-alpha))
    assert mirrored.phase_deg(pin) == pytest.approx(-expected, abs=1e-9), "AM-PM sign"
    assert model.envelope(np.array([0.1, 0.1j]))[1] == pytest.approx(1j * model.envelope(0.1), rel=1e-12)


def test_drive_for_output():
    core = Compression(a0=1.0, p=2.0, alpha=0.1, beta=0.2, limit=3.0)
    model = DriverModel(flat_composition(), LINEAR, core)
    drive = model.drive_for_output(3.0)
    print(f"3 dBm output needs {drive:.4f} dBm available input")
    assert model.pout_dbm(drive) == pytest.approx(3.0, abs=1e-6)
    with pytest.raises(MeasurementError, match="out of reach"):
        model.drive_for_output(30.0)
    with pytest.raises(MeasurementError):
        model.drive_for_output(np.nan)


def test_range_of_the_sweeps_refused():
    core = Compression(a0=1.0, p=2.0, alpha=0.0, beta=0.0, limit=3.0)
    model = DriverModel(flat_composition(), LINEAR, core)
    print(f"source limit {model.source_limit:.4f} V: the core's 3 V over |T_gate| = 2")
    assert model.source_limit == pytest.approx(1.5, rel=1e-9)
    with pytest.raises(MeasurementError, match="beyond the sweep"):
        model.output(1.6)
    with pytest.raises(MeasurementError, match="beyond the sweep"):
        model.pout_dbm(model.drive_limit_dbm + 0.1)
    with pytest.raises(MeasurementError):
        model.output(np.array([0.1, np.nan]))
    with pytest.raises(MeasurementError):
        model.curve(["-20", "loud"])


def test_model_refuses_a_bad_setup():
    core = Compression(a0=1.0, p=2.0, alpha=0.0, beta=0.0, limit=3.0)
    print("a carrier off the grid and a source other than the reference are refused")
    with pytest.raises(MeasurementError, match="grid"):
        DriverModel(flat_composition(), LINEAR, core, frequency=2.45e9)
    with pytest.raises(MeasurementError, match="reference"):
        DriverModel(flat_composition(), LINEAR, core, source_ohm=75.0)
    with pytest.raises(MeasurementError, match="passes nothing"):
        DriverModel(flat_composition(gate_transfer=0.0), LINEAR, core)


@pytest.mark.parametrize("a0, p, alpha, beta", [(0.6, 1.7, 0.4, 0.8), (0.25, 3.0, -0.9, 2.0), (1.2, 0.8, 0.05, 0.0)])
def test_fit_recovers_known_parameters(a0, p, alpha, beta):
    amplitude = np.geomspace(1e-3, 2.5 * a0, 30)
    fit = fit_compression(amplitude, synthetic_sweep(a0, p, alpha, beta, amplitude))
    print(f"A0 {fit.a0:.5f} ({a0}), p {fit.p:.5f} ({p}), alpha {fit.alpha:.5f} ({alpha}), "
          f"beta {fit.beta:.5f} ({beta}), error {fit.rms_error_db:.2e} dB {fit.rms_error_deg:.2e} deg")
    assert not fit.linear
    assert fit.a0 == pytest.approx(a0, rel=1e-3)
    assert fit.p == pytest.approx(p, rel=1e-3)
    assert fit.alpha == pytest.approx(alpha, rel=1e-3)
    assert fit.beta == pytest.approx(beta, rel=1e-3, abs=1e-3)
    assert fit.small_signal == pytest.approx(3 - 2j, rel=1e-4)
    assert fit.rms_error_db < 1e-3 and fit.rms_error_deg < 1e-2
    assert fit.limit == amplitude[-1]

    # the fitted curve matches the known one at the 1 dB point
    level = one_db_amplitude(a0, p)
    assert 20 * np.log10(abs(fit(level))) == pytest.approx(-1.0, abs=2e-3)


def test_fit_uses_several_small_signal_levels():
    amplitude = np.geomspace(1e-3, 1.0, 20)
    transfer = synthetic_sweep(0.5, 2.0, 0.1, 0.3, amplitude)
    fit = fit_compression(amplitude, transfer, small_levels=3)
    print(f"three reference levels: small signal {fit.small_signal:.6f}")
    assert fit.small_signal == pytest.approx(np.mean(transfer[:3]), rel=1e-12)
    assert fit.a0 == pytest.approx(0.5, rel=1e-3)


def test_nearly_linear_sweep_keeps_a_flat_am_am():
    amplitude = np.linspace(0.001, 0.2, 12)
    fit = fit_compression(amplitude, synthetic_sweep(1.0, 2.0, 0.3, 0.0, amplitude))
    print(f"sweep compresses {fit.largest_compression_db:.4f} dB: {fit.note}")
    assert fit.linear and np.isinf(fit.a0) and np.isnan(fit.p)
    assert "flat" in fit.note
    assert fit.largest_compression_db < 0.2
    assert abs(fit(0.2)) == 1.0
    assert np.angle(fit(0.2)) == pytest.approx(0.3 * 0.04, rel=1e-3), "AM-PM kept"


def test_fit_within_a_compression_depth():
    amplitude = np.geomspace(1e-3, 1.2, 30)
    transfer = synthetic_sweep(0.5, 2.5, 0.1, 0.3, amplitude)

    # bend the tail past 3 dB, as a class-AB pair does when its output keeps rising
    gain_db = 20 * np.log10(abs(transfer / transfer[0]))
    tail = -gain_db > 3.0
    transfer[tail] *= 10 ** ((-gain_db[tail] - 3.0) * 0.5 / 20)
    print("a Rapp knee is recovered from the levels within 3 dB, with a different tail beyond")
    whole = fit_compression(amplitude, transfer)
    within = fit_compression(amplitude, transfer, deepest_db=3.0)
    assert within.a0 == pytest.approx(0.5, rel=1e-3)
    assert within.p == pytest.approx(2.5, rel=1e-3)
    assert abs(whole.p - 2.5) > 0.1, "the whole sweep pulls the fit off the knee"
    assert within.limit == amplitude[-1]
    assert within.largest_compression_db == pytest.approx(-np.min(20 * np.log10(abs(transfer / transfer[0]))))

    # refuse too few levels within the depth
    sparse = np.array([0.001, 0.1, 0.35, 0.45, 0.55, 0.65, 0.8, 1.0])
    sparse_transfer = synthetic_sweep(0.5, 2.5, 0.1, 0.3, sparse)
    with pytest.raises(MeasurementError, match="2 levels lie within 0.1 dB"):
        fit_compression(sparse, sparse_transfer, deepest_db=0.1)
    with pytest.raises(MeasurementError):
        fit_compression(amplitude, transfer, deepest_db=-1.0)


def test_call_beyond_the_sweep_refused():
    amplitude = np.geomspace(1e-3, 1.0, 20)
    fit = fit_compression(amplitude, synthetic_sweep(0.5, 2.0, 0.1, 0.3, amplitude))
    print("a call past the largest swept amplitude is refused")
    fit(1.0)
    with pytest.raises(MeasurementError, match="beyond the sweep"):
        fit(1.001)
    with pytest.raises(MeasurementError):
        fit(-0.1)
    with pytest.raises(MeasurementError):
        fit(np.nan)


def test_bad_sweeps_refused():
    amplitude = np.geomspace(1e-3, 1.0, 12)
    transfer = synthetic_sweep(0.5, 2.0, 0.1, 0.3, amplitude)
    print("NaN, few levels, unsorted levels, a compressed start and garbled input are refused")
    with pytest.raises(MeasurementError, match="not finite"):
        fit_compression(amplitude, np.where(np.arange(12) == 5, np.nan, transfer))
    with pytest.raises(MeasurementError, match="at least 6"):
        fit_compression(amplitude[:5], transfer[:5])
    with pytest.raises(MeasurementError, match="rise"):
        fit_compression(amplitude[::-1], transfer[::-1])
    swapped = amplitude.copy()
    swapped[[3, 4]] = swapped[[4, 3]]
    with pytest.raises(MeasurementError, match="rise"):
        fit_compression(swapped, transfer)
    compressed = np.linspace(0.4, 1.0, 8)
    with pytest.raises(MeasurementError, match="lowest level"):
        fit_compression(compressed, synthetic_sweep(0.5, 2.0, 0.1, 0.3, compressed))
    with pytest.raises(MeasurementError):
        fit_compression(amplitude, transfer[:-1])
    with pytest.raises(MeasurementError, match="cannot be read"):
        fit_compression(["a"] * 12, transfer)
    with pytest.raises(MeasurementError):
        fit_compression(None, transfer)
    with pytest.raises(MeasurementError):
        fit_compression(amplitude, transfer, small_levels=0)
