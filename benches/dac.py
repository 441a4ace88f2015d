#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import spicerun  # noqa: E402
from measure.tuning import linearity, settling_time  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

FINE_BITS = 10
CODES = 1 << FINE_BITS
DRIVE_OHMS = 2000
BIAS_WAIT = 1.28e-6

# header drop that the DAC sees alone, about that of the ring at 600 MHz
HEADER_DROP = 0.42

# vring step, start-up bypass and fine step for the settling run
RING_STEP = -8e-3
BYPASS_OPEN = 1.5e-6
RING_STEP_AT = 4e-6
FINE_FROM, FINE_TO = 384, 640
FINE_STEP_AT = 7e-6
SETTLE_STOP = 10e-6


def fine_pins():
    return " ".join(f"fine[{bit}]" for bit in reversed(range(FINE_BITS)))


def dac_body(vdd, vring_source, fine_lines, startup_source):
    """Bias cell and DAC, with vring forced by a source and the controls behind the logic's drive."""
    return f"""{spicerun.includes()}

* gear, because trapezoidal integration rings in the current of a source that drives a capacitive node
.option method=gear

Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd iref bias
Xw_iref iref 0 cparasitic c=8f
Vring vring 0 {vring_source}
Vstartup startup_drive 0 {startup_source}
Rstartup startup_drive startup {DRIVE_OHMS}
{fine_lines}
Xdut vdd vring iref pd {fine_pins()} startup 0 dco_dac
"""


def swept_code_bits(vdd):
    """Fine bits that follow the swept voltage of Vstep in Gray code, one step a volt.

    Each step changes one bit, so the decoder moves one gate at a time and every point
    converges in a few Newton iterations; the sweep is put back in code order afterwards.
    """
    lines = ["Vstep step 0 0"]
    for bit in range(FINE_BITS):
        weight = 1 << bit
        this = f"(floor((V(step) + 0.5) / {weight}) - 2 * floor((V(step) + 0.5) / {2 * weight}))"
        above = f"(floor((V(step) + 0.5) / {2 * weight}) - 2 * floor((V(step) + 0.5) / {4 * weight}))"
        lines.append(f"Bfine{bit} fine_drive{bit} 0 V = {vdd} * ({this} + {above} - 2 * {this} * {above})")
        lines.append(f"Rfine{bit} fine_drive{bit} fine[{bit}] {DRIVE_OHMS}")
    return "\n".join(lines)


def gray(step):
    return step ^ (step >> 1)


def stepped_code_bits(vdd, before, after, at):
    lines = []
    for bit in range(FINE_BITS):
        old, new = (before >> bit) & 1, (after >> bit) & 1
        if old == new:
            source = f"{vdd * old}"
        else:
            source = f"PWL(0 {vdd * old} {at:.6e} {vdd * old} {at + 50e-12:.6e} {vdd * new})"
        lines.append(f"Vfine{bit} fine_drive{bit} 0 {source}")
        lines.append(f"Rfine{bit} fine_drive{bit} fine[{bit}] {DRIVE_OHMS}")
    return "\n".join(lines)


def sweep(vring, name="dac_sweep"):
    """DAC output current into vring at every fine code, A."""
    vdd = spicerun.corner()["vdd"]
    body = dac_body(vdd, f"{vring:.5f}", swept_code_bits(vdd), "0") + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vstep 0 {CODES - 1} 1
let ring_current = i(Vring)
wrdata {name}.txt ring_current
.endc
"""
    spicerun.run(name, body)
    table = read_wrdata(spicerun.folder() / f"{name}.txt")
    swept = table["ring_current"]
    if len(swept) != CODES:
        raise spicerun.SimulationError(f"{name}: {len(swept)} codes in the sweep, {CODES} expected")
    current = np.empty(CODES)
    current[[gray(step) for step in range(CODES)]] = swept
    return current


def settling(vring, lsb, name="dac_settle"):
    """Settling of the DAC current after the bypass opens, after a vring step and after a fine step, s."""
    vdd = spicerun.corner()["vdd"]
    ring = f"PWL(0 {vring:.5f} {RING_STEP_AT:.6e} {vring:.5f} {RING_STEP_AT + 5e-9:.6e} {vring + RING_STEP:.5f})"
    startup = f"PWL(0 {vdd} {BYPASS_OPEN:.6e} {vdd} {BYPASS_OPEN + 50e-12:.6e} 0)"
    body = dac_body(vdd, ring, stepped_code_bits(vdd, FINE_FROM, FINE_TO, FINE_STEP_AT), startup) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n {SETTLE_STOP:.6e} 0 5n
let ring_current = i(Vring)
wrdata {name}.txt ring_current
.endc
"""
    spicerun.run(name, body)
    table = read_wrdata(spicerun.folder() / f"{name}.txt")
    time, current = table["time"], table["ring_current"]

    def settled(start, stop):
        # the last 200 ns before the next event give the final value
        inside = (time >= start - 10e-9) & (time < stop - 10e-9)
        final = current[(time >= stop - 210e-9) & (time < stop - 10e-9)].mean()
        return settling_time(time[inside], current[inside], start, abs(lsb), final)

    return {"bypass": settled(BYPASS_OPEN, RING_STEP_AT), "ring": settled(RING_STEP_AT, FINE_STEP_AT),
            "fine": settled(FINE_STEP_AT, SETTLE_STOP)}


def replay(time, vring, open_at, stop, name):
    """DAC current while vring follows a recorded ring start, then holds its last mean.

    The start-up bypass is closed until open_at, as in the start-up sequence, and
    stays open from the start when open_at is zero.
    """
    vdd = spicerun.corner()["vdd"]
    tail = vring[time >= time[-1] - 10e-9].mean()
    points = [f"{t:.6e} {v:.5f}" for t, v in zip(time, vring)]
    points.append(f"{time[-1] + 1e-9:.6e} {tail:.5f}")
    ring = "PWL(" + " ".join(points) + ")"
    startup = "0" if open_at == 0 else f"PWL(0 {vdd} {open_at:.6e} {vdd} {open_at + 50e-12:.6e} 0)"
    lines = "\n".join(f"Vfine{bit} fine_drive{bit} 0 0\nRfine{bit} fine_drive{bit} fine[{bit}] {DRIVE_OHMS}" for bit in range(FINE_BITS))
    body = dac_body(vdd, ring, lines, startup) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {stop:.6e} 0 2n
let ring_current = i(Vring)
wrdata {name}.txt ring_current
.endc
"""
    spicerun.run(name, body)
    table = read_wrdata(spicerun.folder() / f"{name}.txt")
    return table["time"], table["ring_current"]


def main():
    corner = spicerun.corner()
    vring = corner["vdd"] - HEADER_DROP
    current = sweep(vring)
    result = linearity(current)
    figures = {
        "vring_v": vring,
        "full_scale_ua": (current[-1] - current[0]) * 1e6,
        "lsb_na": result.lsb * 1e9,
        "dnl_max_lsb": abs(result.worst_dnl),
        "dnl_worst_code": result.worst_code,
        "step_min_lsb": result.min_step_lsb,
        "monotonic": int(result.monotonic),
        "cpu_minutes": spicerun.cpu_minutes(),
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, KeyError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
