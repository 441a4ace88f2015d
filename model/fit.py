import functools
import pathlib
import re
import sys
import threading
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import spicerun  # noqa: E402
from measure.edges import crossings, differential_crossings  # noqa: E402
from measure.pdr import edge_response, lock_range, ring_period, settling_time, slope  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

BANDS = 32
FINE_TOP = 1023
FINE_MIDDLE = 512
REF_HZ = 50e6
DRIVE_OHMS = 2000
REF_OHMS = 500
REF_EDGE = 300e-12
TRIM_MIDDLE = 32

# longest delay from a reference edge to the injection clock, 6.5 ns at the slow corner, with room
# for the clock's own edge; every window that waits on the front end waits this long
FRONT_END_DELAY = 8e-9

SETTLE_PERIODS = 6
MEASURE_PERIODS = 6
STEPS_PER_PERIOD = 50

# phase-domain response runs, in ring periods unless in seconds
PDR_FIRST = 7
PDR_SPACING = 5
PDR_TAIL = 4.6
PDR_GUESS_DELAY = 3.3e-9
PDR_REACH = (0.0, -0.2, 0.2, -0.1, 0.1)
PDR_SIDE = 0.25
PDR_ATTEMPTS = 3
PDR_PROBES = 2
PDR_HIGH_SPREAD = 50e-12

# runs after the first start from the free ring's state a little before their reference edge,
# since every deck is the free ring's up to that edge
PDR_BEFORE = 3.5
PDR_EDGE_ROOM = 0.2e-9

# the response is linear over tens of picoseconds at any rate, so the slope is taken in seconds
PDR_NEAR = (0.0, 0.0, 0.0, -25e-12, 25e-12)
SLOPE_WINDOW = 40e-12
PDR_NEAR_SLACK = SLOPE_WINDOW

RING_NODES = ("p1", "n1", "p2", "n2")

# A quiet fixture, for runs without a reference, holds inj and injb at the front end's levels with
# the reference low and leaves out what only switches behind the ring's loads: the samplers' trim
# plates and output latches, the output buffer's serializer driver with its pin, and the prescaler.
FRONT_END_OHMS = 100
QUIET_PARTS = {"sampler": (r"xmtd\d+[pn]|xmt\d+|xmtr\d+|xms\d+", 28), "outbuf": (r"xm[cd][np]", 4)}
CODE_NODES = re.compile(r"(?i)(band|fine)[\[_]|xdco\.xdac\.|xdco\.xbank\.")
VECTORS = ("p1", "n1", "p2", "n2", "inj", "injb", "inj_a", "clk_logic", "div8")


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Code:
    band: int
    fine: int
    hz: float
    kdco_hz_per_code: float


@dataclass(frozen=True)
class Realignment:
    beta: float
    beta_rise: float
    beta_fall: float
    lock_range_hz: float
    points: tuple
    points_fall: tuple
    hz: float
    lock_offset_rise: float
    lock_offset_fall: float
    delay_rise: float
    delay_fall: float
    clk_logic_delay: float
    sampler_clock_skew: float
    cross_lead_ui: float


@dataclass(frozen=True)
class Ring:
    band: int
    fine: int
    hz: float
    step: float
    rises: np.ndarray
    falls: np.ndarray
    record: dict


# deck

def _vdd():
    return spicerun.corner()["vdd"]


def _pin(name):
    return name.replace("[", "_").replace("]", "")


def _drive(name, level):
    """A control pin driven as the logic does, through the drive of a kit buffer."""
    return [f"V_{_pin(name)} {_pin(name)}_drive 0 {level}", f"R_{_pin(name)} {_pin(name)}_drive {name} {DRIVE_OHMS}"]


def _code_levels(name, width, value, vdd):
    return {f"{name}[{bit}]": vdd * ((value >> bit) & 1) for bit in range(width)}


def _pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {level:.6g}" for time, level in points) + ")"


