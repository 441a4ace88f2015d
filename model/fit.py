import functools
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import spicerun  # noqa: E402
from measure.edges import crossings, differential_crossings  # noqa: E402
from measure.pdr import edge_response, lock_range, ring_period, slope  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

BANDS = 32
FINE_TOP = 1023
FINE_MIDDLE = 512
REF_HZ = 50e6
DRIVE_OHMS = 2000
REF_OHMS = 500
REF_EDGE = 300e-12
TRIM_MIDDLE = 32

SETTLE_PERIODS = 6
MEASURE_PERIODS = 6
STEPS_PER_PERIOD = 50

# phase-domain response runs, in ring periods
PDR_FIRST = 7
PDR_SPACING = 5
PDR_TAIL = 4.6
PDR_GUESS_DELAY = 3.3e-9
PDR_REACH = (0.0, -0.2, 0.2)
PDR_NEAR = (0.0, 0.0, -0.03, 0.03)
SLOPE_WINDOW = 0.05

RING_NODES = ("p1", "n1", "p2", "n2")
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


def fixture(band, fine, inj_en=1, reference=(), code_steps=()):
    """The DCO alone, with no loop and no logic, fed by the bias cell and loaded as in the IP.

    inj and injb come from the front end, whose reference source lists (time, level) points
    and is held low when there are none.  code_steps lists (time, band, fine) changes of the
    code after the start.
    """
    vdd = _vdd()
    lines = [spicerun.includes("spice/dco.spice"), "", "* supply and reference", f"Vdd vdd 0 {vdd}"]
    if reference:
        lines.append(f"Vref ref_src 0 {_pwl([(0.0, 0.0)] + list(reference))}")
    else:
        lines.append("Vref ref_src 0 0")
    lines.append(f"Rref ref_src ref_in {REF_OHMS}")

    # static controls, the code possibly stepped
    levels = {"pd": 0, "dac_startup": 0, "short": 0, "inj_en": vdd * inj_en}
    for name in ("trim_a", "trim_b", "trim_c"):
        levels.update(_code_levels(name, 6, TRIM_MIDDLE, vdd))
    for name in ("lengthen", "shorten"):
        levels.update(_code_levels(name, 6, 0, vdd))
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
    lines += [
        "",
        "* bias and front end, wired as in the IP",
        "Xbias vdd 0 pd iref bias",
        "Xw_iref iref 0 cparasitic c=8f",
        "Xdcc vdd 0 ref_in " + " ".join(f"lengthen[{bit}]" for bit in reversed(range(6))) + " "
        + " ".join(f"shorten[{bit}]" for bit in reversed(range(6))) + " ref_dc dcc",
        "Xw_ref_dc ref_dc 0 cparasitic c=3f",
        "Xs2d vdd 0 ref_dc inj injb clk_logic s2d",
        "Xw_clk_logic clk_logic 0 cparasitic c=15f",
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
        f"Xsa vdd 0 p1 n1 inj_a short {trim['trim_a']} early_rise sampler",
        f"Xsb vdd 0 p1 n1 injb_b short {trim['trim_b']} early_fall sampler",
        f"Xsc vdd 0 p2 n2 inj_a short {trim['trim_c']} early_cross sampler",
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
    return "\n".join(lines)


def _ring_start(vdd):
    return f".ic v(p1)=0 v(n1)={0.7 * vdd:.4f} v(p2)={0.7 * vdd:.4f} v(n2)=0"


@functools.lru_cache(maxsize=None)
def _nodeset(folder):
    """Operating point of the fixture, written once a run folder as .nodeset lines.

    The fixture's own operating point needs about 2000 Newton iterations (10 s) through gmin
    and source stepping; started from this one, any code converges in a few.
    """
    vdd = _vdd()
    body = "\n".join([fixture(16, FINE_MIDDLE), _ring_start(vdd), ".control", "set num_threads=1",
                      "tran 10p 10p", "wrnodev fixture_op.ic", ".endc"])
    spicerun.run("fixture_op", body)
    saved = pathlib.Path(folder) / "fixture_op.ic"
    if not saved.is_file():
        raise FitError(f"{saved}: the fixture's operating point was not written")
    lines = []
    for line in saved.read_text().splitlines():
        if not line.startswith(".ic "):
            continue
        node = line.split()[1]
        if node[2:-1] not in RING_NODES:
            lines.append(".nodeset " + line[4:])
    if len(lines) < 50:
        raise FitError(f"{saved}: only {len(lines)} node voltages")
    target = pathlib.Path(folder) / "fixture_op.nodeset"
    target.write_text("\n".join(lines) + "\n")
    return target.name


def _simulate(name, body_lines, stop, step, vectors=VECTORS, temp=None):
    vdd = _vdd()
    lines = [*body_lines, f".include {_nodeset(str(spicerun.folder()))}", _ring_start(vdd)]
    if temp is not None:
        lines.append(f".temp {temp:.4g}")
    record = f"{name}.txt"
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              f"wrdata {record} " + " ".join(f"v({vector})" for vector in vectors), ".endc"]
    spicerun.run(name, "\n".join(lines))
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
    """Period expected at a code, for the length of a run only."""
    if len(_seen) >= 3:
        rows = [(1.0, code_band, code_fine) for code_band, code_fine in _seen]
        solution, *_ = np.linalg.lstsq(np.array(rows, dtype=float), np.array(list(_seen.values())), rcond=None)
        guess = solution[0] + solution[1] * band + solution[2] * fine
        if guess > 0.2e-9:
            return float(guess)
    return _nominal_period(band, fine)


