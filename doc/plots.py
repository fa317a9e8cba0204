#!/usr/bin/env python3
# Datasheet plots
#
# Generates doc/sparameters.png and doc/compression.png from
# the run folders of the last `signoff run signoff/cacao_drive.toml`. Run it
# with `make plots` after that run, and commit the pictures with this script.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cacao.compression import sorted_levels
from cacao.post import level_files, measure_level, settings
from cacao.stability import mu
from cacao.touchstone import read_s2p

RUNS = ROOT / "build" / "signoff" / "cacao_drive" / "spec"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
STAMP = {"Software": "doc/plots.py, from the runs of signoff run with driver_core extracted"}


def db20(values):
    return 20 * np.log10(np.abs(values))


def plot_sparameters():
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        network = read_s2p(RUNS / "sp" / corner / "sp.s2p")
        frequency = network.f / 1e9
        s = network.s
        top.plot(frequency, db20(s[:, 1, 0]), label=f"S21 {corner}")
        if corner == "tt":
            top.plot(frequency, db20(s[:, 0, 0]), "k--", label="S11 tt")
            top.plot(frequency, db20(s[:, 1, 1]), "k:", label="S22 tt")
        bottom.plot(frequency, mu(s), label=corner)
    top.set_ylabel("dB")
    top.set_ylim(-40, 25)
    top.axvline(2.44, color="grey", linewidth=0.5)
    top.legend(fontsize=7, ncol=2)
    top.grid(True, linewidth=0.3)
    bottom.set_ylabel("mu")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylim(0.9, 3)
    bottom.axhline(1, color="grey", linewidth=0.5)
    bottom.legend(fontsize=7)
    bottom.grid(True, linewidth=0.3)
    figure.suptitle("S-parameters and mu, extracted core on the package, signoff run")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "sparameters.png", dpi=80, metadata=STAMP)


def levels(corner):
    drive = settings()
    rows = [measure_level(path, drive) for path in level_files(RUNS / "p1db" / corner)]
    pin, (pout, pdc, det) = sorted_levels([row["pin_dbm"] for row in rows],
                                          [row["pout_dbm"] for row in rows],
                                          [row["pdc_mw"] for row in rows],
                                          [row["det_mv"] for row in rows])
    return pin, pout, pdc, det


def plot_compression():
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.5))
    for corner in CORNERS:
        pin, pout, pdc, det = levels(corner)
        left.plot(pout, pout - pin, marker=".", label=corner)
        right.plot(pout, det, marker=".", label=corner)
    left.set_xlabel("output power (dBm)")
    left.set_ylabel("gain (dB)")
    left.axvline(3, color="grey", linewidth=0.5)
    left.grid(True, linewidth=0.3)
    left.legend(fontsize=7)
    right.set_xlabel("output power (dBm)")
    right.set_ylabel("vdet - vdet_ref (mV)")
    right.set_yscale("log")
    right.grid(True, linewidth=0.3)
    right.legend(fontsize=7)
    figure.suptitle("Gain compression and detector reading, extracted core on the package")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "compression.png", dpi=80, metadata=STAMP)


# draw each plot
for step in (plot_sparameters, plot_compression):
    print(f"plots: {step.__name__}")
    step()
