"""ngspice decks of the noise budget, run in the folder and at the corner that signoff gives."""

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spicerun  # noqa: E402
from measure.edges import crossings, differential_crossings  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

RING = ("p1", "n1", "p2", "n2", "p3", "n3")
# the band bank loads the second and third stages, away from the injected and sampled p1/n1
BANK_NODES = ("p2", "n2", "p3", "n3")
STAGES = (("p1", "n1"), ("p2", "n2"), ("p3", "n3"))
KICKED = ("stage1_", "stage2_", "stage3_")
QUIET = "quiet_"
QUIET_VRING = "xquiet_ring.xdco.vring"
OUTBUFS = ("outbuf_a_", "outbuf_b_")

SETTLE_PERIODS = 6
KICK_SPACING = 3
KICKS_PER_STAGE = 8
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
SETTLE_AFTER_KICK = 2.5
STEPS_PER_PERIOD = 40
BIAS_INSTANTS = 24
MAX_PHASE_GAP = 0.3
NOISE_FREQUENCIES = "dec 1 1k 1g"
DAC_FREQUENCIES = "dec 5 1k 1g"
SOURCE_OHMS = 100
FRONT_END_STEP = 500e-12
FRONT_END_KICK = 0.5e-15
FRONT_END_RELTOL = 1e-4
SWITCHING_SWING = 0.6
SHORTEST_TRANSITION = 150e-12
FRONT_END_INSTANTS = 5
FRONT_END_SETTLE = 1
BIT_OHMS = 2000
SAMPLER_FREQUENCIES = "dec 20 1k 10t"
OUTBUF_KICK = 0.2e-15
OUTBUF_KICK_SPACING = 4
OUTBUF_SWING = 0.1
OUTBUF_INSTANTS = 5
WIRE_CLK_OUT = "10f"


class NoiseRunError(RuntimeError):
    pass


def _bits(name, value, width, vdd):
    lines = []
    for bit in range(width):
        level = vdd if value >> bit & 1 else 0
        lines += [f"V{name}{bit} {name}_drive{bit} 0 {level}", f"R{name}{bit} {name}_drive{bit} {name}[{bit}] {BIT_OHMS}"]
    return lines


def _bus(name, width):
    return " ".join(f"{name}[{bit}]" for bit in reversed(range(width)))


def ring_cell(band, fine):
    """Subcircuit noise_ring, with the supply: the DCO as placed in the IP, fed by the bias cell,
    reference held low, injection enabled, and loaded by the three samplers, the output buffer with
    the serializer pin and the prescaler. Its pins are vdd and the six ring nodes."""
    vdd = spicerun.corner()["vdd"]
    lines = [f".subckt noise_ring vdd {' '.join(RING)}",
             "Vpd pd 0 0",
             "Xbias vdd 0 pd iref bias", "Xw_iref iref 0 cparasitic c=8f",
             "* injection clocks held as between reference edges",
             "Vinj inj_drive 0 0", f"Rinj inj_drive inj {SOURCE_OHMS}",
             f"Vinjb injb_drive 0 {vdd}", f"Rinjb injb_drive injb {SOURCE_OHMS}",
             f"Ven inj_en_drive 0 {vdd}", f"Ren inj_en_drive inj_en {BIT_OHMS}",
             "Vstartup startup_drive 0 0", f"Rstartup startup_drive startup {BIT_OHMS}",
             "Vtrim trim_drive 0 0", f"Rtrim trim_drive trim {BIT_OHMS}"]
    lines += _bits("band", band, 5, vdd) + _bits("fine", fine, 10, vdd)
    lines += [f"Xdco vdd 0 iref pd inj injb inj_en {' '.join(RING)} {_bus('band', 5)} {_bus('fine', 10)} startup dco",
              "* samplers a and b on p1/n1, c on p2/n2",
              "Xsa vdd 0 p1 n1 inj 0 trim trim trim trim trim trim early_a sampler",
              "Xsb vdd 0 p1 n1 injb 0 trim trim trim trim trim trim early_b sampler",
              "Xsc vdd 0 p2 n2 inj 0 trim trim trim trim trim trim early_c sampler",
              "Xw_early_a early_a 0 cparasitic c=10f",
              "Xw_early_b early_b 0 cparasitic c=10f",
              "Xw_early_c early_c 0 cparasitic c=10f",
              "* output buffer, serializer pin and prescaler",
              "Xob vdd 0 p2 n2 clk_out clk_div outbuf",
              "Xload clk_out 0 cap_cmim w=11.55u l=11.55u",
              f"Xw_clk_out clk_out 0 cparasitic c={WIRE_CLK_OUT}",
              "Xw_clk_div clk_div 0 cparasitic c=4f",
              "Xps vdd 0 clk_div div8 prescaler",
              "Xw_div8 div8 0 cparasitic c=10f",
              ".ends noise_ring"]
    return "\n".join([spicerun.includes("spice/dco.spice")] + lines + [f"Vdd vdd 0 {vdd}"])