def fixture(band, fine, inj_en=1, reference=(), code_steps=(), lengthen=0, shorten=0, quiet=False):
    """The DCO alone, with no loop and no logic, fed by the bias cell and loaded as in the IP.

    inj and injb come from the front end, whose reference source lists (time, level) points
    and is held low when there are none.  code_steps lists (time, band, fine) changes of the
    code after the start.  A quiet fixture takes no reference and keeps only the loads that
    set the ring's frequency.
    """
    if quiet and (reference or lengthen or shorten):
        raise ValueError("a quiet fixture has no front end")
    vdd = _vdd()
    included = spicerun.includes("spice/dco.spice")
    lines = [included, "", "* supply and reference", f"Vdd vdd 0 {vdd}"]
    if quiet:
        lines += ["V_inj inj_hold 0 0", f"R_inj inj_hold inj {FRONT_END_OHMS}",
                  f"V_injb injb_hold 0 {vdd}", f"R_injb injb_hold injb {FRONT_END_OHMS}"]
    else:
        lines.append(f"Vref ref_src 0 {_pwl([(0.0, 0.0)] + list(reference))}" if reference else "Vref ref_src 0 0")
        lines.append(f"Rref ref_src ref_in {REF_OHMS}")

    # static controls, the code possibly stepped
    levels = {"pd": 0, "dac_startup": 0, "short": 0, "inj_en": vdd * inj_en}
    for name in ("trim_a", "trim_b", "trim_c"):
        levels.update(_code_levels(name, 6, TRIM_MIDDLE, vdd))
    if not quiet:
        levels.update(_code_levels("lengthen", 6, lengthen, vdd))
        levels.update(_code_levels("shorten", 6, shorten, vdd))
    codes = {**_code_levels("band", 5, band, vdd), **_code_levels("fine", 10, fine, vdd)}
    lines.append("")
    lines.append("* controls through the logic's drive")
    for name, level in levels.items():
        lines += _drive(name, level)
    for name, level in codes.items():
        if code_steps:
            points, last = [(0.0, level)], level
            for time, step_band, step_fine in code_steps:
                steps = {**_code_levels("band", 5, step_band, vdd), **_code_levels("fine", 10, step_fine, vdd)}
                points += [(time, last), (time + 20e-12, steps[name])]
                last = steps[name]
            lines += _drive(name, _pwl(points))
        else:
            lines += _drive(name, level)

    band_pins = " ".join(f"band[{bit}]" for bit in reversed(range(5)))
    fine_pins = " ".join(f"fine[{bit}]" for bit in reversed(range(10)))
    trim = {name: " ".join(f"{name}[{bit}]" for bit in reversed(range(6))) for name in ("trim_a", "trim_b", "trim_c")}
    front_end = [] if quiet else [
        "Xdcc vdd 0 ref_in " + " ".join(f"lengthen[{bit}]" for bit in reversed(range(6))) + " "
        + " ".join(f"shorten[{bit}]" for bit in reversed(range(6))) + " ref_dc dcc",
        "Xw_ref_dc ref_dc 0 cparasitic c=3f",
        "Xs2d vdd 0 ref_dc inj injb clk_logic s2d",
        "Xw_clk_logic clk_logic 0 cparasitic c=15f"]
    sampler = "sampler_quiet" if quiet else "sampler"
    lines += [
        "",
        "* bias and front end, wired as in the IP",
        "Xbias vdd 0 pd iref bias",
        "Xw_iref iref 0 cparasitic c=8f",
        *front_end,
        "Xw_inj inj 0 cparasitic c=9f",
        "Xw_injb injb 0 cparasitic c=9f",
        "Xr_inj_a inj inj_a Rparasitic r=4",
        "Xr_injb_b injb injb_b Rparasitic r=4",
        "Xw_inj_a inj_a 0 cparasitic c=3f",
        "Xw_injb_b injb_b 0 cparasitic c=3f",
        "",
        "* oscillator",
        f"Xdco vdd 0 iref pd inj injb inj_en p1 n1 p2 n2 p3 n3 {band_pins} {fine_pins} dac_startup dco",
        "",
        "* samplers a and b on p1 and n1, c on p2 and n2, clocked as in the IP",
        f"Xsa vdd 0 p1 n1 inj_a short {trim['trim_a']} early_rise {sampler}",
        f"Xsb vdd 0 p1 n1 injb_b short {trim['trim_b']} early_fall {sampler}",
        f"Xsc vdd 0 p2 n2 inj_a short {trim['trim_c']} early_cross {sampler}",
    ]
    if quiet:
        lines += ["", "* output buffer input", "Xob vdd 0 p2 n2 clk_out clk_div outbuf_quiet",
                  "Xw_clk_div clk_div 0 cparasitic c=4f", "",
                  *[_quiet_cell(included, cell, *parts) for cell, parts in QUIET_PARTS.items()]]
    else:
        lines += [
            "Xw_early_rise early_rise 0 cparasitic c=10f",
            "Xw_early_fall early_fall 0 cparasitic c=10f",
            "Xw_early_cross early_cross 0 cparasitic c=10f",
            "",
            "* output buffer with the serializer pin, prescaler",
            "Xob vdd 0 p2 n2 clk_out clk_div outbuf",
            "Xw_clk_div clk_div 0 cparasitic c=4f",
            "Xps vdd 0 clk_div div8 prescaler",
            "Xw_div8 div8 0 cparasitic c=10f",
            "Xw_clk_out clk_out 0 cparasitic c=10f",
            "XCload clk_out 0 cap_cmim w=11.55u l=11.55u",
        ]
    lines += [
        "",
        "* the operating point at ss, 1.14 V, -40 C does not converge without a shunt on every node",
        ".option rshunt=1e12",
    ]
    return "\n".join(lines)


def _quiet_cell(included, cell, parts, count):
    """The last definition of a cell in the included netlists, as {cell}_quiet without the named parts."""
    text = ""
    for name in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', included):
        path = pathlib.Path(name) if pathlib.Path(name).is_absolute() else ROOT / name
        text += path.read_text() + "\n"
    return strip_cell(text, cell, parts, count)


def strip_cell(text, cell, parts, count):
    """Subcircuit `cell` of a netlist, renamed {cell}_quiet, without exactly `count` instances matching `parts`."""
    found = re.findall(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise FitError(f"no subcircuit {cell} in the netlists")
    lines = found[-1].replace("\n+", " ").splitlines()
    kept = [line for line in lines if not re.fullmatch(parts, line.split()[0] if line.split() else "", re.I)]
    if len(lines) - len(kept) != count:
        raise FitError(f"subcircuit {cell} has {len(lines) - len(kept)} parts that match {parts!r}, not {count}")
    kept[0] = re.sub(rf"(?i)^\.subckt\s+{re.escape(cell)}\s", f".subckt {cell}_quiet ", kept[0])
    kept[-1] = f".ends {cell}_quiet"
    return "\n".join(kept)


def _ring_start(vdd):
    return f".ic v(p1)=0 v(n1)={0.7 * vdd:.4f} v(p2)={0.7 * vdd:.4f} v(n2)=0"


# benches that run fits in threads share the cached runs, which must each run once
_CACHE_LOCK = threading.RLock()


def _nodeset(folder, quiet=False):
    with _CACHE_LOCK:
        return _saved_op(str(folder), bool(quiet))


@functools.lru_cache(maxsize=None)
def _saved_op(folder, quiet):
    """Operating point of the fixture, written once a run folder as .nodeset lines.

    The fixture's own operating point needs about 2000 Newton iterations (10 s) through gmin
    and source stepping; started from this one, any code converges in a few.  The nodes that
    follow the code are left free, since a code far from the saved one (band 0 at fine 0) took
    1600 iterations from their saved levels and under 200 without them.
    """
    vdd = _vdd()
    name = "fixture_quiet_op" if quiet else "fixture_op"
    body = "\n".join([fixture(16, FINE_MIDDLE, quiet=quiet), _ring_start(vdd), ".control", "set num_threads=1",
                      "tran 10p 10p", f"wrnodev {name}.ic", ".endc"])
    _run(name, body)
    saved = pathlib.Path(folder) / f"{name}.ic"
    if not saved.is_file():
        raise FitError(f"{saved}: the fixture's operating point was not written")
    lines = []
    for line in saved.read_text().splitlines():
        if not line.startswith(".ic "):
            continue
        node = line.split()[1]
        if node[2:-1] not in RING_NODES and not CODE_NODES.match(node[2:-1]):
            lines.append(".nodeset " + line[4:])
    if len(lines) < 50:
        raise FitError(f"{saved}: only {len(lines)} node voltages")
    target = pathlib.Path(folder) / f"{name}.nodeset"
    target.write_text("\n".join(lines) + "\n")
    return target.name


def _run(name, body):
    """One ngspice run, its CPU seconds added to fit_cpu.txt in the run folder."""
    figures = spicerun.run(name, body)
    with open(spicerun.folder() / "fit_cpu.txt", "a") as log:
        log.write(f"{name} {figures.cpu_seconds:.2f}\n")
    return figures


def _simulate(name, body_lines, stop, step, vectors=VECTORS, temp=None, state=None, quiet=False):
    """A transient from the fixture's operating point and the ring's start, or from a saved state."""
    vdd = _vdd()
    if state is None:
        lines = [*body_lines, f".include {_nodeset(str(spicerun.folder()), quiet)}", _ring_start(vdd)]
    else:
        lines = [*body_lines, f".include {state}"]
    if temp is not None:
        lines.append(f".temp {temp:.4g}")
    record = f"{name}.txt"
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              f"wrdata {record} " + " ".join(f"v({vector})" for vector in vectors), ".endc"]
    _run(name, "\n".join(lines))
    return read_wrdata(spicerun.folder() / record)


