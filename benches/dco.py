#!/usr/bin/env python3
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import dac  # noqa: E402
import spicerun  # noqa: E402
from measure.cells import load_copy  # noqa: E402
from measure.tuning import band_table, frequency, linearity, segment_frequencies, sensitivity  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

BANDS = 32
FINE_TOP = 1023
TARGET_MHZ = 600.0
KDCO_SPAN = 64
DRIVE_OHMS = 2000

# injection clocks as s2d drives them: 50 MHz, 40 ps edges behind 200 ohm
INJECT_PERIOD = 20e-9
INJECT_EDGE = 40e-12
INJECT_OHMS = 200

# band sweeps: one cycle to settle after each band change, one measured, in groups of eight bands
SETTLE_PERIODS = 1
MEASURED_PERIODS = 1
SEGMENT_PERIODS = 3
FIRST_SEGMENT_EXTRA = 2e-9
GROUP = 8
RETRY_STRETCH = 1.5

# 25 steps a cycle read the frequency about 0.25% low against 50, which the coverage figures can afford
STEPS_PER_PERIOD = 25

# the slowest band alone, long enough for three cycles at ss and -40 C
SLOWEST_STOP = 40e-9
SLOWEST_SETTLE = 10e-9

# first guesses, replaced by measurements as the runs come in
VRING_DROP_GUESS = 0.42
BANK_RATIO_GUESS = 3.0
FINE_RATIO_GUESS = 1.1
FINE_VRING_RISE = 0.02

# ring start at the 600 MHz code, replayed on the DAC with the bypass open, and with it closed for the
# start-up wait as in the start-up sequence
START_STOP = 40e-9
START_WINDOW = (20e-9, 40e-9)
BIAS_WAIT = 1.28e-6
DRIFT_WINDOW = 20e-9
DRIFT_SPAN = 1e-6
SHORT_STOP = 16e-9
SHORT_WINDOW = (6e-9, 16e-9)


# loads on the ring: "static" (default) leaves out the samplers' trims and output stages in the runs without
# injection edges, "cells" keeps the three sampler cells in every run
LOAD = os.environ.get("DCO_LOAD", "static")
LOADS = ("static", "cells")

# the sampler cell's trim bank and output stage, which carry no signal while the injection clocks are held
SAMPLER_TRIM_AND_OUTPUT = ([f"XMTD{bit}{side}" for bit in range(6) for side in "PN"] + [f"XMT{bit}" for bit in range(6)]
                           + ["XMTR1", "XMTR2"] + [f"XMS{number}" for number in range(1, 9)])


def pins(name, width):
    return " ".join(f"{name}[{bit}]" for bit in reversed(range(width)))


def code_sources(name, width, steps, vdd):
    """Bits of a code that takes steps[k] = (time, value) in turn, each behind the logic's drive."""
    lines = []
    for bit in range(width):
        levels = [vdd * ((value >> bit) & 1) for _, value in steps]
        if len(set(levels)) == 1:
            source = f"{levels[0]}"
        else:
            points = [f"0 {levels[0]}"]
            for (time, _), before, after in zip(steps[1:], levels, levels[1:]):
                if before != after:
                    points.append(f"{time:.6e} {before} {time + 20e-12:.6e} {after}")
            source = "PWL(" + " ".join(points) + ")"
        lines.append(f"V{name}{bit} {name}_drive{bit} 0 {source}")
        lines.append(f"R{name}{bit} {name}_drive{bit} {name}[{bit}] {DRIVE_OHMS}")
    return "\n".join(lines)


def injection_sources(vdd, toggling):
    if toggling:
        high = INJECT_PERIOD / 2 - INJECT_EDGE
        inj = f"PULSE(0 {vdd} 5n {INJECT_EDGE:.3e} {INJECT_EDGE:.3e} {high:.4e} {INJECT_PERIOD:.4e})"
        injb = f"PULSE({vdd} 0 5n {INJECT_EDGE:.3e} {INJECT_EDGE:.3e} {high:.4e} {INJECT_PERIOD:.4e})"
    else:
        inj, injb = "0", f"{vdd}"
    return f"""Vinj inj_drive 0 {inj}
Rinj inj_drive inj {INJECT_OHMS}
Vinjb injb_drive 0 {injb}
Rinjb injb_drive injb {INJECT_OHMS}
Xw_inj inj 0 cparasitic c=9f
Xw_injb injb 0 cparasitic c=9f
Xr_inj_a inj inj_a Rparasitic r=4
Xr_injb_b injb injb_b Rparasitic r=4
Xw_inj_a inj_a 0 cparasitic c=3f
Xw_injb_b injb_b 0 cparasitic c=3f"""


