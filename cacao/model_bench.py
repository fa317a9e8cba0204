# Model bench

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .blocks import read_block_network, read_sweep
from .compression import compression_point
from .envelope import DriverModel, fit_compression
from .errors import MeasurementError
from .modulation import qam_regrowth
from .network import compose
from .records import read_wrdata
from .tone import harmonics, power_dbm

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"

TONE_HZ = 2.44e9
CYCLES = 8
TARGET_DBM = 3.0
CURVE_STEP_DB = 0.1
CURVE_START_DBM = -40.0

# levels within this compression enter the fits
FIT_DEEPEST_DB = 3.0

INPUT_PORTS = ["rf_in", "gate_p", "gate_n", "vcas", "vdd", "vss", "vss_in"]
OUTPUT_PORTS = ["gate_p", "gate_n", "vcas", "vdd", "vss", "vss_out", "rf_out"]
PACKAGE_PORTS = ["vdd", "vss", "vss_in", "vss_out"]
OPERATING = {"vb_drv_dc": "v(vb_drv)", "vcas_dc": "v(vcas)", "vb_det_dc": "v(vb_det)",
             "vb_sink_dc": "v(vb_sink)"}

# ngspice settings of the sign-off runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


def note(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasurementError(f"{name} is not set; run the bench through signoff")
    return value


def prepare(folder):
    """Settings, models and netlists that every deck of the bench reads."""
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path}: file not found")
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    (folder / "models.spice").write_text(f".include {header}\n.include {netlist}\n")


def simulate(folder, deck):
    """Run one deck of benches/model in the run folder, and refuse any error."""
    source = DECKS / f"{deck}.sp"
    if not source.is_file():
        raise MeasurementError(f"{source}: file not found")
    (folder / f"{deck}.sp").write_text(source.read_text())
    log = folder / f"{deck}.log"
    note(f"running {deck}")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise MeasurementError(f"{deck}: ngspice failed ({detail}), see {log}")
    return text


def levels_of(deck):
    """The drive levels of a sweep deck, from its foreach line."""
    text = (DECKS / f"{deck}.sp").read_text()
    match = re.search(r"^\s*foreach level ((?:\S+ ?)+)$", text, re.MULTILINE)
    if match is None:
        raise MeasurementError(f"{deck}: no foreach level line")
    return [float(level) for level in match.group(1).split()]


def operating_point(folder):
    """Bias levels that the port and sweep benches hold their pins at."""
    text = simulate(folder, "bias")
    values = {}
    for name, vector in OPERATING.items():
        match = re.search(rf"^{re.escape(vector)} = (\S+)$", text, re.MULTILINE)
        if match is None:
            raise MeasurementError(f"bias: {vector} was not printed")
        values[name] = float(match.group(1))
    lines = [f".param {name}={value:.9g}" for name, value in values.items()]
    (folder / "operating.spice").write_text("\n".join(lines) + "\n")
    note("bias levels " + ", ".join(f"{name} {value:.4f} V" for name, value in values.items()))
    return values


def transistor_gain(folder, pin_dbm):
    """Gain of the whole circuit on the package at one drive, in transient."""
    (folder / "drive.spice").write_text(f".param pin_dbm={pin_dbm:.9g}\n")
    simulate(folder, "whole")
    record = read_wrdata(folder / "whole.txt", required=["v(rf_out)"])
    output = harmonics(record["time"], record["v(rf_out)"], TONE_HZ, CYCLES, order=1)[1]
    return power_dbm(output) - pin_dbm, power_dbm(output)


def ideal_package(package):
    """The package with every pad shorted to the bench ground."""
    shorted = package.copy()
    shorted.s = np.broadcast_to(-np.eye(len(PACKAGE_PORTS)), package.s.shape).copy()
    return shorted


def write_curve(folder, curve):
    pin, pout, gain, phase = curve
    rows = ["pin_dbm,pout_dbm,gain_db,phase_deg"]
    rows += [f"{a:.4f},{b:.4f},{c:.4f},{d:.4f}" for a, b, c, d in zip(pin, pout, gain, phase)]
    (folder / "model_curve.csv").write_text("\n".join(rows) + "\n")