def _ring_edges(record, positive="p1", negative="n1"):
    time = record["time"]
    rises = differential_crossings(time, record[f"v({positive})"], record[f"v({negative})"], "rise")
    falls = differential_crossings(time, record[f"v({positive})"], record[f"v({negative})"], "fall")
    return rises, falls


# free-running DCO

def time_step(hz):
    """Largest time step for a run near hz, rounded to 0.1 ps.

    The ring's simulated frequency depends on the step (about 0.1% high at 50 steps a period),
    so every run that must agree with another uses the same step, and a deck that starts from
    a code found here should use it too.
    """
    return round(1.0 / (STEPS_PER_PERIOD * hz) * 1e13) / 1e13


def _nominal_period(band, fine):
    return (1.45e-9 + 0.08e-9 * band) * (1.1 - 0.2 * fine / FINE_TOP)


_seen = {}


def _guess_period(band, fine):
    """Period expected at a code, for the length of a run only, and the room that the guess needs.

    The period is nearly linear along fine within a band and along the bank at one fine code,
    so two measured codes in the same band, or at the same fine code, give it to a percent or
    better.  Otherwise the nominal law scales from the nearest code measured, which can miss
    by 20% across many bands.  A run that stops short is run again in full.
    """
    if not _seen:
        return _nominal_period(band, fine), 1.15
    same_band = sorted((code_fine, period) for (code_band, code_fine), period in _seen.items() if code_band == band)
    if len(same_band) >= 2:
        (low, low_period), (high, high_period) = same_band[0], same_band[-1]
        return low_period + (high_period - low_period) * (fine - low) / (high - low), 1.04
    same_fine = sorted((abs(code_band - band), code_band, period) for (code_band, code_fine), period in _seen.items()
                       if code_fine == fine)
    if len(same_fine) >= 2:
        (_, low, low_period), (_, high, high_period) = same_fine[:2]
        return low_period + (high_period - low_period) * (band - low) / (high - low), 1.08
    near = min(_seen, key=lambda code: (abs(code[0] - band), abs(code[1] - fine)))
    return _seen[near] * _nominal_period(band, fine) / _nominal_period(*near), 1.3


def free_ring(band, fine, step, inj_en=1, temp=None, settle=SETTLE_PERIODS, measure=MEASURE_PERIODS, quiet=False):
    """The DCO free-running at a code with the reference held low, run with a given largest step.

    Its frequency is taken over `measure` periods after `settle` periods from the start.  A quiet
    run has the quiet fixture and records the ring nodes only.  Its frequency differed by 0.0015%
    from the loaded one at the 600 MHz code at typical, but its crossings must not anchor a run
    with the reference, whose deck has to be the same up to the edge.
    """
    with _CACHE_LOCK:
        return _free_ring(int(band), int(fine), round(float(step), 16), int(inj_en),
                          None if temp is None else float(temp), int(settle), int(measure), bool(quiet))


@functools.lru_cache(maxsize=None)
def _free_ring(band, fine, step, inj_en, temp, settle, measure, quiet):
    if not (0 <= band < BANDS and 0 <= fine <= FINE_TOP):
        raise ValueError(f"code band {band}, fine {fine} is out of range")
    cycles = settle + measure + 1
    # the ring first crosses within a tenth of a period of the start
    guess, room = _guess_period(band, fine)
    stop = (cycles - 0.7) * guess * room
    name = f"ring_b{band}_f{fine}_s{step * 1e12:.1f}" + ("" if inj_en else "_off") + ("" if temp is None else f"_t{temp:g}") \
        + ("_quiet" if quiet else "")
    for _ in range(3):
        record = _simulate(name, [fixture(band, fine, inj_en, quiet=quiet)], stop, step,
                           vectors=RING_NODES if quiet else VECTORS, temp=temp, quiet=quiet)
        rises, falls = _ring_edges(record)
        if len(rises) >= cycles:
            break
        stop = cycles * ring_period(rises[1:]) * 1.1 if len(rises) >= 3 else 2 * stop
    else:
        raise FitError(f"{name}: the ring made {len(rises)} cycles in {stop:.3g} s")
    hz = 1.0 / ring_period(rises[settle:cycles])
    if temp is None:
        _seen[band, fine] = 1.0 / hz
    return Ring(band, fine, hz, step, rises, falls, record)


