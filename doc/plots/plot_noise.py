#!/usr/bin/env python3
"""Writes phase_noise.png from the phase_noise.csv that benches/noise_budget.py leaves in its run folder.

usage: python3 doc/plots/plot_noise.py RUN_FOLDER/phase_noise.csv "caption naming the run"
"""
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

if len(sys.argv) != 3:
    sys.exit(__doc__.strip().splitlines()[-1])
path = pathlib.Path(sys.argv[1])
if not path.is_file():
    sys.exit(f"{path}: no such file")
names = path.read_text().splitlines()[0].split(",")
table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
if table.shape[1] != len(names) or names[0] != "offset_hz" or len(table) < 2:
    sys.exit(f"{path}: expected offset_hz and one column a source")

offset = table[:, 0]
figure, axes = plt.subplots(figsize=(7, 4.5))
total = np.zeros(len(offset))
for column, name in enumerate(names[1:], start=1):
    total += 10 ** (table[:, column] / 10)
    axes.semilogx(offset, table[:, column], linewidth=1.2, label=name.removesuffix("_dbc_hz").replace("_", " "))
axes.semilogx(offset, 10 * np.log10(total), color="black", linewidth=1.6, label="total")
for edge in (10e3, 25e6):
    axes.axvline(edge, color="grey", linestyle=":", linewidth=0.8)
axes.set_xlabel("offset from 600 MHz (Hz)")
axes.set_ylabel("phase noise (dBc/Hz)")
axes.set_xlim(offset[0], offset[-1])
axes.set_ylim(-170, -80)
axes.set_title(sys.argv[2], fontsize=9)
axes.grid(True, which="both", alpha=0.3)
axes.legend(fontsize=8, loc="lower left")
figure.tight_layout()
figure.savefig(pathlib.Path(__file__).with_name("phase_noise.png"), dpi=110)
