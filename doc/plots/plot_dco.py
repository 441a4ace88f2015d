#!/usr/bin/env python3
"""Writes dco_tuning.png from the command.log that the dco bench leaves in its run folder.

usage: python3 doc/plots/plot_dco.py build/signoff/ilpll/spec/dco/typical/command.log
"""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

text = pathlib.Path(sys.argv[1]).read_text()
bands = [(int(band), float(low), float(high))
         for band, low, high in re.findall(r"(?m)^band\s+(\d+):\s+([\d.]+) to\s+([\d.]+) MHz", text)]
if len(bands) != 32:
    sys.exit(f"{sys.argv[1]} holds {len(bands)} bands, not 32")

figure, axes = plt.subplots(figsize=(7, 4))
for band, low, high in bands:
    axes.plot([0, 1023], [low, high], color=plt.cm.viridis(band / 31), linewidth=1.2)
for target in (400, 500, 600):
    axes.axhline(target, color="grey", linestyle=":", linewidth=0.8)
axes.set_xlabel("fine code")
axes.set_ylabel("frequency (MHz)")
axes.set_title("DCO tuning, 32 bands, typical corner (schematic, dco bench)")
axes.grid(True, alpha=0.3)
figure.tight_layout()
figure.savefig(pathlib.Path(__file__).with_name("dco_tuning.png"), dpi=110)