def dco_frequency(band, fine, inj_en=1, step=None, quiet=False):
    """Free-running frequency in Hz at a code, over cycles 6 to 12 after the ring starts."""
    if step is None:
        step = time_step(1.0 / _nominal_period(band, fine))
    return free_ring(band, fine, step, inj_en, quiet=quiet).hz


# code search

def find_code(target_hz):
    """Band by 1/f interpolation between the end bands and a neighbour check, then fine by
    interpolation and refinement on the transistor DCO to the nearest code.

    Every run near the target takes the target's time step, so the code found holds in a
    deck run with time_step(target_hz).
    """
    # the end bands only aim the first band tried, so they take the table's short window
    ends = {band: free_ring(band, FINE_MIDDLE, time_step(1.0 / _nominal_period(band, FINE_MIDDLE)),
                            settle=TABLE_SETTLE, measure=TABLE_MEASURE, quiet=True).hz for band in (0, BANDS - 1)}
    if not ends[BANDS - 1] < ends[0]:
        raise FitError(f"band {BANDS - 1} runs at {ends[BANDS - 1] / 1e6:.1f} MHz, not below band 0 at {ends[0] / 1e6:.1f} MHz")
    step = time_step(target_hz)

    # 1/f is linear in the switched capacitance
    per_band = (1 / ends[BANDS - 1] - 1 / ends[0]) / (BANDS - 1)
    band = int(min(BANDS - 1, max(0, round((1 / target_hz - 1 / ends[0]) / per_band))))
    tried = {band: dco_frequency(band, FINE_MIDDLE, step=step, quiet=True)}
    for _ in range(BANDS):
        neighbour = band + 1 if tried[band] > target_hz else band - 1
        if not 0 <= neighbour < BANDS:
            break
        tried[neighbour] = dco_frequency(neighbour, FINE_MIDDLE, step=step, quiet=True)
        if abs(tried[neighbour] - target_hz) >= abs(tried[band] - target_hz):
            break
        band = neighbour
    band = min(tried, key=lambda key: abs(tried[key] - target_hz))

    # fine by the secant from the middle, then steps of the local gain
    middle = tried[band]
    other = FINE_MIDDLE + (256 if target_hz > middle else -256)
    slope_hz = (dco_frequency(band, other, step=step, quiet=True) - middle) / (other - FINE_MIDDLE)
    if not slope_hz > 0:
        raise FitError(f"band {band}: fine {other} does not raise the frequency above fine {FINE_MIDDLE}")
    measured = {FINE_MIDDLE: middle, other: middle + slope_hz * (other - FINE_MIDDLE)}
    fine = FINE_MIDDLE + round((target_hz - middle) / slope_hz)
    for _ in range(4):
        fine = min(FINE_TOP, max(0, fine))
        if fine in measured:
            break
        measured[fine] = dco_frequency(band, fine, step=step, quiet=True)
        fine += round((target_hz - measured[fine]) / slope_hz)
    fine = min(measured, key=lambda key: abs(measured[key] - target_hz))
    if fine in (0, FINE_TOP) and abs(measured[fine] - target_hz) > slope_hz:
        raise FitError(f"{target_hz / 1e6:.2f} MHz lies beyond the fine range of band {band}")
    return Code(band, fine, measured[fine], slope_hz)


# phase-domain response

def _injections(record):
    return differential_crossings(record["time"], record["v(inj)"], record["v(injb)"], "both")


def _reference(rise_at, fall_at, vdd):
    return [(rise_at, 0.0), (rise_at + REF_EDGE, vdd), (fall_at, vdd), (fall_at + REF_EDGE, 0.0)]