def _kick_sources(kicks):
    """One PWL current source a kicked node, a triangle of KICK_CHARGE for each kick."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    lines = []
    for node in sorted({node for node, _ in kicks}):
        points = ["0 0"]
        for time in sorted(time for kicked, time in kicks if kicked == node):
            points += [f"{time:.6e} 0", f"{time + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{time + KICK_WIDTH:.6e} 0"]
        lines.append(f"Ikick_{node} 0 {node} PWL({' '.join(points)})")
    return lines


def _ring_deck(name, band, fine, stop, step, copies, kicks=(), extra=()):
    vdd = spicerun.corner()["vdd"]
    start, vectors, lines = [], [], [ring_cell(band, fine)]
    for prefix in copies:
        nodes = [prefix + node for node in RING]
        lines.append(f"X{prefix}ring vdd {' '.join(nodes)} noise_ring")
        start += [f"v({prefix}{node})={level:.3f}" for node, level in (("p1", 0), ("n1", 0.7 * vdd), ("p2", 0.7 * vdd), ("n2", 0))]
        vectors += [f"v({node})" for node in nodes]
        if prefix == QUIET or prefix in OUTBUFS:
            vectors += [f"v({outbuf_node(prefix, net)})" for net in outbuf_path()]
    vectors.append(f"v({QUIET_VRING})")
    return "\n".join(lines + ["* kicks"] + _kick_sources(kicks) + list(extra) + [
        ".ic " + " ".join(start),
        ".control",
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"save {' '.join(vectors)}",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f"wrdata {name}.txt {' '.join(vectors)}",
        ".endc"])


def ring_start(band, fine, period_guess):
    """The ring alone from the start that the kicked run uses, to time the kicks.
    Returns the period over its last cycles, the time of its last rising crossing, its last
    cycle, and the waveform."""
    step = period_guess / STEPS_PER_PERIOD
    spicerun.run("noise_ring_start", _ring_deck("noise_ring_start", band, fine, (SETTLE_PERIODS + 1) * period_guess, step, [QUIET]))
    wave = read_wrdata(spicerun.folder() / "noise_ring_start.txt")
    times, falling = ring_crossings(wave, QUIET)
    rising = times[~falling]
    if len(rising) < 4:
        raise NoiseRunError(f"the ring made only {len(rising)} cycles in {SETTLE_PERIODS + 1} expected periods")
    return float(np.median(np.diff(rising[-4:]))), float(rising[-1]), float(rising[-1] - rising[-2]), wave


def kick_plan(period, start):
    """Kick times: the copy of stage s has only its p and n nodes kicked, in turn, each kick
    4 5/8 cycles after the last, so that the n kicks, moved half a cycle onto their p node,
    fill the cycle in eighths. Returns (copy prefix, node, time) in time order."""
    plan = []
    for slot in range(KICKS_PER_STAGE):
        time = start + (1 + slot * (KICK_SPACING + 0.625)) * period
        for stage, nodes in enumerate(STAGES):
            plan.append((KICKED[stage], nodes[slot % 2], time))
    return plan


def ring_kicked(band, fine, period_guess):
    """A quiet copy of the ring and one kicked copy a stage, in one transient from the same start,
    so that every copy shares every time step and the quiet one gives the unkicked crossings."""
    period, start, last, start_wave = ring_start(band, fine, period_guess)
    plan = kick_plan(period, start)
    outbuf_plan = outbuf_kick_plan(outbuf_transitions(start_wave, last), last, start)
    stop = max(plan[-1][2], max(kick for *_, kick in outbuf_plan)) + (KICK_SPACING + 2) * period
    sources = [(prefix + node, time) for prefix, node, time in plan]
    extra = _outbuf_kick_sources(outbuf_plan)
    deck = _ring_deck("noise_ring_kicks", band, fine, stop, period / STEPS_PER_PERIOD, list(KICKED) + [QUIET, *OUTBUFS],
                      sources, extra)
    spicerun.run("noise_ring_kicks", deck)
    return plan, outbuf_plan, read_wrdata(spicerun.folder() / "noise_ring_kicks.txt")


def _column(wave, node):
    for key in (f"v({node})", node):
        if key in wave:
            return wave[key]
    raise NoiseRunError(f"no vector for {node} in the ring waveform (columns {sorted(wave)})")


def ring_crossings(wave, prefix=""):
    """Rising and falling crossings of p1 - n1, as (times, falling flags)."""
    time = wave["time"]
    positive, negative = _column(wave, prefix + "p1"), _column(wave, prefix + "n1")
    rising = differential_crossings(time, positive, negative, "rise")
    falling = differential_crossings(time, positive, negative, "fall")
    times = np.concatenate([rising, falling])
    flags = np.concatenate([np.zeros(len(rising), bool), np.ones(len(falling), bool)])
    order = np.argsort(times)
    return times[order], flags[order]


def isf_kicks(band, fine, period_guess):
    """The ring's impulse sensitivity from charge kicks.

    Returns the period, a list of (node, phase in cycles from the rising crossing of p1 - n1,
    lasting delay of the crossings per kick charge in s/C, time), the largest spread of the delay
    between two kicks (s), the waveform for the bias points, and the output buffer's kicks, which
    the same run carries on a copy of its own."""
    plan, outbuf_plan, wave = ring_kicked(band, fine, period_guess)
    return (*kick_response(plan, wave), outbuf_plan)


def kick_response(plan, wave):
    """isf_kicks on a finished run."""
    from model import noise

    quiet_times, quiet_falling = ring_crossings(wave, QUIET)
    rising = quiet_times[~quiet_falling]
    if len(rising) < SETTLE_PERIODS:
        raise NoiseRunError(f"the ring made only {len(rising)} cycles")
    period = float(np.median(np.diff(rising[SETTLE_PERIODS // 2:])))

    kicks, spread = [], 0.0
    for prefix in KICKED:
        mine = [(node, time) for copy, node, time in plan if copy == prefix]
        times, falling = ring_crossings(wave, prefix)

        # a kicked copy may gain or lose the last crossing of the run
        common = min(len(times), len(quiet_times))
        if np.any(falling[:common] != quiet_falling[:common]) or np.max(np.abs(times[:common] - quiet_times[:common])) > period / 4:
            raise NoiseRunError(f"the ring copy {prefix} and the quiet one do not cross together")
        try:
            shifts, copy_spread = noise.kick_shifts(times[:common], quiet_times[:common],
                                                    [time for _, time in mine], SETTLE_AFTER_KICK * period)
        except ValueError as error:
            raise NoiseRunError(f"ring copy {prefix}: {error}") from None
        spread = max(spread, copy_spread)

        kicked_rising = times[~falling]
        for (node, time), shift in zip(mine, shifts):
            previous = kicked_rising[kicked_rising <= time]
            if len(previous) == 0:
                raise NoiseRunError(f"no rising crossing before the kick at {time:.4e} s")
            phase = (time + KICK_WIDTH / 2 - previous[-1]) / period
            kicks.append((node, phase % 1.0, float(shift) / KICK_CHARGE, time))
    largest = max(abs(value) for _, _, value, _ in kicks) * KICK_CHARGE
    if largest < 10 * spread:
        raise NoiseRunError(f"the largest kick moved the ring by {largest * 1e12:.3f} ps, within ten times "
                            f"the numerical spread of {spread * 1e12:.3f} ps")
    return period, kicks, spread, wave


def bias_points(wave, period, before):
    """Voltages of the quiet ring's nodes and vring at BIAS_INSTANTS instants of the last whole cycle
    before the instant before, with their phases from its rising crossing of p1 - n1."""
    times, falling = ring_crossings(wave, QUIET)
    rising = times[~falling]
    rising = rising[rising <= before - period]
    if len(rising) == 0:
        raise NoiseRunError(f"no whole cycle of the ring before {before:.4e} s")
    start = rising[-1]
    phases = np.arange(BIAS_INSTANTS) / BIAS_INSTANTS
    points = []
    for instant in start + period * phases:
        point = {node: float(np.interp(instant, wave["time"], _column(wave, QUIET + node))) for node in RING}
        point["vring"] = float(np.interp(instant, wave["time"], _column(wave, QUIET_VRING)))
        points.append(point)
    return phases, points


def _run_noise(name, body):
    """spicerun.run for a deck with .noise, which fails if ngspice solved it with KLU: KLU gives wrong
    noise densities, so a configuration that turns it on must not pass unnoticed."""
    values = spicerun.run(name, body)
    log = (spicerun.folder() / f"{name}.log").read_text()
    if re.search(r"Using KLU", log, re.I):
        raise NoiseRunError(f"{name}: ngspice used KLU, which gives wrong .noise results")
    return values


def _noise_table(path):
    """Columns of a wrdata file of a noise plot, by name (the first of any repeated name)."""
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise NoiseRunError(f"{path}: no noise spectrum")
    # some models name their noise sources with spaces ("body 1/f noise"), so a word that does not
    # start a vector name belongs to the one before it
    names = []
    for word in lines[0].split():
        if word.startswith(("frequency", "onoise_", "inoise_")) or not names:
            names.append(word)
        else:
            names[-1] += " " + word
    table = np.loadtxt(lines[1:], ndmin=2)
    if table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise NoiseRunError(f"{path}: {table.shape[1]} columns under {len(names)} names")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, table[:, index])
    return columns


def element_totals(names):
    """Names of the noise vectors that hold one element's whole noise: every onoise_ vector that is
    not a part (NAME_part) of another in the list."""
    candidates = [name for name in names if name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total")]
    parents = set(candidates)
    return [name for name in dict.fromkeys(candidates)
            if not any(name.startswith(parent + "_") for parent in parents if parent != name)]


def held_noise(name, circuit, jobs):
    """Noise of every element, one job at a time, into a sensed net with the circuit held at a bias
    point. jobs: (label, {hold source: level}, sensed output, input source) tuples.
    A first deck runs the first job once to name the elements.
    Returns (frequency, {label: {element: density in A^2/Hz}})."""
    def setup(levels, output, source):
        return [f"alter {hold} = {level:.6f}" for hold, level in levels.items()] + [
            f"noise v({output}) {source} {NOISE_FREQUENCIES} 1", "setplot previous"]

    head = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    _, levels, output, source = jobs[0]
    _run_noise(f"{name}_elements", "\n".join(circuit + head + setup(levels, output, source) + [f"wrdata {name}_elements.txt all", ".endc"]))
    elements = element_totals(_noise_table(spicerun.folder() / f"{name}_elements.txt"))
    if not elements:
        raise NoiseRunError(f"{name}: ngspice named no noise source")

    control = list(head)
    for index, (_, levels, output, source) in enumerate(jobs):
        control += setup(levels, output, source)
        control += [f"wrdata {name}_{index}.txt onoise_spectrum {' '.join(elements)}", "destroy all"]
    _run_noise(name, "\n".join(circuit + control + [".endc"]))

    frequency, result = None, {}
    for index, (label, _, _, _) in enumerate(jobs):
        columns = _noise_table(spicerun.folder() / f"{name}_{index}.txt")
        if frequency is None:
            frequency = columns["frequency"]
        elif not np.array_equal(frequency, columns["frequency"]):
            raise NoiseRunError(f"{name}_{index}.txt has other frequencies")
        parts = {element.removeprefix("onoise_"): columns[element] ** 2 for element in elements}
        total = columns["onoise_spectrum"] ** 2
        if not np.allclose(sum(parts.values()), total, rtol=0.02, atol=1e-40):
            raise NoiseRunError(f"{name}_{index}.txt: the elements do not add up to the total noise")
        result[label] = parts
    return frequency, result


def ring_node_noise(band, fine, points):
    """Noise current of every device into each ring node, with every ring node and vring held at
    each bias point. Only the core and the bank are placed: the loads meet the ring at gates and
    plates, so with every ring node held they add no noise current at the offsets of the budget.
    Returns (frequency, {node: {device: array [instant, frequency] in A^2/Hz}})."""
    vdd = spicerun.corner()["vdd"]
    circuit = [spicerun.includes(), "* ring held at a bias point of the cycle",
               f"Vdd vdd 0 {vdd}", "Vinj inj 0 0", f"Vinjb injb 0 {vdd}", f"Ven inj_en 0 {vdd}"]
    circuit += [f"Vband{bit} band[{bit}] 0 {vdd if band >> bit & 1 else 0}" for bit in range(5)]
    circuit += [f"Xcore vring 0 {' '.join(RING)} inj injb inj_en vdd dco_core",
                f"Xbank vdd 0 {' '.join(BANK_NODES)} {_bus('band', 5)} dco_bank"]
    for node in RING:
        circuit += [f"Vhold_{node} hold_{node} 0 {points[0][node]:.6f}",
                    f"Vsense_{node} hold_{node} {node} 0",
                    f"Hsense_{node} sense_{node} 0 Vsense_{node} 1"]
    circuit += [f"Vhold_vring vring 0 {points[0]['vring']:.6f} ac 1"]

    jobs = []
    for index, point in enumerate(points):
        levels = {f"Vhold_{node}": point[node] for node in RING}
        levels["Vhold_vring"] = point["vring"]
        jobs += [((index, node), levels, f"sense_{node}", "Vhold_vring") for node in RING]
    frequency, found = held_noise("noise_ring_bias", circuit, jobs)

    spectra = {}
    for node in RING:
        devices = found[0, node].keys()
        spectra[node] = {device: np.array([found[index, node][device] for index in range(len(points))])
                         for device in devices}
        spectra[node] = {device: psd for device, psd in spectra[node].items()
                         if np.any(psd > 0) and device.startswith(("n.xcore.", "n.xbank.", "r.xcore.", "r.xbank."))}
    return frequency, spectra


def dac_noise(fine, vring, codes=32):
    """Noise of the DAC's output current into vring, held at its operating voltage, with the bias cell
    feeding iref, and the DAC's current step a code at that point.
    Returns (frequency, density in A^2/Hz, amperes a code)."""
    vdd = spicerun.corner()["vdd"]
    low, high = max(fine - codes, 0), min(fine + codes, 1023)

    def levels(code):
        return {bit: vdd if code >> bit & 1 else 0 for bit in range(10)}

    lines = [spicerun.includes(), "* bias cell and DAC, vring held",
             f"Vdd vdd 0 {vdd}", "Vpd pd 0 0", "Vstartup startup 0 0",
             "Xbias vdd 0 pd iref bias", "Xw_iref iref 0 cparasitic c=8f"]
    lines += [f"Vfine{bit} fine[{bit}] 0 {level}" for bit, level in levels(fine).items()]
    lines += [f"Xdac vdd vring iref pd {_bus('fine', 10)} startup 0 dco_dac",
              f"Vhold hold 0 {vring:.6f} ac 1", "Vsense vring hold 0", "Hsense sense 0 Vsense 1"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"noise v(sense) Vhold {DAC_FREQUENCIES}",
               "setplot previous",
               "wrdata noise_dac.txt onoise_spectrum",
               "destroy all"]
    for name, code in (("low", low), ("high", high)):
        control += [f"alter Vfine{bit} = {level}" for bit, level in levels(code).items()]
        control += ["op", f"let current_{name} = i(Vsense)", f"print current_{name}", "destroy all"]
    control.append(".endc")
    values = _run_noise("noise_dac", "\n".join(lines + control))
    table = read_wrdata(spicerun.folder() / "noise_dac.txt")
    step = (values["current_high"] - values["current_low"]) / (high - low)
    if not np.isfinite(step) or step == 0:
        raise NoiseRunError(f"the DAC current does not move with the code ({step} A a code)")
    return table["frequency"], table["onoise_spectrum"] ** 2, abs(step)


def subcircuit_nets(cell):
    """Ports and inner nets of a cell in the netlist that signoff gives."""
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    lines = text.replace("\n+", " ").splitlines()
    ports, nets, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == cell:
            ports, inside = [word.lower() for word in words[2:]], True
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside and words[0][0].lower() in "xrcmd":
            terminals = [word.lower() for word in words[1:] if "=" not in word]
            for net in terminals[:-1]:
                if net not in nets:
                    nets.append(net)
    if ports is None:
        raise NoiseRunError(f"no .subckt {cell} in {os.environ['SIGNOFF_NETLIST']}")
    return ports, [net for net in nets if net not in ports]


def front_end_cell(fits, point):
    """Subcircuit noise_front_end: dcc and s2d on their codes, loaded by the injector and the three
    samplers as in the IP, with the ring held as at the injection edge. Its pins are vdd and ref_in."""
    vdd = spicerun.corner()["vdd"]
    lines = [".subckt noise_front_end vdd ref_in"]
    lines += _bits("lengthen", fits.lengthen, 6, vdd) + _bits("shorten", fits.shorten, 6, vdd)
    lines += [f"Xdcc vdd 0 ref_in {_bus('lengthen', 6)} {_bus('shorten', 6)} ref_dc dcc",
              "Xw_ref_dc ref_dc 0 cparasitic c=3f",
              "Xs2d vdd 0 ref_dc inj injb clk_logic s2d",
              "Xw_clk_logic clk_logic 0 cparasitic c=15f",
              "Xw_inj inj 0 cparasitic c=12f", "Xw_injb injb 0 cparasitic c=12f",
              "* injector and samplers, ring held as at the injection edge",
              f"Ven inj_en_drive 0 {vdd}", f"Ren inj_en_drive inj_en {BIT_OHMS}",
              "Vtrim trim_drive 0 0", f"Rtrim trim_drive trim {BIT_OHMS}",
              f"Vring vring 0 {point['vring']:.4f}"]
    lines += [f"Vring_{node} {node} 0 {point[node]:.4f}" for node in RING]
    lines += [f"Xcore vring 0 {' '.join(RING)} inj injb inj_en vdd dco_core",
              "Xsa vdd 0 p1 n1 inj 0 trim trim trim trim trim trim early_a sampler",
              "Xsb vdd 0 p1 n1 injb 0 trim trim trim trim trim trim early_b sampler",
              "Xsc vdd 0 p2 n2 inj 0 trim trim trim trim trim trim early_c sampler",
              "Xw_early_a early_a 0 cparasitic c=10f",
              "Xw_early_b early_b 0 cparasitic c=10f",
              "Xw_early_c early_c 0 cparasitic c=10f",
              ".ends noise_front_end"]
    return "\n".join(lines)


def front_end(fits, point, periods, copies, kicks=(), name="noise_front_end"):
    """Reference source with 300 ps edges, behind 500 ohm into each copy of the front end."""
    vdd = spicerun.corner()["vdd"]
    period = 1 / fits.ref_hz
    lines = [spicerun.includes(), front_end_cell(fits, point), f"Vdd vdd 0 {vdd}", f".options reltol={FRONT_END_RELTOL}",
             f"Vref ref_source 0 PULSE(0 {vdd} {0.5 * period:.4e} 300p 300p {0.5 * period - 300e-12:.4e} {period:.4e})"]
    vectors = []
    for copy in copies:
        lines += [f"Rref_{copy} ref_source {copy}_ref_in 500", f"X{copy}_front vdd {copy}_ref_in noise_front_end"]
        vectors += [f"v({_front_net(copy, net)})" for net in ["ref_in"] + front_end_nets()]
    lines += ["* kicks"] + _front_end_kicks(kicks)
    stop = (periods + 0.5) * period
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"save {' '.join(vectors)}",
               f"tran 2p {stop:.4e} 0 {FRONT_END_STEP:.4e}",
               f"wrdata {name}.txt {' '.join(vectors)}",
               ".endc"]
    spicerun.run(name, "\n".join(lines + control))
    return read_wrdata(spicerun.folder() / f"{name}.txt")


def front_end_nets():
    """Nets of dcc and s2d that can carry the injection edge, as named inside noise_front_end."""
    nets = []
    for cell, instance, outputs in (("dcc", "xdcc", ["ref_dc"]), ("s2d", "xs2d", ["inj", "injb"])):
        _, inner = subcircuit_nets(cell)
        nets += [f"{instance}.{net}" for net in inner] + outputs
    return nets


def _front_net(copy, net):
    return f"{copy}_ref_in" if net == "ref_in" else f"x{copy}_front.{net}"


def _front_end_kicks(kicks):
    peak = 2 * FRONT_END_KICK / KICK_WIDTH
    lines = []
    for index, (node, time) in enumerate(kicks):
        lines.append(f"Ikick{index} 0 {node} PWL(0 0 {time:.6e} 0 {time + KICK_WIDTH / 2:.6e} {peak:.6e} "
                     f"{time + KICK_WIDTH:.6e} 0)")
    return lines


def _injection_instants(wave, vdd, copy):
    """Injection instant of each edge: the mean of the crossings of inj and injb through vdd/2."""
    time = wave["time"]
    inj = crossings(time, _column(wave, _front_net(copy, "inj")), vdd / 2, "both")
    injb = crossings(time, _column(wave, _front_net(copy, "injb")), vdd / 2, "both")
    if len(inj) != len(injb) or len(inj) == 0:
        raise NoiseRunError(f"inj crossed {len(inj)} times and injb {len(injb)} times")
    return (inj + injb) / 2


def reference_edge(fits, index):
    """Time and direction of the reference's edge number index (0 is the first rising edge)."""
    return (index + 1) * 0.5 / fits.ref_hz, "rise" if index % 2 == 0 else "fall"