def sampler_loads(toggling):
    """The three samplers on p1/n1 and p2/n2, inputs not shorted."""
    if LOAD not in LOADS:
        raise ValueError(f"DCO_LOAD={LOAD} is none of {', '.join(LOADS)}")
    if LOAD == "static" and not toggling:
        # with the clocks held, the trims and the output stage carry no signal and move the ring by under 1e-8
        unclocked = load_copy(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "sampler", "sampler_unclocked",
                              SAMPLER_TRIM_AND_OUTPUT)
        return f"""{unclocked}
Vshort short_drive 0 0
Rshort short_drive short {DRIVE_OHMS}
Xsa vdd 0 p1 n1 inj_a short 0 0 0 0 0 0 early_a sampler_unclocked
Xsb vdd 0 p1 n1 injb_b short 0 0 0 0 0 0 early_b sampler_unclocked
Xsc vdd 0 p2 n2 inj_a short 0 0 0 0 0 0 early_c sampler_unclocked"""
    return f"""* trims at zero offset
Vtrim trim_high 0 {spicerun.corner()["vdd"]}
Vshort short_drive 0 0
Rshort short_drive short {DRIVE_OHMS}
Xsa vdd 0 p1 n1 inj_a short trim_high 0 0 0 0 0 early_a sampler
Xsb vdd 0 p1 n1 injb_b short trim_high 0 0 0 0 0 early_b sampler
Xsc vdd 0 p2 n2 inj_a short trim_high 0 0 0 0 0 early_c sampler
Xw_early_a early_a 0 cparasitic c=10f
Xw_early_b early_b 0 cparasitic c=10f
Xw_early_c early_c 0 cparasitic c=10f"""


def fixture(bands, fines, inj_en=0, toggling=False):
    """The DCO fed by the bias cell and loaded as in the IP: three samplers, output buffer, prescaler."""
    vdd = spicerun.corner()["vdd"]
    return f"""{spicerun.includes("spice/dco.spice")}

* a 1 Tohm shunt on every node, because without it the operating point fails to converge at ss and -40 C
.option rshunt=1e12

Vdd vdd 0 {vdd}
Vdco vdd_dco 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd iref bias
Xw_iref iref 0 cparasitic c=8f
Vstartup startup_drive 0 0
Rstartup startup_drive startup {DRIVE_OHMS}
Ven inj_en_drive 0 {vdd * inj_en}
Ren inj_en_drive inj_en {DRIVE_OHMS}
{injection_sources(vdd, toggling)}
{code_sources("band", 5, bands, vdd)}
{code_sources("fine", 10, fines, vdd)}
Xdut vdd_dco 0 iref pd inj injb inj_en p1 n1 p2 n2 p3 n3 {pins("band", 5)} {pins("fine", 10)} startup dco

* samplers at the injector and on p2/n2
{sampler_loads(toggling)}

* output buffer with the serializer pin, prescaler on its divider output
Xob vdd 0 p2 n2 clk_out clk_div outbuf
Xw_clk_out clk_out 0 cparasitic c=10f
Xload clk_out 0 cap_cmim w=11.55u l=11.55u
Xw_clk_div clk_div 0 cparasitic c=4f
Xps vdd 0 clk_div div8 prescaler
Xw_div8 div8 0 cparasitic c=10f
"""


def ring_start(vring=None):
    """Ring held at one static state, with vring held where it will run, or left where the static ring puts it."""
    vdd = spicerun.corner()["vdd"]
    held = "" if vring is None else f" v(xdut.vring)={vring:.4f}"
    return f".ic v(p1)=0 v(n1)={0.7 * vdd:.3f} v(p2)={0.7 * vdd:.3f} v(n2)=0" + held


