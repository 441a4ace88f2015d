#!/usr/bin/env python3
"""Writes the datasheet's plots from one signoff run and the noise budget at the slow corner.

usage: python3 doc/plots/plot_datasheet.py SPEC_FOLDER PHASE_NOISE_CSV "run name" "noise run name"

SPEC_FOLDER is build/signoff/ilpll/spec of a signoff run with the dco and loop benches at typical, slow and
fast. PHASE_NOISE_CSV is the phase_noise.csv that benches/noise_budget.py leaves in its run folder, at the slow
corner on the same run's codes and fits.
"""
import pathlib
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
HERE = pathlib.Path(__file__).parent


def need(path):
    if not path.is_file():
        sys.exit(f"{path}: no such file")
    return path


def tuning(spec, run):
    figure, axes = plt.subplots(1, 3, sharey=True, figsize=(9, 4))
    for axis, corner in zip(axes, CORNERS):
        path = need(spec / "dco" / corner / "command.log")
        bands = [(int(band), float(low), float(high)) for band, low, high
                 in re.findall(r"(?m)^band\s+(\d+):\s+([\d.]+) to\s+([\d.]+) MHz", path.read_text())]
        if len(bands) != 32:
            sys.exit(f"{path} holds {len(bands)} bands, not 32")
        for band, low, high in bands:
            axis.plot([0, 1023], [low, high], color=plt.cm.viridis(band / 31), linewidth=1.0)
        for target in (400, 500, 600):
            axis.axhline(target, color="grey", linestyle=":", linewidth=0.8)
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("fine code")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    figure.suptitle(f"DCO bands 0 (top) to 31, ends of the fine range joined, schematic, dco bench, {run}",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "tuning_corners.png", dpi=100)


def settling(spec, run):
    figure, (phase, fine) = plt.subplots(2, 1, sharex=True, figsize=(7, 5),
                                         gridspec_kw={"height_ratios": [3, 2]})
    for corner in CORNERS:
        path = need(spec / "loop" / corner / "phase.csv")
        data = np.genfromtxt(path, delimiter=",", names=True)
        if data.size < 2 or set(data.dtype.names) != {"time_s", "phase_error_s", "locked", "fine"}:
            sys.exit(f"{path}: expected time_s, phase_error_s, locked and fine")
        time_us = data["time_s"] * 1e6
        colour = COLOURS[corner]
        phase.plot(time_us, data["phase_error_s"] * 1e12, ".", markersize=2.5, color=colour, label=corner)
        fine.step(time_us, data["fine"] - data["fine"][0], where="post", color=colour,
                  label=f"{corner}, from {data['fine'][0]:.0f}")
        if data["locked"].max() > 0.5:
            flag = time_us[np.argmax(data["locked"] > 0.5)]
            for axis in (phase, fine):
                axis.axvline(flag, color=colour, linestyle="--", linewidth=0.8)
    phase.set_ylabel("ring crossing after injection (ps)")
    phase.set_ylim(-220, 60)
    phase.grid(True, alpha=0.3)
    phase.legend(fontsize=8, loc="lower right")
    fine.set_ylabel("fine code change")
    fine.set_xlabel("time in the settling run (us), dashed: lock flag")
    fine.grid(True, alpha=0.3)
    fine.legend(fontsize=8, loc="lower left")
    phase.set_title(f"settling run, N = 12, behavioural ring, schematic front end and samplers, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "settling_corners.png", dpi=100)


def phase_noise(path, run):
    names = need(path).read_text().splitlines()[0].split(",")
    table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if names[0] != "offset_hz" or table.shape[1] != len(names) or len(table) < 2:
        sys.exit(f"{path}: expected offset_hz and one column a source")
    offset = table[:, 0]
    figure, axis = plt.subplots(figsize=(7, 4.5))
    total = np.zeros(len(offset))
    for column, name in enumerate(names[1:], start=1):
        total += 10 ** (table[:, column] / 10)
        axis.semilogx(offset, table[:, column], linewidth=1.2,
                      label=name.removesuffix("_dbc_hz").replace("_", " "))
    axis.semilogx(offset, 10 * np.log10(total), color="black", linewidth=1.6, label="total")
    for edge in (10e3, 25e6):
        axis.axvline(edge, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("offset from 600 MHz (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_xlim(offset[0], offset[-1])
    axis.set_ylim(-170, -80)
    axis.set_title(f"phase noise by source at 600 MHz, slow corner, schematic (estimate)\n{run}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(HERE / "phase_noise_sources.png", dpi=100)


if len(sys.argv) != 5:
    sys.exit(__doc__.strip().splitlines()[2])
spec_folder = pathlib.Path(sys.argv[1])
tuning(spec_folder, sys.argv[3])
settling(spec_folder, sys.argv[3])
phase_noise(pathlib.Path(sys.argv[2]), sys.argv[4])