def front_end_edges(wave, fits, vdd, first, copy):
    """For reference edges first and first + 1: the switching nets whose transition takes at least
    SHORTEST_TRANSITION, each with the times from the edge where it passes 10% and 90% of its swing
    (in order) and 50%. Faster nets are left out because a net's share of the jitter variance grows
    with the cube of its transition time; at the slow corner the nets under 150 ps added under 2%."""
    half = 0.5 / fits.ref_hz
    time = wave["time"]
    edges = {}
    for index in (first, first + 1):
        start, direction = reference_edge(fits, index)
        window = (time >= start) & (time < start + half)
        nets = {}
        for net in front_end_nets():
            values = _column(wave, _front_net(copy, net))[window]
            low, high = float(values.min()), float(values.max())
            if high - low < SWITCHING_SWING * vdd:
                continue
            marks = []
            for share in (0.1, 0.5, 0.9):
                found = crossings(time[window], values, low + share * (high - low), "both")
                if len(found) != 1:
                    break
                marks.append(float(found[0]) - start)
            if len(marks) == 3 and abs(marks[2] - marks[0]) >= SHORTEST_TRANSITION:
                nets[net] = (min(marks[0], marks[2]), max(marks[0], marks[2]), marks[1])
        if not nets:
            raise NoiseRunError(f"no net of the front end switches after the reference {direction} edge at {start:.4e} s")
        edges[direction] = nets
    return edges