class Runs:
    """Transients that start from the state at the end of the first one.

    The fixture's operating point needs about 1500 Newton iterations through gmin stepping,
    and .nodeset does not help a transient that also has .ic lines, so only the first run
    finds it.  Later runs hold the saved state while their first point is found, except the
    code inputs, the DAC legs and decoder and the bank, which start free so that they match
    each run's codes and do not kick the DAC gate.  vring is held at each run's own estimate,
    and the ring either carries on from the saved cycle or starts again from a static state
    with vring where that state puts it, as the ring start of a static operating point.
    """

    FREE = ("band", "fine", "xdut.xbank.", "xdut.xdac.")
    HELD = ("xdut.xdac.gate",)
    RING = ("p1", "n1", "p2", "n2", "p3", "n3")

    def __init__(self):
        self.saved = False

    def transient(self, name, body, vring, stop, step, vectors, finish="", restart=False):
        if not self.saved:
            start = ring_start(vring)
            finish += f"\nwrnodev {name}.ic"
        else:
            start = ".include fixture_state.ic\n" + (ring_start() if restart else f".include fixture_ring.ic\n.ic v(xdut.vring)={vring:.4f}")
        lines = [body, start, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                 f"tran {step:.6e} {stop:.6e} 0 {step:.6e}", f"wrdata {name}.txt " + " ".join(vectors), finish, ".endc"]
        values = spicerun.run(name, "\n".join(lines))
        if not self.saved:
            self.keep(spicerun.folder() / f"{name}.ic")
        return read_wrdata(spicerun.folder() / f"{name}.txt"), values

    def keep(self, saved):
        if not saved.is_file():
            raise spicerun.SimulationError(f"{saved}: the state at the end of the first run was not written")
        state, ring = [], []
        for line in saved.read_text().splitlines():
            node = line.split()[1][2:-1] if line.startswith(".ic ") else None
            if node in self.RING:
                ring.append(line)
            elif node and node != "xdut.vring" and (node in self.HELD or not node.startswith(self.FREE)):
                state.append(line)
        if len(state) < 50 or len(ring) != len(self.RING):
            raise spicerun.SimulationError(f"{saved}: {len(state)} node voltages and {len(ring)} ring nodes")
        (spicerun.folder() / "fixture_state.ic").write_text("\n".join(state) + "\n")
        (spicerun.folder() / "fixture_ring.ic").write_text("\n".join(ring) + "\n")
        self.saved = True


def differential(record):
    return record["v(p1)"] - record["v(n1)"]


