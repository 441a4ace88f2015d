#!/usr/bin/env python3
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spicerun  # noqa: E402
from measure import differential_crossings, free_periods, read_wrdata  # noqa: E402
from model import fit  # noqa: E402

TARGET = 600e6
T_REF = 1 / 50e6
REF_EDGE = 300e-12

# the loop bench's anchor and transistor runs: the ring starts at zero from the operating point,
# the first injection follows about 17 ns later, and the bypass opens ten reference cycles after that
REFERENCE_START = 12e-9
BYPASS_OPEN = 212e-9
STOP = 450e-9

# frequency from the ring periods that hold no injection edge, as the anchor run takes it
GUARD = 0.2e-9
WINDOW = 30e-9
LATE_SPAN = 150e-9

SAVED = ("p1", "n1", "inj", "injb", "iref", "xdco.vring", "xdco.xdac.gate")


def reference(start, stop, vdd):
    points = []
    edge = start
    while edge + T_REF / 2 < stop:
        fall = edge + T_REF / 2
        points += [(edge, 0.0), (edge + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
        edge += T_REF
    return points


def held_copies(node, value):
    """dco, and dco_dac when the node is the mirror gate, with the node held by an ideal source.

    For diagnosis only: the copies are renamed so that the product's cells stay untouched.
    """
    dco = (ROOT / "spice" / "dco.spice").read_text()
    dco = re.search(r"(?ims)^\.subckt\s+dco\s.*?^\.ends\b.*?$", dco).group(0)
    dco = re.sub(r"(?im)^\.subckt\s+dco\s", ".subckt dco_held ", dco)
    if node == "vring":
        return re.sub(r"(?im)^\.ends.*$", f"Vhold vring vss {value}\n.ends dco_held", dco)
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    dac = re.search(r"(?ims)^\.subckt\s+dco_dac\s.*?^\.ends\b.*?$", netlist)
    if not dac:
        raise spicerun.SimulationError("no dco_dac in the netlist")
    dac = re.sub(r"(?im)^\.subckt\s+dco_dac\s", ".subckt dco_dac_held ", dac.group(0))
    dac = re.sub(r"(?im)^\.ends.*$", f"Vhold {node} vss {value}\n.ends dco_dac_held", dac)
    dco = re.sub(r"(?m)^(\+\s*startup vss) dco_dac\s*$", r"\1 dco_dac_held", dco)
    if "dco_dac_held" not in dco:
        raise spicerun.SimulationError("the dco subcircuit no longer ends its Xdac line with the cell's name")
    return dac + "\n" + dco


def deck(band, fine, injected, vring=None, hold=None):
    """The fits' fixture with the anchor run's start, bypass and reference."""
    vdd = spicerun.corner()["vdd"]
    text = fit.fixture(band, fine, 1, reference(REFERENCE_START, STOP, vdd) if injected else ())
    bypass = "V_dac_startup dac_startup_drive 0 0"
    if bypass not in text:
        raise spicerun.SimulationError("the fixture no longer drives dac_startup from a source of its own")
    text = text.replace(bypass, f"V_dac_startup dac_startup_drive 0 PWL(0 {vdd} {BYPASS_OPEN:.6e} {vdd} "
                                f"{BYPASS_OPEN + 20e-12:.6e} 0)")

    if hold:
        node, value = hold.split("=")
        if node == "iref":
            text += f"\nVhold iref 0 {value}"
        else:
            instance = "dac_startup dco\n"
            if instance not in text:
                raise spicerun.SimulationError("the fixture's Xdco line is not as expected")
            text = text.replace(instance, "dac_startup dco_held\n") + "\n" + held_copies(node, value)

    # the ring supply started where the running ring holds it, so the ring's start does not move it
    if vring is not None:
        text += f"\n.ic v(xdco.vring)={vring:.4f}"
    return text


def drift(record, name):
    """Free-running frequency and the DAC's nodes in windows from the first injection to the end."""
    time = record["time"]
    ring = differential_crossings(time, record["v(p1)"], record["v(n1)"], "rise")
    injections = differential_crossings(time, record["v(inj)"], record["v(injb)"], "both")
    if len(injections):
        middles, periods = free_periods(ring, injections, GUARD)
        begin = injections[0]
    else:
        middles, periods = (ring[:-1] + ring[1:]) / 2, np.diff(ring)
        begin = ring[0]

    rows = []
    for start in np.arange(begin, time[-1] - WINDOW + 1e-12, WINDOW):
        inside = (middles >= start) & (middles < start + WINDOW)
        span = (time >= start) & (time < start + WINDOW)
        if np.sum(inside) < 3:
            raise spicerun.SimulationError(f"{name}: {int(np.sum(inside))} free ring periods in the window at "
                                           f"{start * 1e9:.0f} ns")
        rows.append((start + WINDOW / 2, 1 / float(np.mean(periods[inside])),
                     float(np.mean(record["v(xdco.vring)"][span])), float(np.mean(record["v(xdco.xdac.gate)"][span])),
                     float(np.mean(record["v(iref)"][span]))))
    rows = np.array(rows)
    if len(rows) < 4:
        raise spicerun.SimulationError(f"{name}: the run holds {len(rows)} windows")
    for middle, hz, vring, gate, iref in rows:
        print(f"{name} {middle * 1e9:6.1f} ns {hz / 1e6:8.3f} MHz vring {vring:.5f} gate {gate:.5f} iref {iref:.5f}")

    late = rows[rows[:, 0] >= rows[-1, 0] - LATE_SPAN]
    end = rows[-1]
    return {
        f"{name}_first_mhz": rows[0, 1] / 1e6,
        f"{name}_end_mhz": end[1] / 1e6,
        f"{name}_fall_pct": 100 * (rows[0, 1] - end[1]) / end[1],
        f"{name}_swing_pct": 100 * float(np.ptp(rows[:, 1])) / end[1],
        f"{name}_late_drift_pct": 100 * (late[0, 1] - end[1]) / end[1],
        f"{name}_vring_move_mv": 1e3 * (end[2] - rows[0, 2]),
        f"{name}_gate_move_mv": 1e3 * (end[3] - rows[0, 3]),
        f"{name}_iref_move_mv": 1e3 * (end[4] - rows[0, 4]),
    }, end[2]


def simulate(name, text, high):
    """A transient from the operating point, the ring's nodes started as the loop bench starts them."""
    step = fit.time_step(TARGET)
    record = f"{name}.txt"
    lines = [text, f".ic v(p1)=0 v(n1)={high:.4f} v(p2)={high:.4f} v(n2)=0",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {step:.4e} {STOP:.4e} 0 {step:.4e}",
             f"wrdata {record} " + " ".join(f"v({node})" for node in SAVED), ".endc"]
    spicerun.run(name, "\n".join(lines))
    return read_wrdata(spicerun.folder() / record)


def main():
    # DRIFT_BAND and DRIFT_FINE skip the code search, DRIFT_INJECTION=off holds the reference low, and
    # DRIFT_HOLD=gate=0.667 (or vring or iref) holds that node by an ideal source, for diagnosis only
    if "DRIFT_BAND" in os.environ:
        band, fine = int(os.environ["DRIFT_BAND"]), int(os.environ["DRIFT_FINE"])
    else:
        code = fit.find_code(TARGET)
        band, fine = code.band, code.fine
    injected = os.environ.get("DRIFT_INJECTION", "on") != "off"
    hold = os.environ.get("DRIFT_HOLD")
    figures = {"band": band, "fine": fine}

    # the anchor run's start, then the same with vring where the first run left it
    vdd = spicerun.corner()["vdd"]
    found, vring = drift(simulate("start", deck(band, fine, injected, hold=hold), 0.7 * vdd), "start")
    figures.update(found)

    # The ring's high nodes start at vring too: above it they would drive charge back into vring.
    if not hold:
        found, _ = drift(simulate("running", deck(band, fine, injected, vring=vring), vring), "running")
        figures.update(found, running_vring_v=vring)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, fit.FitError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