def front_end_sensitivity(fits, point, vdd):
    """Delay of the injection instant per kick charge (s/C) for each switching net of each edge,
    kicked where the net passes half its swing, against a quiet copy in the same transient.
    Returns (edges, sensitivities, largest difference of the copies at unkicked edges, quiet waveform)."""
    first = FRONT_END_SETTLE
    wave = front_end(fits, point, (first + 3) / 2, ["quiet"], name="noise_front_end")
    edges = front_end_edges(wave, fits, vdd, first, "quiet")

    plan, kicks = [], []
    queues = {direction: list(edges[direction].items()) for direction in edges}
    index = first + 1
    while queues["rise"] or queues["fall"]:
        start, direction = reference_edge(fits, index)
        if queues[direction]:
            net, (_, _, middle) = queues[direction].pop(0)
            plan.append((direction, net, index))
            kicks.append((_front_net("kicked", net), start + middle - KICK_WIDTH / 2))
        index += 1
    periods = (index + 3) / 2
    twin = front_end(fits, point, periods, ["kicked", "quiet"], kicks, name="noise_front_end_kicks")
    kicked = _injection_instants(twin, vdd, "kicked")
    quiet = _injection_instants(twin, vdd, "quiet")
    if len(kicked) != len(quiet):
        raise NoiseRunError(f"{len(kicked)} injections with kicks against {len(quiet)} without")

    def delay(edge):
        start, _ = reference_edge(fits, edge)
        after = quiet > start
        if not np.any(after):
            raise NoiseRunError(f"no injection after the reference edge at {start:.4e} s")
        where = int(np.argmax(after))
        return kicked[where] - quiet[where]

    kicked_edges = {edge for _, _, edge in plan}
    repeat = max(abs(delay(edge)) for edge in range(first, index + 2) if edge not in kicked_edges)
    sensitivity = {(direction, net): delay(edge) / FRONT_END_KICK for direction, net, edge in plan}
    return edges, sensitivity, repeat, wave