def realignment(band, fine, hz):
    """Phase-domain response of the DCO at a code to one rising and one falling reference edge.

    Each run places its rising injection at a chosen offset from a rising crossing of p1 - n1
    in the free-running ring, whose deck is the same up to that edge, and its falling one at a
    chosen offset from the rising crossing where the ring will be after the first correction.
    The first run takes a guessed front-end delay and gives the true ones, the next two reach
    out for the largest corrections, and the rest close in on the lock point, which is found
    again from every point before each run.  A run whose edge lands nearer a falling crossing,
    or a near run's edge outside the slope window around its place, is run again with the
    delays it measured, and its points are dropped.
    """
    vdd = _vdd()
    free = free_ring(band, fine, time_step(hz))
    period = 1.0 / free.hz
    anchor = free.rises[np.argmin(abs(free.rises - PDR_FIRST * period))]
    stop = anchor + (PDR_SPACING + PDR_TAIL) * period
    rise_delays, fall_delays = [], []
    points = {"rise": [], "fall": []}
    seen = {}
    extras = {}
    start = {}

    def place(index, first_offset, second_offset, slack=np.inf):
        nonlocal extras
        for attempt in range(PDR_ATTEMPTS):
            first_at = anchor - first_offset
            second_at = anchor + PDR_SPACING * period + _expected(seen.items(), first_offset, 0.04 * period) \
                - second_offset
            rise_at = first_at - (float(np.mean(rise_delays)) if rise_delays else PDR_GUESS_DELAY)
            fall_at = rise_at + _high_time(fall_delays, second_at - rise_at)
            name = f"pdr_b{band}_f{fine}_{index}" + (f"_{attempt}" if attempt else "")

            # edges placed on a guessed delay may come as late as the longest front end allows
            length = stop if rise_delays else stop + FRONT_END_DELAY - PDR_GUESS_DELAY
            if rise_delays and not start:
                start.update(_ring_state(band, fine, free, anchor, np.mean(rise_delays)))
            if start and rise_at > start["at"] + PDR_EDGE_ROOM:
                at = start["at"]
                record = _simulate(name, [fixture(band, fine, 1, _reference(rise_at - at, fall_at - at, vdd))],
                                   length - at, free.step, state=start["file"])
                record["time"] = record["time"] + at
            else:
                record = _simulate(name, [fixture(band, fine, 1, _reference(rise_at, fall_at, vdd))], length,
                                   free.step)
            injections = _injections(record)
            if len(injections) != 2:
                raise FitError(f"{name}: {len(injections)} injection edges where the reference made 2")
            if not extras:
                extras = _clock_delays(record, injections[0], vdd)
            rise_delays.append(injections[0] - rise_at)
            fall_delays.append((fall_at - rise_at, injections[1] - fall_at))

            # both edges are read from the rising crossing they were placed on
            rises, falls = _ring_edges(record)
            responses = {edge: edge_response(rises, falls, injection, crossing="rise")
                         for edge, injection in zip(("rise", "fall"), injections)}
            seen[responses["rise"].offset] = responses["rise"].correction
            planned = {"rise": first_offset, "fall": second_offset}
            misses = {edge: response.offset - planned[edge] for edge, response in responses.items()
                      if abs(response.offset - planned[edge]) > slack or abs(response.offset) > PDR_SIDE * period}
            if not misses:
                for edge, response in responses.items():
                    points[edge].append((response.offset, response.correction))
                return
        edge, miss = next(iter(misses.items()))
        raise FitError(f"{name}: the {edge} injection landed {miss * 1e12:.1f} ps from its place after "
                       f"{PDR_ATTEMPTS} runs")

    for index, target in enumerate(PDR_REACH):
        place(index, target * period, -target * period)

    # a response that turns back up before the end of the reach hides its lock point between two points
    index = len(PDR_REACH)
    for _ in range(PDR_PROBES):
        probes = {edge: _probe(points[edge]) for edge in points}
        if all(probe is None for probe in probes.values()):
            break
        rise = _zero(points["rise"]) if probes["rise"] is None else probes["rise"]
        fall = _zero(points["fall"]) if probes["fall"] is None else probes["fall"]
        place(index, rise, fall)
        index += 1

    for target in PDR_NEAR:
        place(index, _zero(points["rise"]) + target, _zero(points["fall"]) - target, PDR_NEAR_SLACK)
        index += 1

    rise, fall = slope(points["rise"], SLOPE_WINDOW), slope(points["fall"], SLOPE_WINDOW)
    lock = min(lock_range(points[edge], free.hz, REF_HZ) for edge in ("rise", "fall"))
    return Realignment(
        beta=(rise.beta + fall.beta) / 2, beta_rise=rise.beta, beta_fall=fall.beta, lock_range_hz=lock,
        points=tuple(points["rise"]), points_fall=tuple(points["fall"]), hz=free.hz,
        lock_offset_rise=rise.lock_offset, lock_offset_fall=fall.lock_offset,
        delay_rise=float(np.mean(rise_delays)), delay_fall=fall_delays[-1][1],
        cross_lead_ui=_lead(free.rises[SETTLE_PERIODS:], _ring_edges(free.record, "p2", "n2")[0], period),
        **extras)


def _ring_state(band, fine, free, anchor, rise_delay):
    """Node voltages of the free-running fixture at a peak or trough of p1 - n1 before every reference edge.

    The state is taken at least 3.5 periods before the earliest injection, so a run started from
    it still records the crossings that its response is read from.  Such a run places its
    crossings within 0.2 ps of the full run's.
    """
    period = 1.0 / free.hz
    latest = min(anchor - (PDR_SIDE + PDR_BEFORE) * period, anchor - PDR_SIDE * period - rise_delay - PDR_EDGE_ROOM)
    peaks = np.sort(np.concatenate([free.rises, free.falls])) + 0.25 * period
    peaks = peaks[peaks <= latest]
    if not len(peaks) or peaks[-1] < period:
        return {}
    at = float(peaks[-1])
    name = f"pdr_b{band}_f{fine}_start"
    body = "\n".join([fixture(band, fine), f".include {_nodeset(str(spicerun.folder()))}", _ring_start(_vdd()),
                      ".control", "set num_threads=1", f"tran {free.step:.4e} {at:.6e} 0 {free.step:.4e}",
                      f"wrnodev {name}.ic", ".endc"])
    _run(name, body)
    if not (spicerun.folder() / f"{name}.ic").is_file():
        raise FitError(f"{name}: the ring's state was not written")
    return {"at": at, "file": f"{name}.ic"}


def _high_time(known, span):
    """Reference high time that puts the falling injection `span` after the reference's rising edge.

    known holds (high time, falling front-end delay) of the runs so far.  At the slow corner the
    front end has not settled 8 to 10 ns after a rising edge, and its falling delay grows by
    about 0.3 ns for every nanosecond of high time, so the delay is taken along the line through
    the nearest two runs whose high times differ, and the high time is found by iteration.
    """
    if not known:
        return span - PDR_GUESS_DELAY
    high = span - known[-1][1]
    for _ in range(20):
        ordered = sorted(known, key=lambda pair: abs(pair[0] - high))
        nearest = ordered[0]
        other = next((pair for pair in ordered[1:] if abs(pair[0] - nearest[0]) > PDR_HIGH_SPREAD), None)
        gradient = 0.0 if other is None else (other[1] - nearest[1]) / (other[0] - nearest[0])
        gradient = float(np.clip(gradient, -0.8, 0.8))
        high = span - (nearest[1] + gradient * (high - nearest[0]))
    return high


def _expected(points, offset, largest):
    """Correction expected at an offset, from the points around it or else half the offset back up to largest."""
    known = sorted(points)
    if len(known) >= 2 and known[0][0] <= offset <= known[-1][0]:
        return float(np.interp(offset, [point[0] for point in known], [point[1] for point in known]))
    return float(np.clip(-0.5 * offset, -largest, largest))


def _probe(points):
    """Middle of the steepest fall between neighbouring points, or None once the correction falls through zero."""
    known = sorted(points)
    if any(above > 0 >= below for (_, above), (_, below) in zip(known, known[1:])):
        return None
    drops = [(above - below, (left + right) / 2) for (left, above), (right, below) in zip(known, known[1:])]
    return max(drops)[1]