def mean_over(record, vector, start, stop):
    time = record["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError(f"no samples of {vector} between {start:.6g} and {stop:.6g} s")
    return float(np.trapezoid(record[vector][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def sweep_group(runs, name, fine, bands, periods, vring):
    """Frequency and mean vring of each band in turn at one fine code, in one run."""
    lengths = [SEGMENT_PERIODS * period for period in periods]
    lengths[0] += FIRST_SEGMENT_EXTRA
    bounds = np.concatenate([[0.0], np.cumsum(lengths)])
    step = min(periods) / (1.1 * STEPS_PER_PERIOD)
    finish = "\n".join([
        "let header_vdss = @n.xdut.xdac.xmh.nsg13_lv_pmos[vdss]",
        "let leg_vdss = @n.xdut.xdac.xmt6.nsg13_lv_pmos[vdss]",
        "print header_vdss leg_vdss"])
    record, values = runs.transient(name, fixture(list(zip(bounds[:-1], bands)), [(0, fine)]), vring, bounds[-1] + step, step,
                                    ["v(p1)", "v(n1)", "v(xdut.vring)", "v(xdut.xdac.seg6)"], finish)
    found = segment_frequencies(record["time"], differential(record), bounds, SETTLE_PERIODS, MEASURED_PERIODS)
    rings = [mean_over(record, "v(xdut.vring)", start + (stop - start) / 3, stop) for start, stop in zip(bounds[:-1], bounds[1:])]
    last = (bounds[-2] + (bounds[-1] - bounds[-2]) / 3, bounds[-1])
    leg = mean_over(record, "v(xdut.xdac.seg6)", *last)
    return found, rings, {"leg": leg, "header_vdss": values["header_vdss"], "leg_vdss": values["leg_vdss"]}


def sweep(runs, name, fine, periods, vring):
    """Every band at one fine code, slowest band first, in groups that each get their own time step.

    periods holds a first guess for every band.  Once two groups are measured, the
    next group's periods come from a straight line through the measured ones, since
    the period grows about linearly with the switched capacitance.
    """
    found, rings = {}, {}
    order = list(reversed(range(BANDS)))
    for first in range(0, BANDS, GROUP):
        bands = order[first:first + GROUP]
        guess = [periods[band] for band in bands]
        if len(found) >= 2 * GROUP:
            measured = sorted(found)
            slope, offset = np.polyfit(measured, [1 / found[band] for band in measured], 1)
            guess = [1.05 * (offset + slope * band) for band in bands]
        try:
            group, ring, end = sweep_group(runs, f"{name}_{bands[0]}", fine, bands, guess, vring)
        except ValueError:
            # a segment of exactly three cycles can hold two crossings, so such a group runs again with longer ones
            group, ring, end = sweep_group(runs, f"{name}_{bands[0]}_again", fine, bands, [RETRY_STRETCH * period for period in guess], vring)
        found.update(zip(bands, group))
        rings.update(zip(bands, ring))
        vring = ring[-1]
    return np.array([found[band] for band in range(BANDS)]), np.array([rings[band] for band in range(BANDS)]), end


def code_for(target_hz, low, high):
    """Band whose fine range holds the target nearest its middle, and the fine code by interpolation."""
    best = None
    for band in range(len(low)):
        if low[band] <= target_hz <= high[band]:
            share = (target_hz - low[band]) / (high[band] - low[band])
            if best is None or abs(share - 0.5) < best[0]:
                best = (abs(share - 0.5), band, share)
    if best is None:
        raise ValueError(f"{target_hz / 1e6:.1f} MHz lies outside every band")
    fine = min(max(round(FINE_TOP * best[2]), KDCO_SPAN), FINE_TOP - KDCO_SPAN)
    return best[1], fine


def main():
    vdd = spicerun.corner()["vdd"]
    runs = Runs()

    # slowest band first, for the lengths of the sweep segments
    record, _ = runs.transient("dco_slowest", fixture([(0, BANDS - 1)], [(0, 0)]), vdd - VRING_DROP_GUESS, SLOWEST_STOP, 80e-12,
                               ["v(p1)", "v(n1)", "v(xdut.vring)"])
    slowest = frequency(record["time"], differential(record), SLOWEST_SETTLE, SLOWEST_STOP)
    vring_slowest = mean_over(record, "v(xdut.vring)", SLOWEST_SETTLE, SLOWEST_STOP)
    guess = [1 / slowest * (1 + (BANK_RATIO_GUESS - 1) * band / (BANDS - 1)) / BANK_RATIO_GUESS for band in range(BANDS)]

    # every band at both ends of the fine range
    low, vring_low, _ = sweep(runs, "dco_low", 0, guess, vring_slowest)
    periods = [1 / (low[band] * FINE_RATIO_GUESS) for band in range(BANDS)]
    high, vring_high, end = sweep(runs, "dco_high", FINE_TOP, periods, vring_slowest + FINE_VRING_RISE)
    table = band_table(low, high)
    for band in range(BANDS):
        print(f"band {band:2d}: {low[band] / 1e6:7.1f} to {high[band] / 1e6:7.1f} MHz, fine range {table.fine_range_pct[band]:5.1f}%")

    band_minutes = spicerun.cpu_minutes()

    # headroom of the header and of the largest leg at the highest current
    header_margin = vdd - vring_high[0] - end["header_vdss"]
    leg_margin = vdd - end["leg"] - end["leg_vdss"]

    # the 600 MHz code: start, injection enabled without edges, and the fine gain
    band, fine = code_for(TARGET_MHZ * 1e6, low, high)
    share = fine / FINE_TOP
    vring = vring_low[band] + share * (vring_high[band] - vring_low[band])
    period = 1 / (TARGET_MHZ * 1e6)
    step = period / STEPS_PER_PERIOD
    vectors = ["v(p1)", "v(n1)", "v(xdut.vring)", "i(vdco)"]
    start, _ = runs.transient("dco_600", fixture([(0, band)], [(0, fine)], toggling=True), vring, START_STOP, step, vectors, restart=True)
    f_600 = frequency(start["time"], differential(start), *START_WINDOW)
    enabled, _ = runs.transient("dco_600_enabled", fixture([(0, band)], [(0, fine)], inj_en=1), vring, SHORT_STOP, step, vectors)
    f_enabled = frequency(enabled["time"], differential(enabled), *SHORT_WINDOW)

    # the two fine codes either side, injection disabled and no edges, also stand for the code between them
    gain = {}
    for offset in (-KDCO_SPAN, KDCO_SPAN):
        record, _ = runs.transient(f"dco_600_fine{offset:+d}", fixture([(0, band)], [(0, fine + offset)]), vring, SHORT_STOP, step, vectors)
        gain[offset] = frequency(record["time"], differential(record), *SHORT_WINDOW)
    kdco = (gain[KDCO_SPAN] - gain[-KDCO_SPAN]) / (2 * KDCO_SPAN)
    current = -mean_over(start, "i(vdco)", *START_WINDOW)
    p1 = start["v(p1)"][start["time"] >= START_WINDOW[0]]

    code_minutes = spicerun.cpu_minutes() - band_minutes

    # DAC alone at the 600 MHz vring: linearity, settling, and the ring start replayed
    dac_current = dac.sweep(vring)
    linear = linearity(dac_current)
    settle = dac.settling(vring, linear.lsb)
    slope = sensitivity(gain[-KDCO_SPAN], gain[KDCO_SPAN], dac_current[fine - KDCO_SPAN], dac_current[fine + KDCO_SPAN])
    drift = {}
    for name, opened in (("start", 0.0), ("searches", BIAS_WAIT)):
        begin = max(opened, START_WINDOW[0])
        time, ring_current = dac.replay(start["time"], start["v(xdut.vring)"], opened, begin + DRIFT_SPAN + DRIFT_WINDOW, f"dac_replay_{name}")
        replayed = {"time": time, "i": ring_current}
        early = mean_over(replayed, "i", begin, begin + DRIFT_WINDOW)
        late = mean_over(replayed, "i", begin + DRIFT_SPAN, begin + DRIFT_SPAN + DRIFT_WINDOW)
        drift[name] = 100 * (math.exp(slope * math.log(late / early)) - 1)

    figures = {
        "f_min_mhz": table.f_min / 1e6,
        "f_max_mhz": table.f_max / 1e6,
        "overlap_min_pct": table.overlap_min_pct,
        "fine_range_min_pct": table.fine_range_min_pct,
        "band_step_max_pct": table.band_step_max_pct,
        "fine_over_step": table.fine_over_step,
        "bank_ratio": table.bank_ratio,
        "slowest_band": table.slowest_band,
        "header_margin_v": min(header_margin, leg_margin),
        "code_600_band": band,
        "code_600_fine": fine,
        "f_600_mhz": f_600 / 1e6,
        "kdco_khz_per_code": kdco / 1e3,
        "dco_current_ma": current * 1e3,
        "dco_power_mw": current * vdd * 1e3,
        "vring_600_v": vring,
        "swing_600_v": float(p1.max() - p1.min()),
        "inj_shift_pct": abs(100 * (2 * f_enabled / (gain[KDCO_SPAN] + gain[-KDCO_SPAN]) - 1)),
        "dnl_max_lsb": abs(linear.worst_dnl),
        "dnl_step_min_lsb": linear.min_step_lsb,
        "monotonic": int(linear.monotonic),
        "lsb_na": linear.lsb * 1e9,
        "gate_settle_us": settle["ring"] * 1e6,
        "bypass_settle_us": settle["bypass"] * 1e6,
        "fine_settle_us": settle["fine"] * 1e6,
        "frequency_per_current": slope,
        "start_drift_pct": abs(drift["start"]),
        "ring_drift_pct": abs(drift["searches"]),
        "band_cpu_minutes": band_minutes,
        "code_600_cpu_minutes": code_minutes,
        "dac_cpu_minutes": spicerun.cpu_minutes() - band_minutes - code_minutes,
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