@functools.lru_cache(maxsize=None)
def free_ring(band, fine, step, inj_en=1, temp=None):
    """The DCO free-running at a code with the reference held low, run with a given largest step."""
    if not (0 <= band < BANDS and 0 <= fine <= FINE_TOP):
        raise ValueError(f"code band {band}, fine {fine} is out of range")
    cycles = SETTLE_PERIODS + MEASURE_PERIODS + 1
    stop = cycles * _guess_period(band, fine) * 1.15
    name = f"ring_b{band}_f{fine}_s{step * 1e12:.1f}" + ("" if inj_en else "_off") + ("" if temp is None else f"_t{temp:g}")
    for _ in range(3):
        record = _simulate(name, [fixture(band, fine, inj_en)], stop, step, temp=temp)
        rises, falls = _ring_edges(record)
        if len(rises) >= cycles:
            break
        stop = cycles * ring_period(rises[1:]) * 1.1 if len(rises) >= 3 else 2 * stop
    else:
        raise FitError(f"{name}: the ring made {len(rises)} cycles in {stop:.3g} s")
    hz = 1.0 / ring_period(rises[SETTLE_PERIODS:cycles])
    if temp is None:
        _seen[band, fine] = 1.0 / hz
    return Ring(band, fine, hz, step, rises, falls, record)


def dco_frequency(band, fine, inj_en=1, step=None):
    """Free-running frequency in Hz at a code, over cycles 6 to 12 after the ring starts."""
    if step is None:
        step = time_step(1.0 / _nominal_period(band, fine))
    return free_ring(band, fine, step, inj_en).hz


# code search

