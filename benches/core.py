import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure.pdr import edge_response, slope  # noqa: E402
from model import fit  # noqa: E402

TARGET_HZ = 600e6

# one rising injection a run: reach in ring periods, then near the lock point in seconds
REACH = (-0.2, -0.1, 0.1, 0.2)
NEAR = (-20e-12, 0.0, 20e-12)
NEAR_SLACK = 15e-12
ATTEMPTS = 3
RUN_PERIODS = 6

# every cell but the core comes from its schematic, since only the core is drawn
NEIGHBOURS = ("bias", "dcc", "s2d", "dco_bank", "dco_dac", "sampler", "prescaler", "outbuf")

# The wire loads of spice/dco.spice hold the core's own wiring, which the extracted core
# already carries, so only the wires outside the core are kept here: the bank columns, the
# runs to the samplers and the output buffer, and the header's feed to the vring strap.
DCO = """\
.subckt dco vdd vss iref pd inj injb inj_en p1 n1 p2 n2 p3 n3
+ band[4] band[3] band[2] band[1] band[0]
+ fine[9] fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] startup
Xcore vring vss p1 n1 p2 n2 p3 n3 inj injb inj_en vdd dco_core
Xbank vdd vss p2 n2 p3 n3 band[4] band[3] band[2] band[1] band[0] dco_bank
Xdac vdd vring iref pd fine[9] fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ startup vss dco_dac

* bank columns, and 20 um more on p2 and n2 to the output buffer and sampler c
Xw_p3 p3 vss cparasitic c=12f
Xw_n3 n3 vss cparasitic c=12f
Xw_p2 p2 vss cparasitic c=14f
Xw_n2 n2 vss cparasitic c=14f

* 20 um to the two samplers beside the injector
Xw_p1 p1 vss cparasitic c=10f
Xw_n1 n1 vss cparasitic c=10f

* header drains and leg switches up to the strap
Xw_vring vring vss cparasitic c=20f
.ends dco
"""


def includes(*parents):
    wrapper = fit.spicerun.folder() / "core_dco.spice"
    wrapper.write_text(DCO)
    files = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    files += [str(fit.ROOT / "build" / "netlist" / f"{cell}.spice") for cell in NEIGHBOURS]
    for name in files:
        if not pathlib.Path(name).is_file():
            raise FileNotFoundError(f"{name}: not found (make netlist builds the neighbouring cells)")
    return "\n".join(f'.include "{name}"' for name in files + [str(wrapper)])


def _place(band, fine, free, anchor, offset, delay, start, name, slack=np.inf, guessed=False):
    """Response to one rising reference edge whose injection lands `offset` before the anchor crossing.

    A run that lands further than `slack` from its place, or off the quarter period around the
    crossing, is run again with the front-end delay that it measured.
    """
    vdd = fit.spicerun.corner()["vdd"]
    period = 1.0 / free.hz
    stop = anchor + RUN_PERIODS * period
    for attempt in range(ATTEMPTS):
        rise_at = anchor - offset - delay
        # the falling reference edge comes after the run, so each run holds one injection
        reference = fit._reference(rise_at, stop + fit.FRONT_END_DELAY, vdd)
        run = f"{name}_{attempt}" if attempt else name
        if start and rise_at > start["at"] + fit.PDR_EDGE_ROOM:
            at = start["at"]
            shifted = [(time - at, level) for time, level in reference]
            record = fit._simulate(run, [fit.fixture(band, fine, 1, shifted)], stop - at, free.step, state=start["file"])
            record["time"] = record["time"] + at
        else:
            length = stop + (fit.FRONT_END_DELAY - fit.PDR_GUESS_DELAY if guessed else 0.0)
            record = fit._simulate(run, [fit.fixture(band, fine, 1, reference)], length, free.step)
        injections = fit._injections(record)
        if len(injections) != 1:
            raise fit.FitError(f"{run}: {len(injections)} injection edges where the reference made 1")
        delay = float(injections[0] - rise_at)
        rises, falls = fit._ring_edges(record)
        response = edge_response(rises, falls, injections[0], crossing="rise")
        if abs(response.offset - offset) <= slack and abs(response.offset) <= fit.PDR_SIDE * period:
            return response, delay
    raise fit.FitError(f"{run}: the injection landed {(response.offset - offset) * 1e12:.1f} ps from its place "
                       f"after {ATTEMPTS} runs")


def main():
    # the fixture of model/fit.py, with this wrapper in place of spice/dco.spice
    fit.spicerun.includes = includes

    code = fit.find_code(TARGET_HZ)
    free = fit.free_ring(code.band, code.fine, fit.time_step(code.hz))
    period = 1.0 / free.hz
    anchor = float(free.rises[np.argmin(abs(free.rises - fit.PDR_FIRST * period))])
    label = f"core_b{code.band}_f{code.fine}"

    # first edge on a guessed front-end delay, then the reach, then close to the lock point
    response, delay = _place(code.band, code.fine, free, anchor, 0.0, fit.PDR_GUESS_DELAY, {}, f"{label}_0",
                             guessed=True)
    points = [(response.offset, response.correction)]
    start = fit._ring_state(code.band, code.fine, free, anchor, delay)
    for index, reach in enumerate(REACH, 1):
        response, delay = _place(code.band, code.fine, free, anchor, reach * period, delay, start, f"{label}_{index}")
        points.append((response.offset, response.correction))
    lock = fit._zero(points)
    for index, near in enumerate(NEAR, len(REACH) + 1):
        response, delay = _place(code.band, code.fine, free, anchor, lock + near, delay, start, f"{label}_{index}",
                                 slack=NEAR_SLACK)
        points.append((response.offset, response.correction))

    for offset, correction in sorted(points):
        print(f"core rise: offset {offset * 1e12:8.2f} ps, correction {correction * 1e12:8.2f} ps")
    result = slope(points, fit.SLOPE_WINDOW)
    figures = {
        "beta_600": result.beta,
        "lock_offset_600_ps": result.lock_offset * 1e12,
        "front_end_delay_ns": delay * 1e9,
        "band_600": code.band,
        "fine_600": code.fine,
        "f_600_mhz": code.hz / 1e6,
        "cpu_minutes": fit.spicerun.cpu_minutes(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, fit.spicerun.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"core: {error}", file=sys.stderr)
        sys.exit(1)