def front_end_noise(fits, wave, edges, sensitivity, instants=FRONT_END_INSTANTS):
    """Noise current of every device into each switching net at instants across its transition
    (10% to 90% of its swing), with every switching net held where the quiet copy had it. The
    sensitivity is taken as the kicked value over that whole window.
    Returns (frequency, {direction: [(times, sensitivities, density [instant, frequency]), ...]}),
    one entry for each net and device."""
    vdd = spicerun.corner()["vdd"]
    nets = ["ref_in"] + [net for net in front_end_nets() if any(net in edges[direction] for direction in edges)]
    circuit = [spicerun.includes(), "* front end held at points of its edges", f"Vdd vdd 0 {vdd}"]
    circuit += _bits("lengthen", fits.lengthen, 6, vdd) + _bits("shorten", fits.shorten, 6, vdd)
    circuit += [f"Xdcc vdd 0 ref_in {_bus('lengthen', 6)} {_bus('shorten', 6)} ref_dc dcc",
                "Xs2d vdd 0 ref_dc inj injb clk_logic s2d"]
    names = {net: f"n{index}" for index, net in enumerate(nets)}
    for net, name in names.items():
        circuit += [f"Vhold_{name} hold_{name} 0 0" + (" ac 1" if net == "ref_in" else ""),
                    f"Vsense_{name} hold_{name} {net} 0", f"Hsense_{name} sense_{name} 0 Vsense_{name} 1"]

    jobs, windows = [], []
    for direction in ("rise", "fall"):
        start = next(reference_edge(fits, index)[0] for index in (FRONT_END_SETTLE, FRONT_END_SETTLE + 1)
                     if reference_edge(fits, index)[1] == direction)
        for net, (early, late, _) in edges[direction].items():
            times = np.linspace(early, late, instants)
            for step, time in enumerate(times):
                levels = {f"Vhold_{name}": float(np.interp(start + time, wave["time"], _column(wave, _front_net("quiet", held))))
                          for held, name in names.items()}
                jobs.append(((direction, net, step), levels, f"sense_{names[net]}", f"Vhold_{names['ref_in']}"))
            windows.append((direction, net, times))
    frequency, found = held_noise("noise_front_end_bias", circuit, jobs)

    result = {"rise": [], "fall": []}
    for direction, net, times in windows:
        devices = found[direction, net, 0].keys()
        for device in devices:
            psd = np.array([found[direction, net, step][device] for step in range(len(times))])
            if np.any(psd > 0) and (".xdcc." in device or ".xs2d." in device):
                result[direction].append((times, np.full(len(times), sensitivity[direction, net]), psd))
    return frequency, result


def ring_isf(kicks, phases):
    """Sensitivity of every ring node at the given phases, from a periodic fit to each stage's kicks
    with its n kicks moved half a cycle onto the p node."""
    from model import noise

    isf, residual = {}, 0.0
    for positive, negative in STAGES:
        samples = [(phase if node == positive else phase + 0.5, value)
                   for node, phase, value, _ in kicks if node in (positive, negative)]
        if len(samples) < 5:
            raise NoiseRunError(f"only {len(samples)} kicks on stage {positive}/{negative}")
        where = np.array([phase for phase, _ in samples]) % 1.0
        values = np.array([value for _, value in samples])
        ordered = np.sort(where)
        gap = max(np.max(np.diff(ordered)), ordered[0] + 1 - ordered[-1])
        if gap > MAX_PHASE_GAP:
            raise NoiseRunError(f"the kicks on stage {positive}/{negative} leave {gap:.2f} of the cycle unsampled")
        function = noise.fit_isf(where, values)
        residual = max(residual, float(np.sqrt(np.mean((function(where) - values) ** 2)) / np.max(np.abs(values))))
        isf[positive] = function(phases)
        isf[negative] = function(np.asarray(phases) - 0.5)
    return isf, residual