def find_code(target_hz):
    """Band by 1/f interpolation between the end bands and a neighbour check, then fine by
    interpolation and refinement on the transistor DCO to the nearest code.

    Every run near the target takes the target's time step, so the code found holds in a
    deck run with time_step(target_hz).
    """
    ends = {band: dco_frequency(band, FINE_MIDDLE) for band in (0, BANDS - 1)}
    if not ends[BANDS - 1] < ends[0]:
        raise FitError(f"band {BANDS - 1} runs at {ends[BANDS - 1] / 1e6:.1f} MHz, not below band 0 at {ends[0] / 1e6:.1f} MHz")
    step = time_step(target_hz)

    # 1/f is linear in the switched capacitance
    per_band = (1 / ends[BANDS - 1] - 1 / ends[0]) / (BANDS - 1)
    band = int(min(BANDS - 1, max(0, round((1 / target_hz - 1 / ends[0]) / per_band))))
    tried = {band: dco_frequency(band, FINE_MIDDLE, step=step)}
    for _ in range(BANDS):
        neighbour = band + 1 if tried[band] > target_hz else band - 1
        if not 0 <= neighbour < BANDS:
            break
        tried[neighbour] = dco_frequency(neighbour, FINE_MIDDLE, step=step)
        if abs(tried[neighbour] - target_hz) >= abs(tried[band] - target_hz):
            break
        band = neighbour
    band = min(tried, key=lambda key: abs(tried[key] - target_hz))

    # fine by the secant from the middle, then steps of the local gain
    middle = tried[band]
    other = FINE_MIDDLE + (256 if target_hz > middle else -256)
    slope_hz = (dco_frequency(band, other, step=step) - middle) / (other - FINE_MIDDLE)
    if not slope_hz > 0:
        raise FitError(f"band {band}: fine {other} does not raise the frequency above fine {FINE_MIDDLE}")
    measured = {FINE_MIDDLE: middle, other: middle + slope_hz * (other - FINE_MIDDLE)}
    fine = FINE_MIDDLE + round((target_hz - middle) / slope_hz)
    for _ in range(4):
        fine = min(FINE_TOP, max(0, fine))
        if fine in measured:
            break
        measured[fine] = dco_frequency(band, fine, step=step)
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

    Each run places its rising injection at a chosen offset from a crossing of the free-running
    ring, whose deck is the same up to that edge, and its falling one at a chosen offset from
    where the ring will be after the first correction.  The first run takes a guessed front-end
    delay and gives the true ones, the next two reach out for the largest corrections, and the
    rest close in on the lock point, which is found again from every point before each run.
    """
    vdd = _vdd()
    free = free_ring(band, fine, time_step(hz))
    period = 1.0 / free.hz
    anchor = free.rises[np.argmin(abs(free.rises - PDR_FIRST * period))]
    stop = anchor + (PDR_SPACING + PDR_TAIL) * period
    delays = {"rise": PDR_GUESS_DELAY, "fall": PDR_GUESS_DELAY}
    points = {"rise": [], "fall": []}
    extras = {}

    def place(index, first_offset, second_offset):
        nonlocal delays, extras
        first_at = anchor - first_offset
        second_at = anchor + PDR_SPACING * period + _expected(points["rise"], first_offset, 0.04 * period) \
            - second_offset
        rise_at, fall_at = first_at - delays["rise"], second_at - delays["fall"]
        name = f"pdr_b{band}_f{fine}_{index}"
        record = _simulate(name, [fixture(band, fine, 1, _reference(rise_at, fall_at, vdd))], stop, free.step)
        injections = _injections(record)
        if len(injections) != 2:
            raise FitError(f"{name}: {len(injections)} injection edges where the reference made 2")
        rises, falls = _ring_edges(record)
        for edge, injection in zip(("rise", "fall"), injections):
            response = edge_response(rises, falls, injection)
            points[edge].append((response.offset, response.correction))
        if index == 0:
            delays = {"rise": injections[0] - rise_at, "fall": injections[1] - fall_at}
            extras = _clock_delays(record, injections[0], vdd)

    for index, target in enumerate(PDR_REACH):
        place(index, target * period, -target * period)
    for index, target in enumerate(PDR_NEAR, start=len(PDR_REACH)):
        place(index, _zero(points["rise"]) + target * period, _zero(points["fall"]) - target * period)

    window = SLOPE_WINDOW * period
    rise, fall = slope(points["rise"], window), slope(points["fall"], window)
    lock = min(lock_range(points[edge], free.hz, REF_HZ) for edge in ("rise", "fall"))
    return Realignment(
        beta=(rise.beta + fall.beta) / 2, beta_rise=rise.beta, beta_fall=fall.beta, lock_range_hz=lock,
        points=tuple(points["rise"]), points_fall=tuple(points["fall"]), hz=free.hz,
        lock_offset_rise=rise.lock_offset, lock_offset_fall=fall.lock_offset,
        delay_rise=delays["rise"], delay_fall=delays["fall"],
        cross_lead_ui=_lead(free.rises[SETTLE_PERIODS:], _ring_edges(free.record, "p2", "n2")[0], period),
        **extras)


def _expected(points, offset, largest):
    """Correction expected at an offset, from the points around it or else half the offset back up to largest."""
    known = sorted(points)
    if len(known) >= 2 and known[0][0] <= offset <= known[-1][0]:
        return float(np.interp(offset, [point[0] for point in known], [point[1] for point in known]))
    return float(np.clip(-0.5 * offset, -largest, largest))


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


def _lead(rises, later, period):
    """Mean delay of the `later` rising crossings after those of p1 - n1, in ring periods."""
    shares = []
    for edge in rises[-4:]:
        following = later[later > edge]
        if len(following):
            shares.append(((following[0] - edge) / period) % 1.0)
    if not shares:
        raise FitError("p2 - n2 made no crossing after those of p1 - n1")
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