def _zero(points):
    """Offset at which the correction falls through zero, from the points so far."""
    known = sorted(points)
    for (left, above), (right, below) in zip(known, known[1:]):
        if above > 0 >= below:
            return left + above * (right - left) / (above - below)
    raise FitError(f"the first corrections {[round(point[1] * 1e12, 1) for point in known]} ps never fall through zero")


def _clock_delays(record, injection, vdd):
    """The sampler clock pin and clk_logic against the injection instant of a rising edge."""
    time = record["time"]
    inj_a = crossings(time, record["v(inj_a)"], vdd / 2, "rise")
    clk_logic = crossings(time, record["v(clk_logic)"], vdd / 2, "fall")
    if not len(inj_a) or not len(clk_logic):
        raise FitError("the sampler clock or clk_logic did not switch at the reference edge")
    return {"sampler_clock_skew": float(inj_a[np.argmin(abs(inj_a - injection))] - injection),
            "clk_logic_delay": float(clk_logic[np.argmin(abs(clk_logic - injection))] - injection)}


def _lead(rises, other, period):
    """How far the `other` pair's rising crossings lead those of p1 - n1, in ring periods."""
    shares = []
    for edge in rises:
        before = other[other < edge]
        if len(before):
            shares.append(((edge - before[-1]) / period) % 1.0)
    if len(shares) < 3:
        raise FitError("p2 - n2 made too few rising crossings before those of p1 - n1")
    return float(np.mean(shares))


# prescaler