def cell_devices(cell):
    """Devices of a cell in the netlist that signoff gives, as (name, model, terminals)."""
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    devices, inside = [], False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside and words[0][0].lower() == "x":
            terminals = [word.lower() for word in words[1:] if "=" not in word]
            devices.append((words[0].lower(), terminals[-1], terminals[:-1]))
    if not devices:
        raise NoiseRunError(f"no devices of {cell} in {os.environ['SIGNOFF_NETLIST']}")
    return devices


def outbuf_path(output="clk_out"):
    """Nets of the output buffer that can move the edge at output: from output back through the
    gates and channels that drive it and the plates that couple it, to the buffer's inputs."""
    ports, _ = subcircuit_nets("outbuf")
    if output not in ports:
        raise NoiseRunError(f"the output buffer has no port {output}")
    stops = set(ports) - {output}
    path = [output]
    grown = True
    while grown:
        grown = False
        for _, model, terminals in cell_devices("outbuf"):
            if "mos" in model:
                drain, gate, source = terminals[:3]
                reached = [gate, source] if drain in path else [gate, drain] if source in path else []
            else:
                reached = [net for net in terminals if net not in path] if any(net in path for net in terminals) else []
            for net in reached:
                if net not in stops and net not in path:
                    path.append(net)
                    grown = True
    return path


def outbuf_node(prefix, net):
    """Node of an output buffer net inside the ring copy prefix."""
    return f"x{prefix}ring.{net}" if net == "clk_out" else f"x{prefix}ring.xob.{net}"


def _transition(time, values, direction, around, period):
    """Times where values pass 10%, 50% and 90% of its swing in its direction transition nearest
    after around - period / 2, or None."""
    window = (time >= around - period) & (time <= around + period)
    low, high = float(values[window].min()), float(values[window].max())
    marks = []
    for share in (0.1, 0.5, 0.9):
        found = crossings(time[window], values[window], low + share * (high - low), direction)
        marks.append(found)
    middles = marks[1][marks[1] >= around - period / 2]
    if len(middles) == 0:
        return None
    middle = middles[0]
    before = marks[0 if direction == "rise" else 2]
    after = marks[2 if direction == "rise" else 0]
    before, after = before[before <= middle], after[after >= middle]
    if len(before) == 0 or len(after) == 0 or after[0] - before[-1] > period / 2:
        return None
    return float(before[-1]), float(middle), float(after[0])


def outbuf_transitions(wave, period):
    """Each transition of the buffer's path nets in the quiet ring's last whole cycle, as
    (net, direction, phase of its middle in cycles from the rising crossing of p1 - n1), the
    shortest from 10% to 90% first. Nets that swing less than OUTBUF_SWING of the supply, or not
    once each way, are left out."""
    vdd = spicerun.corner()["vdd"]
    times, falling = ring_crossings(wave, QUIET)
    rising = times[~falling]
    if len(rising) < 3:
        raise NoiseRunError("the quiet ring made fewer than 3 cycles")
    start = rising[-2]
    time = wave["time"]
    found = []
    for net in outbuf_path():
        values = _column(wave, outbuf_node(QUIET, net))
        cycle = (time >= start - period) & (time <= start + period)
        if np.ptp(values[cycle]) < OUTBUF_SWING * vdd:
            continue
        for direction in ("rise", "fall"):
            marks = _transition(time, values, direction, start + period / 2, period)
            if marks is not None:
                found.append((marks[2] - marks[0], net, direction, ((marks[1] - start) / period) % 1.0))
    if not any(net == "clk_out" for _, net, _, _ in found):
        raise NoiseRunError("clk_out does not switch in the quiet ring's last cycle")
    return [(net, direction, phase) for _, net, direction, phase in sorted(found)]


def outbuf_kick_plan(transitions, period, start):
    """Kick times on the buffer copies, which take the transitions in turn, each copy one every
    OUTBUF_KICK_SPACING cycles from the second cycle after start, centred on its middle.
    Returns (copy, net, direction, phase, time).

    A kick on a net ahead of the buffer's coupling capacitor leaves an offset that loses a little
    under half of itself each cycle, so kicks on one copy are spaced far enough for it to fade. The ring is still
    slowing as the kicked run goes on, so the shortest transitions, which a kick misses most
    easily, are kicked first and period should be the last cycle's."""
    plan = []
    for index, (net, direction, phase) in enumerate(transitions):
        copy, slot = OUTBUFS[index % len(OUTBUFS)], index // len(OUTBUFS)
        plan.append((copy, net, direction, phase, start + (2 + OUTBUF_KICK_SPACING * slot + phase) * period - KICK_WIDTH / 2))
    return plan


def _outbuf_kick_sources(plan):
    peak = 2 * OUTBUF_KICK / KICK_WIDTH
    return [f"Ikick_outbuf{index} 0 {outbuf_node(copy, net)} PWL(0 0 {time:.6e} 0 {time + KICK_WIDTH / 2:.6e} "
            f"{peak:.6e} {time + KICK_WIDTH:.6e} 0)" for index, (copy, net, _, _, time) in enumerate(plan)]


