#!/usr/bin/env python3
"""Writes lock_transient.png from the phase.csv that the loop bench leaves in its run folder.

usage: python3 doc/plots/plot_lock.py build/signoff/ilpll/spec/loop/typical/phase.csv
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

source = pathlib.Path(sys.argv[1])
data = np.genfromtxt(source, delimiter=",", names=True)
time_us = data["time_s"] * 1e6

figure, (phase, fine, flag) = plt.subplots(3, 1, sharex=True, figsize=(7, 5.2),
                                           gridspec_kw={"height_ratios": [3, 2, 1]})
phase.plot(time_us, data["phase_error_s"] * 1e12, ".", markersize=3)
phase.set_ylabel("ring after injection (ps)")
phase.grid(True, alpha=0.3)
fine.step(time_us, data["fine"], where="post")
fine.set_ylabel("fine code")
fine.grid(True, alpha=0.3)
flag.step(time_us, data["locked"], where="post")
flag.set_ylabel("locked")
flag.set_xlabel("time (us)")
flag.set_yticks([0, 1])
phase.set_title("settling run, typical, N = 12 (behavioural ring, schematic front end)")
figure.tight_layout()
figure.savefig(pathlib.Path(__file__).with_name("lock_transient.png"), dpi=110)
