#!/usr/bin/env python3
# Datasheet plots

import argparse
import csv
import inspect
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cacao.compression import sorted_levels
from cacao.errors import MeasurementError
from cacao.modulation import qam_regrowth
from cacao.post import level_files, measure_level, settings
from cacao.stability import mu
from cacao.touchstone import read_s2p

RUNS = ROOT / "build" / "signoff" / "cacao_drive" / "spec"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = dict(zip(CORNERS, ["C0", "C1", "C2", "C3"]))
RUN = "signoff run signoff/cacao_drive.toml"
OUTPUT_POINT_DBM = 3.0

# The model bench calls qam_regrowth with its defaults, so the channels are read from there.
REGROWTH = {name: parameter.default for name, parameter in inspect.signature(qam_regrowth).parameters.items()}


def db20(values):
    return 20 * np.log10(np.abs(values))


def read_columns(path, columns):
    """Named columns of a CSV file written by a bench, refused when missing or garbled."""
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise MeasurementError(f"{path}: no column {', '.join(missing)}")
        try:
            rows = [[float(line[name]) for name in columns] for line in reader]
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"{path}: a value is not a number ({error})")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    return table.T


def read_figure(path, name):
    """One name = number line of a run's log."""
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    found = [line.split("=", 1)[1] for line in path.read_text().splitlines()
             if line.split("=", 1)[0].strip() == name]
    if len(found) != 1:
        raise MeasurementError(f"{path}: {name} is printed {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{path}: {name} = {found[0].strip()} is not a number")
    if not np.isfinite(value):
        raise MeasurementError(f"{path}: {name} is not finite")
    return value


def levels(corner):
    drive = settings()
    rows = [measure_level(path, drive) for path in level_files(RUNS / "p1db" / corner)]
    pin, (pout, det) = sorted_levels([row["pin_dbm"] for row in rows],
                                     [row["pout_dbm"] for row in rows],
                                     [row["det_mv"] for row in rows])
    return pin, pout, det


def save(figure, name, run):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=80, metadata={"Software": f"doc/plots.py, from {run}"})
    plt.close(figure)


def plot_sparameters(run):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        network = read_s2p(RUNS / "sp" / corner / "sp.s2p")
        frequency = network.f / 1e9
        s = network.s
        top.plot(frequency, db20(s[:, 1, 0]), color=COLOURS[corner], label=f"S21 {corner}")
        if corner == "tt":
            top.plot(frequency, db20(s[:, 0, 0]), "k-.", linewidth=0.8, label="S11 tt")
            top.plot(frequency, db20(s[:, 1, 1]), "k:", linewidth=0.8, label="S22 tt")
        bottom.plot(frequency, mu(s), color=COLOURS[corner], label=corner)

    # overlay the model's composed network
    model = read_s2p(RUNS / "model" / "tt" / "model.s2p")
    top.plot(model.f / 1e9, db20(model.s[:, 1, 0]), "--", color="k", linewidth=1, label="S21 tt, model")

    top.set_ylabel("dB")
    top.set_ylim(-70, 25)
    top.axvline(2.44, color="grey", linewidth=0.5)
    top.legend(fontsize=7, ncol=2, loc="lower right")
    top.grid(True, linewidth=0.3)
    bottom.set_ylabel("mu")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylim(0.9, 3)
    bottom.axhline(1, color="grey", linewidth=0.5)
    bottom.legend(fontsize=7)
    bottom.grid(True, linewidth=0.3)
    top.set_title(f"S-parameters and mu, whole circuit on the package, driver_core extracted\n{run}",
                  fontsize=9)
    save(figure, "sparameters.png", run)


def plot_compression(run):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.6))
    for corner in CORNERS:
        colour = COLOURS[corner]
        pin, pout, _ = levels(corner)
        model_pin, model_pout, model_gain, model_phase = read_columns(
            RUNS / "model" / corner / "model_curve.csv", ["pin_dbm", "pout_dbm", "gain_db", "phase_deg"])
        left.plot(pout, pout - pin, "o", color=colour, markersize=3, label=f"{corner} transistors")
        left.plot(model_pout, model_gain, "-", color=colour, linewidth=1, label=f"{corner} model")
        right.plot(model_pout, model_phase, "-", color=colour, linewidth=1, label=corner)
    for axis in (left, right):
        axis.set_xlabel("output power (dBm)")
        axis.axvline(OUTPUT_POINT_DBM, color="grey", linewidth=0.5)
        axis.grid(True, linewidth=0.3)
    left.set_ylabel("gain (dB)")
    left.legend(fontsize=6, ncol=2)
    right.set_ylabel("model output phase (degrees)")
    right.legend(fontsize=7)
    figure.suptitle("Compression at 2.44 GHz, transistors with driver_core extracted (points) and model (lines)\n"
                    f"{run}", fontsize=9)
    save(figure, "compression.png", run)


def plot_spectrum(run):
    folder = RUNS / "model" / "tt"
    offset, before, after = read_columns(folder / "qam_spectrum.csv",
                                         ["offset_hz", "input_dbm_hz", "output_dbm_hz"])
    acpr = read_figure(folder / "command.log", "model_acpr_dbc")
    acpr_input = read_figure(folder / "command.log", "model_acpr_input_dbc")
    channel = REGROWTH["bandwidth_hz"] / 1e6
    spacing = REGROWTH["offset_hz"] / 1e6

    figure, axis = plt.subplots(figsize=(6.5, 3.8))
    axis.axvspan(-channel / 2, channel / 2, color="grey", alpha=0.15, linewidth=0,
                 label=f"main channel, {channel:g} MHz")
    for centre in (-spacing, spacing):
        axis.axvspan(centre - channel / 2, centre + channel / 2, color="C3", alpha=0.12, linewidth=0,
                     label=f"adjacent channels at ±{spacing:g} MHz" if centre > 0 else None)
    axis.plot(offset / 1e6, before, color="grey", linewidth=0.8,
              label=f"input at the output's power, ACPR {acpr_input:.1f} dBc")
    axis.plot(offset / 1e6, after, color="C0", linewidth=0.8, label=f"output, ACPR {acpr:.1f} dBc")
    axis.set_xlim(-3 * spacing, 3 * spacing)
    axis.set_ylim(top=max(before.max(), after.max()) + 40)
    axis.set_xlabel("offset from the carrier (MHz)")
    axis.set_ylabel("power density (dBm/Hz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6.5, loc="upper right")
    axis.set_title(f"16QAM at {REGROWTH['symbol_rate'] / 1e6:g} MBaud, roll-off {REGROWTH['rolloff']:g}, "
                   f"3 dBm average output, model at tt\n{run}", fontsize=9)
    save(figure, "spectrum.png", run)


def plot_detector(run):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        _, pout, det = levels(corner)
        axis.plot(pout, det, marker=".", color=COLOURS[corner], label=corner)
    axis.axvline(OUTPUT_POINT_DBM, color="grey", linewidth=0.5)
    axis.set_xlabel("output power (dBm)")
    axis.set_ylabel("vdet - vdet_ref (mV)")
    axis.set_yscale("log")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Detector reading, p1db levels, whole circuit with driver_core extracted\n"
                   f"{run}", fontsize=9)
    save(figure, "detector.png", run)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the run folders.")
    parser.add_argument("--run", default=RUN, help="the command whose run folders are read, for the titles")
    arguments = parser.parse_args()

    # draw each plot
    for step in (plot_sparameters, plot_compression, plot_spectrum, plot_detector):
        print(f"plots: {step.__name__}", flush=True)
        try:
            step(arguments.run)
        except (MeasurementError, OSError) as error:
            print(f"plots: failed: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