def outbuf_sensitivity(plan, wave, period):
    """Delay of the clk_out edge that each kick of the buffer copies drives, per kick charge (s/C),
    against the quiet copy in the same run, each less the two copies' difference at the same edge a
    cycle before. Returns ([(net, edge direction, s/C, (10%, 50%, 90%) times of the kicked
    transition)], largest change of that difference from cycle to cycle before the first kick)."""
    vdd = spicerun.corner()["vdd"]
    time = wave["time"]
    quiet = {direction: crossings(time, _column(wave, outbuf_node(QUIET, "clk_out")), vdd / 2, direction,
                                  hysteresis=0.1 * vdd) for direction in ("rise", "fall")}
    result, repeat = [], 0.0
    for copy in OUTBUFS:
        mine = [(net, kick) for kicked_copy, net, _, _, kick in plan if kicked_copy == copy]
        if not mine:
            continue
        edges = {}
        for direction in ("rise", "fall"):
            kicked = crossings(time, _column(wave, outbuf_node(copy, "clk_out")), vdd / 2, direction, hysteresis=0.1 * vdd)
            if len(quiet[direction]) != len(kicked) or np.max(np.abs(quiet[direction] - kicked)) > period / 4:
                raise NoiseRunError(f"clk_out of the buffer copy {copy} and the quiet one do not {direction} together")
            difference = kicked - quiet[direction]
            edges[direction] = difference
            before = np.nonzero(quiet[direction] < mine[0][1])[0]
            if len(before) > 1:
                repeat = max(repeat, float(np.max(np.abs(np.diff(difference[before])))))

        for net, kick in mine:
            values = _column(wave, outbuf_node(QUIET, net))
            marks = None
            for net_direction in ("rise", "fall"):
                candidate = _transition(time, values, net_direction, kick, period)
                if candidate and candidate[0] - KICK_WIDTH <= kick + KICK_WIDTH / 2 <= candidate[2] + KICK_WIDTH:
                    marks = candidate
            if marks is None:
                raise NoiseRunError(f"the kick on {net} at {kick:.4e} s missed its transition")

            # a net early in the chain drives an edge after the next one, so the kick's edge is
            # whichever of the next rising and falling edges it moved more
            moved = {}
            for direction in quiet:
                after = np.nonzero(quiet[direction] > kick)[0]
                if len(after) == 0 or after[0] == 0:
                    raise NoiseRunError(f"no clk_out {direction} edge on both sides of the kick on {net} at {kick:.4e} s")
                index = int(after[0])
                moved[direction] = edges[direction][index] - edges[direction][index - 1]
            direction = max(moved, key=lambda name: abs(moved[name]))
            result.append((net, direction, moved[direction] / OUTBUF_KICK, marks))

    if not result:
        raise NoiseRunError("no kick on the output buffer")
    largest = max(abs(value) for _, _, value, _ in result) * OUTBUF_KICK
    if largest < 10 * repeat:
        raise NoiseRunError(f"the largest buffer kick moved clk_out by {largest * 1e12:.3f} ps, within ten times "
                            f"the {repeat * 1e12:.3f} ps that it moves between unkicked edges")
    return result, repeat


def outbuf_noise(wave, kicks, instants=OUTBUF_INSTANTS):
    """Noise current of every buffer device into each kicked net at instants across its transition,
    with p2, n2 and every path net held where the quiet ring copy had them, and clk_out loaded as in
    the top. Returns (frequency, [(net, device, edge direction, times, sensitivities, density
    [instant, frequency])]), one entry for each kicked transition and device."""
    vdd = spicerun.corner()["vdd"]
    path = outbuf_path()
    names = {net: f"n{index}" for index, net in enumerate(path)}
    # with every path net held the prescaler on clk_div moves none of them, and its dividers need
    # gmin stepping at every bias point, so it is left out here (the kicked run has it)
    circuit = [spicerun.includes(), "* output buffer held at points of its edges", f"Vdd vdd 0 {vdd}",
               "Vring_p2 p2 0 0 ac 1", "Vring_n2 n2 0 0",
               "Xob vdd 0 p2 n2 clk_out clk_div outbuf",
               f"Xw_clk_out clk_out 0 cparasitic c={WIRE_CLK_OUT}",
               "Xload clk_out 0 cap_cmim w=11.55u l=11.55u",
               "Xw_clk_div clk_div 0 cparasitic c=4f"]
    for net, name in names.items():
        node = net if net == "clk_out" else f"xob.{net}"
        circuit += [f"Vhold_{name} hold_{name} 0 0", f"Vsense_{name} hold_{name} {node} 0",
                    f"Hsense_{name} sense_{name} 0 Vsense_{name} 1"]

    time = wave["time"]
    jobs = []
    for index, (net, _, _, marks) in enumerate(kicks):
        for step, instant in enumerate(np.linspace(marks[0], marks[2], instants)):
            levels = {f"Vring_{node}": float(np.interp(instant, time, _column(wave, QUIET + node))) for node in ("p2", "n2")}
            levels.update({f"Vhold_{name}": float(np.interp(instant, time, _column(wave, outbuf_node(QUIET, held))))
                           for held, name in names.items()})
            jobs.append(((index, step), levels, f"sense_{names[net]}", "Vring_p2"))
    frequency, found = held_noise("noise_outbuf_bias", circuit, jobs)

    result = []
    for index, (net, direction, sensitivity, marks) in enumerate(kicks):
        times = np.linspace(marks[0], marks[2], instants)
        for device in found[index, 0]:
            psd = np.array([found[index, step][device] for step in range(instants)])
            if np.any(psd > 0) and ".xob." in device:
                result.append((net, device, direction, times, np.full(instants, sensitivity), psd))
    return frequency, result


def sampler_noise(level, edge):
    """Sampler A at the ring crossing, loaded as in the top, with p1 and n1 held at the crossing's
    level and its clock low (track) for .noise, then clocked once with edges of edge seconds.

    Returns a dict: frequency and hold (density at hp - hn in V^2/Hz in track) with hold_gain (from
    p1 - n1 to hp - hn), latch_frequency and latch (density of the input pair M1 and M2 alone,
    referred to p1 - n1), and integration_s (from the latch's reset to regeneration)."""
    from model import noise

    vdd = spicerun.corner()["vdd"]
    lines = [spicerun.includes(), "* sampler a at the ring crossing", f"Vdd vdd 0 {vdd}",
             f"Vclk clk_drive 0 PULSE(0 {vdd} 0.2n {edge:.4e} {edge:.4e} 1n 4n)", f"Rclk clk_drive clk {SOURCE_OHMS}",
             "Vshort short_drive 0 0", f"Rshort short_drive short {BIT_OHMS}",
             "Vtrim trim_drive 0 0", f"Rtrim trim_drive trim {BIT_OHMS}",
             f"Vlevel level 0 {level:.6f}",
             "* p1 - n1 is twice the source's value",
             "Vin p1 level dc 0 ac 1", "Eneg n1 level p1 level -1",
             "Xsa vdd 0 p1 n1 clk short trim trim trim trim trim trim early sampler",
             "Xw_early early 0 cparasitic c=10f"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "* hold nodes in track, and the latch's input pair as its reset leaves it",
               f"noise v(xsa.hp,xsa.hn) Vin {SAMPLER_FREQUENCIES}", "setplot previous",
               "wrdata noise_sampler_hold.txt onoise_spectrum inoise_spectrum", "destroy all",
               f"noise v(xsa.xa,xsa.xb) Vin {NOISE_FREQUENCIES} 1", "setplot previous",
               "wrdata noise_sampler_latch.txt all", "destroy all",
               "tran 1p 1.2n 0 2p",
               "wrdata noise_sampler_decision.txt v(xsa.rst) v(xsa.sa) v(xsa.sb)",
               ".endc"]
    _run_noise("noise_sampler", "\n".join(lines + control))

    hold = _noise_table(spicerun.folder() / "noise_sampler_hold.txt")
    output, referred = hold["onoise_spectrum"], hold["inoise_spectrum"]
    if np.any(referred <= 0) or np.any(output <= 0):
        raise NoiseRunError("noise_sampler: the hold nodes carry no noise or see no input")

    latch = _noise_table(spicerun.folder() / "noise_sampler_latch.txt")
    pair = [name for name in element_totals(latch) if re.search(r"\.xsa\.xm[12]\.", name)]
    if len(pair) != 2 or np.any(latch["inoise_spectrum"] <= 0):
        raise NoiseRunError(f"noise_sampler: the latch's input pair is {pair}, not M1 and M2 with a gain")
    gain = latch["onoise_spectrum"] / latch["inoise_spectrum"] / 2

    wave = read_wrdata(spicerun.folder() / "noise_sampler_decision.txt")
    try:
        integration = noise.integration_time(wave["time"], _column(wave, "xsa.rst"), _column(wave, "xsa.sa"),
                                             _column(wave, "xsa.sb"), vdd)
    except ValueError as error:
        raise NoiseRunError(f"noise_sampler: {error}") from None
    return {"frequency": hold["frequency"], "hold": output ** 2, "hold_gain": output / referred / 2,
            "latch_frequency": latch["frequency"], "latch": sum(latch[name] ** 2 for name in pair) / gain ** 2,
            "integration_s": integration}