def prescaler_delay(hz):
    """Delay from a rising crossing of p1 - n1 to the rising edge of div8 that follows it, within one ring period."""
    code = find_code(hz)
    ring = free_ring(code.band, code.fine, time_step(hz))
    vdd = _vdd()
    div8 = crossings(ring.record["time"], ring.record["v(div8)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    div8 = div8[div8 > ring.rises[2]]
    if not len(div8):
        raise FitError(f"div8 made no rising edge after the ring's third cycle at band {code.band}, fine {code.fine}")
    delays = [edge - ring.rises[ring.rises < edge][-1] for edge in div8]
    return float(np.mean(delays))


# sampler

@dataclass(frozen=True)
class Sampler:
    offset_ps: float
    trim_step_ps: float
    instant_ps: float
    output_delay_ps: float
    aperture_ps: float
    slope_v_per_ps: float
    level_v: float


# the sine pair and the clock start at their steady levels, so 1 ns of tracking is enough; a clock at 3 ns
# gave flips within one search step of these
SAMPLER_CLOCK_AT = 1e-9
SAMPLER_STEP = 5e-12
SAMPLER_SEARCH_PS = (-150.0, 250.0)
SAMPLER_HALVINGS = 12
SAMPLER_DECIDE = 3e-9

# the other flips lie within a few offsets of the first, so their searches start from a bracket
# around it that ends at the same resolution
SAMPLER_NEAR_PS = 64.0
SAMPLER_NEAR_HALVINGS = 10
SAMPLER_TRIM_STEP = 8
APERTURE_LADDER_PS = (0.2, 0.5, 1.0, 2.0, 5.0, 10.0)


def _ring_shape(ring, vdd):
    """Crossing level of p1 and n1 and the slope of p1 - n1 there, over the measured cycles."""
    time, positive, negative = ring.record["time"], ring.record["v(p1)"], ring.record["v(n1)"]
    levels, slopes = [], []
    for edge in ring.rises[SETTLE_PERIODS:]:
        index = int(np.searchsorted(time, edge))
        if 2 <= index < len(time) - 2:
            levels.append(np.interp(edge, time, positive))
            span = slice(index - 2, index + 2)
            slopes.append(np.polyfit(time[span], (positive - negative)[span], 1)[0])
    if len(levels) < 3:
        raise FitError("too few settled ring crossings to take the sampler's input from")
    return float(np.mean(levels)), float(np.mean(slopes))


def _inj_a_edge(hz):
    """20 to 80% rise time of the sampler clock pin in the IP, from one injection edge."""
    code = find_code(hz)
    edge_at = 1e-9
    record = _simulate(f"clock_b{code.band}_f{code.fine}",
                       [fixture(code.band, code.fine, 1, _reference(edge_at, 50e-9, _vdd()))], edge_at + FRONT_END_DELAY,
                       time_step(hz), vectors=("p1", "n1", "inj_a"))
    vdd = _vdd()
    low = crossings(record["time"], record["v(inj_a)"], 0.2 * vdd, "rise")
    high = crossings(record["time"], record["v(inj_a)"], 0.8 * vdd, "rise")
    if not len(low) or not len(high):
        raise FitError(f"the sampler clock did not rise within {FRONT_END_DELAY * 1e9:.1f} ns of the reference edge")
    return float(high[0] - low[0])


def sampler(hz):
    """Sampler A's cell alone at the corner, on a pair with the ring's crossing level and slope at hz.

    The decision flips where the ring crossing lies offset_ps from the sampling instant, with
    the sign that the model takes (positive makes early more likely); instant_ps is the
    sampling instant after the clock pin crosses half the supply.
    """
    vdd = _vdd()
    code = find_code(hz)
    ring = free_ring(code.band, code.fine, time_step(hz))
    level, slope_v_per_s = _ring_shape(ring, vdd)
    amplitude = slope_v_per_s / (2 * 2 * np.pi * hz)
    rise = _inj_a_edge(hz) / 0.6

    lines = [spicerun.includes(), "", f"Vdd vdd 0 {vdd}",
             ".param pol=1 code=32",
             f".param tcross={{{SAMPLER_CLOCK_AT:.4e} + skew}}",
             "", "* ring pair with the ring's crossing level and slope, p rising through n at tcross when pol = 1",
             f"Vringp ringp 0 SIN({level:.5f} {{pol*{amplitude:.5f}}} {hz:.6e} 0 0 {{-360*{hz:.6e}*tcross}})",
             f"Vringn ringn 0 SIN({level:.5f} {{-pol*{amplitude:.5f}}} {hz:.6e} 0 0 {{-360*{hz:.6e}*tcross}})",
             "Rringp ringp inp 1k", "Rringn ringn inn 1k",
             "", "* clock with the edge of the sampler clock pin in the IP",
             f"Vclock clock_src 0 PULSE(0 {vdd} {SAMPLER_CLOCK_AT - rise / 2:.4e} {rise:.4e} {rise:.4e} 8n 20n)",
             "Rclock clock_src clk 50", "Xw_clk clk 0 cparasitic c=3f",
             "", "* trim code through the logic's drive"]
    for bit in range(6):
        lines += [f"Vtrim{bit} trim{bit}_drive 0 {{{vdd}*(floor(code/{1 << bit}) - 2*floor(code/{2 << bit}))}}",
                  f"Rtrim{bit} trim{bit}_drive trim[{bit}] {DRIVE_OHMS}"]
    lines += ["Vshort short_drive 0 0", f"Rshort short_drive short {DRIVE_OHMS}",
              "Xdut vdd 0 inp inn clk short " + " ".join(f"trim[{bit}]" for bit in reversed(range(6))) + " early sampler",
              "Xw_early early 0 cparasitic c=10f"]

    # flip searches, then the output delay and the aperture around the flip at the middle code
    control = [".param skew=0", ".control", "set num_threads=1"]
    for name, polarity, trim in (("rise", 1, TRIM_MIDDLE), ("fall", -1, TRIM_MIDDLE),
                                 ("rise_trim", 1, TRIM_MIDDLE + SAMPLER_TRIM_STEP),
                                 ("fall_trim", -1, TRIM_MIDDLE + SAMPLER_TRIM_STEP)):
        control += [f"alterparam pol={polarity}", f"alterparam code={trim}"]
        if name == "rise":
            control += [f"set low = {SAMPLER_SEARCH_PS[0]}", f"set high = {SAMPLER_SEARCH_PS[1]}",
                        f"repeat {SAMPLER_HALVINGS}"]
        else:
            control += [f"let bound = $flip_rise - {SAMPLER_NEAR_PS}", 'set low = "$&bound"',
                        f"let bound = $flip_rise + {SAMPLER_NEAR_PS}", 'set high = "$&bound"',
                        f"repeat {SAMPLER_NEAR_HALVINGS}"]
        control += ["  let middle = ($low + $high)/2", "  let middle_s = middle*1e-12",
                    '  set skewvalue = "$&middle_s"', "  alterparam skew = $skewvalue", "  reset",
                    f"  tran {SAMPLER_STEP:.4e} {SAMPLER_CLOCK_AT + SAMPLER_DECIDE:.4e}",
                    f"  let decided = v(early)[length(v(early)) - 1] gt {vdd / 2}",
                    f"  if decided eq {1 if polarity > 0 else 0}", '    set low = "$&middle"', "  else",
                    '    set high = "$&middle"', "  end", "  destroy all", "end",
                    "let flip = ($low + $high)/2", f'echo "flip_{name}_ps = $&flip"',
                    f'set flip_{name} = "$&flip"']
    # the ladder stops at the first step that settles on both sides, since only that one is kept
    deadline = SAMPLER_CLOCK_AT + 0.5 / REF_HZ - 1e-9
    control += ["alterparam pol=1", f"alterparam code={TRIM_MIDDLE}", "set found = 0"]
    for index, step in enumerate(APERTURE_LADDER_PS):
        control += ["if $found eq 0"]
        for side, shift in (("before", -step), ("after", step)):
            control += [f"  let probe_skew = ($flip_rise + {shift})*1e-12", '  set skewvalue = "$&probe_skew"',
                        "  alterparam skew = $skewvalue", "  reset", f"  tran {SAMPLER_STEP:.4e} {deadline:.4e}",
                        "  let final = v(early)[length(v(early)) - 1]",
                        f"  let settled = (final gt {0.9 * vdd}) + 2*(final lt {0.1 * vdd})",
                        f'  echo "aperture_{index}_{side} = $&settled"', f'  set {side} = "$&settled"', "  destroy all"]
        control += ["  if $before eq 1 and $after eq 2", "    set found = 1", "  end", "end"]
    control += [".endc"]
    values = _run("sampler_fit", "\n".join(lines + control))

    needed = ["flip_rise_ps", "flip_fall_ps", "flip_rise_trim_ps", "flip_fall_trim_ps"]
    if missing := [name for name in needed if name not in values]:
        raise FitError(f"sampler fit printed no {', '.join(missing)}")
    for name in needed:
        bounds = SAMPLER_SEARCH_PS if name == "flip_rise_ps" else \
            (values["flip_rise_ps"] - SAMPLER_NEAR_PS, values["flip_rise_ps"] + SAMPLER_NEAR_PS)
        if min(abs(values[name] - bound) for bound in bounds) < 1.0:
            raise FitError(f"sampler fit: {name} = {values[name]:.1f} ps lies at the end of the search")
    offset = (values["flip_rise_ps"] - values["flip_fall_ps"]) / 2
    trimmed = (values["flip_rise_trim_ps"] - values["flip_fall_trim_ps"]) / 2

    # output delay with the latch started low, since it holds its last decision
    delay = _run("sampler_delay", "\n".join(
        lines + [f".param skew={(values['flip_rise_ps'] - 30) * 1e-12:.4e}", f".ic v(early)=0 v(xdut.earlyb)={vdd}",
                 ".control", "set num_threads=1", f"tran {SAMPLER_STEP:.4e} {SAMPLER_CLOCK_AT + SAMPLER_DECIDE:.4e}",
                 f"meas tran clock_at when v(clk)={vdd / 2} rise=1",
                 f"meas tran output_at when v(early)={vdd / 2} rise=1", ".endc"]))
    aperture = None
    for index, step in enumerate(APERTURE_LADDER_PS):
        # 1 is a settled high, 2 a settled low: early before the flip, late after it
        if values.get(f"aperture_{index}_before") == 1 and values.get(f"aperture_{index}_after") == 2:
            aperture = 2 * step
            break
    if aperture is None:
        raise FitError(f"the sampler does not settle within {(deadline - SAMPLER_CLOCK_AT) * 1e9:.1f} ns of its clock even "
                       f"{APERTURE_LADDER_PS[-1]} ps from its flip")
    return Sampler(offset_ps=offset, trim_step_ps=(trimmed - offset) / SAMPLER_TRIM_STEP,
                   instant_ps=(values["flip_rise_ps"] + values["flip_fall_ps"]) / 2,
                   output_delay_ps=1e12 * (delay["output_at"] - delay["clock_at"]), aperture_ps=aperture,
                   slope_v_per_ps=slope_v_per_s * 1e-12, level_v=level)


# band and fine tables

@dataclass(frozen=True)
class Table:
    low_hz: tuple
    high_hz: tuple
    fine_codes: tuple
    fine_shape: tuple
    tune_tau: float


TABLE_SETTLE = 4
TABLE_MEASURE = 2
TABLE_CODES = (0, 1, 2, 4, 8, 16, BANDS - 1)
SHAPE_CODES = (0, 256, 512, 768, FINE_TOP)
FINE_STEP = 32


def band_table(hz):
    """Every band at both ends of fine, and the shape of the fine range at the band that holds hz.

    1/f is linear in the switched capacitance, so each end is measured at no band, every single
    bank bit and all bits, and every band follows from a least-squares fit of one capacitance a
    bit.  Each code runs from its own operating point: reached by a change in the same run, it
    would carry the DAC mirror gate's memory of vring and the slow return of a bank plate whose
    switch opened.
    """
    ends = []
    for fine in (0, FINE_TOP):
        measured = [free_ring(band, fine, time_step(1.0 / _nominal_period(band, fine)),
                              settle=TABLE_SETTLE, measure=TABLE_MEASURE, quiet=True).hz for band in TABLE_CODES]
        ends.append(tuple(1.0 / inverse for inverse in _bank_fit(TABLE_CODES, [1.0 / hz for hz in measured])))

    code = find_code(hz)
    step = time_step(hz)
    points = [free_ring(code.band, fine, step, quiet=True).hz for fine in SHAPE_CODES]
    shape = [(point - points[0]) / (points[-1] - points[0]) for point in points]
    if any(later <= earlier for earlier, later in zip(shape, shape[1:])):
        raise FitError(f"band {code.band}: the frequency does not rise with fine over {SHAPE_CODES}")
    return Table(ends[0], ends[1], SHAPE_CODES, tuple(shape), _fine_settling(code))


def _bank_fit(codes, periods):
    """Period of every band from those of a few, as a fixed part and one part a bank bit."""
    width = BANDS.bit_length() - 1
    rows = np.array([[1.0] + [(band >> bit) & 1 for bit in range(width)] for band in codes])
    solution, *_ = np.linalg.lstsq(rows, np.array(periods), rcond=None)
    every = np.array([[1.0] + [(band >> bit) & 1 for bit in range(width)] for band in range(BANDS)]) @ solution
    if not np.all(np.diff(every) > 0):
        raise FitError("the bank fit does not slow the ring at every band step")
    return every


def _fine_settling(code):
    """Settling time of the ring, as first order, after the five low fine bits turn on at the code.

    A step across a larger carry switches legs at slightly different instants, and the ring's
    phase then jumps, which no time constant describes.
    """
    low = code.fine & ~(FINE_STEP - 1)
    high = low + FINE_STEP - 1
    period = 1.0 / code.hz
    switch = (SETTLE_PERIODS + MEASURE_PERIODS) * period
    stop = switch + 2 * (SETTLE_PERIODS + 1) * period
    record = _simulate(f"settle_b{code.band}_f{low}", [fixture(code.band, low, 1, (), [(switch, code.band, high)], quiet=True)],
                       stop, time_step(code.hz), vectors=("p1", "n1"), quiet=True)
    rises, _ = _ring_edges(record)
    return settling_time(rises, switch, (SETTLE_PERIODS * period, switch), (stop - (SETTLE_PERIODS + 1) * period, stop))


# front end, temperature and injection enable

def dcc_step(hz, codes=16):
    """Change of the injection clock's high time a DCC code, from `codes` of lengthen and of shorten."""
    code = find_code(hz)
    vdd = _vdd()
    high = {}
    rise_at, fall_at = 0.5e-9, 0.5e-9 + 0.5 / REF_HZ
    for name, lengthen, shorten in (("lengthen", codes, 0), ("shorten", 0, codes)):
        record = _simulate(f"dcc_{name}{codes}", [fixture(code.band, code.fine, 1, _reference(rise_at, fall_at, vdd),
                                                          lengthen=lengthen, shorten=shorten)],
                           fall_at + FRONT_END_DELAY, time_step(hz), vectors=("p1", "n1", "inj", "injb"))
        injections = _injections(record)
        if len(injections) != 2:
            raise FitError(f"dcc_{name}{codes}: {len(injections)} injection edges where the reference made 2")
        high[name] = injections[1] - injections[0]
    return (high["lengthen"] - high["shorten"]) / (2 * codes)


def temperature_coefficient(hz, span=10.0):
    """Relative change of the ring's frequency a kelvin at the code for hz, towards the middle of the range."""
    code = find_code(hz)
    here = spicerun.corner()["temp"]
    there = here - span if here > 40 else here + span
    step = time_step(hz)
    moved = free_ring(code.band, code.fine, step, 1, there, quiet=True).hz
    return (moved / free_ring(code.band, code.fine, step, quiet=True).hz - 1) / (there - here)


def injection_enable_shift(hz):
    """Relative change of the ring's frequency when injection is disabled, at the code for hz."""
    code = find_code(hz)
    step = time_step(hz)
    return free_ring(code.band, code.fine, step, 0, quiet=True).hz / free_ring(code.band, code.fine, step, quiet=True).hz - 1