def write_spectrum(folder, regrowth):
    rows = ["offset_hz,input_dbm_hz,output_dbm_hz"]
    for offset, before, after in zip(regrowth.frequency, regrowth.input_psd, regrowth.output_psd):
        rows.append(f"{offset:.1f},{10 * np.log10(before):.3f},{10 * np.log10(after):.3f}")
    (folder / "qam_spectrum.csv").write_text("\n".join(rows) + "\n")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    note(f"corner {corner}, run folder {folder}")
    prepare(folder)
    operating_point(folder)

    # measure the block networks and the package
    for deck in ("package", "input_ports", "output_ports"):
        simulate(folder, deck)
    package = read_block_network(folder, "package", PACKAGE_PORTS)
    input_block = read_block_network(folder, "input", INPUT_PORTS)
    output_block = read_block_network(folder, "output", OUTPUT_PORTS)
    composition = compose([input_block, output_block], package)
    grounded = compose([input_block, output_block], ideal_package(package))

    # sweep the drive of each block
    simulate(folder, "input_sweep")
    simulate(folder, "output_sweep")
    balun = fit_compression(*read_sweep(folder, "input_sweep", "v(sig)", "gate", TONE_HZ, CYCLES,
                                        len(levels_of("input_sweep"))),
                            deepest_db=FIT_DEEPEST_DB)
    core = fit_compression(*read_sweep(folder, "output_sweep", "gate", "v(rf_out)", TONE_HZ,
                                       CYCLES, len(levels_of("output_sweep"))),
                           deepest_db=FIT_DEEPEST_DB)

    # build the model and find its 3 dBm drive
    model = DriverModel(composition, balun, core, frequency=TONE_HZ)
    without_package = DriverModel(grounded, balun, core, frequency=TONE_HZ)
    pin_dbm = model.drive_for_output(TARGET_DBM)
    model_gain = float(model.gain_db(pin_dbm))
    note(f"model gives {TARGET_DBM:g} dBm at {pin_dbm:.3f} dBm input, gain {model_gain:.3f} dB")

    # compare with the transistors
    measured_gain, measured_pout = transistor_gain(folder, pin_dbm)
    note(f"whole circuit gives {measured_pout:.3f} dBm, gain {measured_gain:.3f} dB")
    figure("gain_error_db", abs(model_gain - measured_gain))
    figure("model_gain_db", model_gain)
    figure("transistor_gain_db", measured_gain)
    figure("transistor_pout_dbm", measured_pout)
    figure("drive_dbm", pin_dbm)

    # small-signal figures of the model
    figure("model_gain_ss_db", model.gain_ss_db)
    figure("model_compression_3dbm_db", model.gain_ss_db - model_gain)
    figure("model_s12_db", model.s12_db)
    figure("package_loop_db", model.gain_ss_db - without_package.gain_ss_db)
    figure("balun_fit_rms_db", balun.rms_error_db)
    figure("core_fit_rms_db", core.rms_error_db)
    figure("core_fit_rms_deg", core.rms_error_deg)
    composition.s.write_touchstone(str(folder / "model"))

    # compression curve of the model
    pin_grid = np.arange(CURVE_START_DBM, model.drive_limit_dbm, CURVE_STEP_DB)
    curve = model.curve(pin_grid)
    write_curve(folder, curve)
    figure("model_phase_3dbm_deg", float(model.phase_deg(pin_dbm)))
    try:
        point = compression_point(curve[0], curve[1])
        figure("model_ip1db_dbm", point.input_dbm)
        figure("model_op1db_dbm", point.output_dbm)
    except MeasurementError as error:
        note(f"model compression point left out: {error}")

    # modulation figures of the model
    regrowth = qam_regrowth(model.envelope, average_output_dbm=TARGET_DBM)
    figure("model_acpr_dbc", regrowth.output_acpr.worst_dbc)
    figure("model_evm_pct", regrowth.evm_pct)
    figure("model_acpr_input_dbc", regrowth.input_acpr.worst_dbc)
    figure("model_papr_db", regrowth.papr_db)
    write_spectrum(folder, regrowth)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