def clock_edge(wave, net, vdd):
    """10% to 90% time of the first rising edge of net in a waveform."""
    time, values = wave["time"], _column(wave, net)
    for low in crossings(time, values, 0.1 * vdd, "rise"):
        high = crossings(time, values, 0.9 * vdd, "rise")
        high = high[high > low]
        if len(high):
            return float(high[0] - low)
    raise NoiseRunError(f"{net} never rises from 10% to 90% of the supply")


def crossing_level(wave, prefix=QUIET):
    """Common-mode level of p1 and n1 at their crossings, the median over the run."""
    times, _ = ring_crossings(wave, prefix)
    if len(times) == 0:
        raise NoiseRunError("p1 and n1 never cross")
    time = wave["time"]
    levels = (np.interp(times, time, _column(wave, prefix + "p1")) + np.interp(times, time, _column(wave, prefix + "n1"))) / 2
    return float(np.median(levels))


def measure_budget(fits):
    """Every deck of the budget at the corner that signoff gives, joined by model.noise."""
    import resource

    from model import noise

    vdd = spicerun.corner()["vdd"]
    grid = noise.offsets(fits=fits)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # ring kicks and bias points
    period, kicks, spread, wave, outbuf_plan = isf_kicks(fits.band, fits.fine, 1 / fits.carrier_hz)
    ring_hz = 1 / period
    phases, points = bias_points(wave, period, min(kick[3] for kick in kicks))
    isf, fit_error = ring_isf(kicks, phases)
    frequency, spectra = ring_node_noise(fits.band, fits.fine, points)
    sources = [(isf[node], psd) for node in RING for psd in spectra[node].values()]
    ring = noise.fractional_frequency_noise(frequency, sources, grid)

    # bias and DAC current
    vring = float(np.mean([point["vring"] for point in points]))
    frequency, current, step = dac_noise(fits.fine, vring)
    gain = fits.kdco_hz_per_code / ring_hz / step
    bias_dac = gain ** 2 * noise.resample(frequency, current, grid, "DAC current noise")

    # front end at the injection edge
    edges, sensitivity, repeat, front_wave = front_end_sensitivity(fits, points[0], vdd)
    frequency, front = front_end_noise(fits, front_wave, edges, sensitivity)
    front_end = noise.edge_timing_noise(frequency, front, grid, 2 * fits.ref_hz)

    # sampler a at the crossing, one decision a reference cycle
    level = crossing_level(wave)
    edge = clock_edge(front_wave, _front_net("quiet", "inj"), vdd)
    found = sampler_noise(level, edge)
    held, left_out = noise.held_variance(found["frequency"], found["hold"], found["hold_gain"])
    latched, offset = noise.latch_noise(found["latch_frequency"], found["latch"], found["integration_s"])
    slopes = noise.crossing_slopes(wave["time"], _column(wave, QUIET + "p1"), _column(wave, QUIET + "n1"))
    sigma = noise.decision_sigma(held + latched, slopes)
    drift = noise.resample(found["latch_frequency"], offset, grid, "latch offset noise") / min(slopes.values()) ** 2
    sampler = noise.detector_noise(grid, sigma, fits.ref_hz) + drift

    # output buffer at clk_out, both edges
    buffer_kicks, buffer_repeat = outbuf_sensitivity(outbuf_plan, wave, period)
    frequency, buffer_transitions = outbuf_noise(wave, buffer_kicks)
    output_buffer = noise.clock_timing_noise(frequency, buffer_transitions, grid, fits.carrier_hz)
    buffer_white = noise.clock_timing_noise(frequency, buffer_transitions, grid, fits.carrier_hz, slow=False)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    details = {"ring_mhz": ring_hz / 1e6, "kick_spread_ps": spread * 1e12, "isf_fit_error": fit_error,
               "kicks": kicks, "vring_v": vring, "dac_step_na": step * 1e9,
               "front_end_repeat_ps": repeat * 1e12, "front_end_nets": {key: len(value) for key, value in edges.items()},
               "sampler_level_v": level, "sampler_clock_edge_ps": edge * 1e12, "sampler_hold_mv": 1e3 * np.sqrt(held),
               "sampler_hold_left_out": left_out, "sampler_latch_mv": 1e3 * np.sqrt(latched),
               "sampler_integration_ps": found["integration_s"] * 1e12,
               "crossing_slope_v_per_ns": min(slopes.values()) * 1e-9, "sampler_noise_ps": 1e12 * sigma,
               "outbuf_kicks": buffer_kicks, "outbuf_repeat_ps": buffer_repeat * 1e12,
               "outbuf_white_ps": 1e12 * noise.jitter(grid, noise.timing_to_phase(buffer_white, fits.carrier_hz), fits.carrier_hz),
               "cpu_minutes": (used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime) / 60}
    oscillator = {"ring": noise.frequency_to_phase(grid, ring, fits.carrier_hz),
                  "bias_dac": noise.frequency_to_phase(grid, bias_dac, fits.carrier_hz),
                  "quantisation": noise.frequency_to_phase(grid, noise.code_quantisation(grid, fits), fits.carrier_hz)}
    timing = {"reference": noise.reference_timing(grid, fits), "front_end": front_end}
    detector = {"sampler": sampler}
    output = {"output_buffer": output_buffer}
    details.update(oscillator_phase=oscillator, edge_timing=timing, detector_timing=detector, output_timing=output)
    return noise.assemble(fits, grid, oscillator, timing, details, detector, output)
