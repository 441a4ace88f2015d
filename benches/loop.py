#!/usr/bin/env python3
import concurrent.futures
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
# the model package, not benches/model.py
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spicerun  # noqa: E402
from measure import (SPUR_PERIODS, average_current, average_power, block_power, correction_sign,  # noqa: E402
                     crossings, cycle_counts, differential_crossings, equilibrium_frequency, held_drift,
                     high_time_error, lock_held, lock_offset, offset_from_null, period_pattern, phase_offsets,
                     pulse_areas, read_wrdata, reference_spur, skew)
from measure.state import read_node_voltages, ripple, running_start  # noqa: E402
from model import fit  # noqa: E402

N = 12
F_REF = 50e6
T_REF = 1 / F_REF
TARGET = N * F_REF
RING_PERIOD = 1 / TARGET
REF_EDGE = 300e-12
BRIDGE_OHMS = 2000
COSIM = ROOT / "build" / "cosim" / "ilpll_cosim.so"

# settling run: behavioural ring from INJECT with the ring 150 ps early
SETTLE_ERROR = -150e-12
SETTLE_REF_START = 20e-9
SETTLE_STOP = 5e-6
SETTLE_MAX_STEP = 80e-12
# the behavioural injection acts over a window of this width after each crossing of inj and injb
WINDOW_WIDTH = 30e-12
WINDOW_SPAN = 0.3e-9
HELD_CYCLES = 20

# full transistor loop, a make target: as the settling run, on transistors
# At slow the lock flag rose at 3.91 us, so 4 us left too few cycles to judge.
FULL_STOP = {"slow": 5e-6}
FULL_STOP_DEFAULT = 4e-6

# transistor run: at the loop's equilibrium with the ring early, the last ten cycles judged
# The fine code is preloaded so that injection alone holds the ring where the settling run's
# samplers balanced, and the ring starts TRANSISTOR_ERROR from there, so the detector's
# sign is still judged on a known error. Injection halves that error at every edge.
TRANSISTOR_ERROR = -40e-12
JUDGED_CYCLES = 10
PRESET_CYCLES = 10
# one code moves the held crossing by about 3 ps, and the first estimate is seldom more than a code off
EQUILIBRIUM_REPLANS = 3
# The controller skips BIAS_WAIT in preset mode, so the bench holds the DAC bypass closed over the
# preset cycles, as the controller would after a reset.
STARTUP_WAIT = PRESET_CYCLES * T_REF
PROBE = 24e-9
RING_START = 8e-9
FRONT_END_DELAY = fit.FRONT_END_DELAY
# the run at the held code needs only the free crossings up to the one that the first injection meets
REPLAN_STOP = 20e-9

# The ring's start from the static operating point pulls vring down about 38 mV, which the
# header's drain overlap couples onto the DAC's mirror gate, and the gate then takes 0.1 to 0.4 us
# to return. The transistor decks therefore start from the top's node voltages a short run after
# the ring started, with the mirror's gate and input put back at their operating point. The short
# run lasts 64 ns because the floating plates of the bank's switched-off units need about 50 ns to
# reach their running levels, and the ring moved by 0.1% over that time after a 12 ns run.
START_STOP = 64e-9
START_STATE = "start.ic"
START_EXCLUDED = ("xtop.xdco.xdac.",)
MIRROR_GATE = "xtop.xdco.xdac.gate"
MIRROR_INPUT = "xtop.iref"
RING_SUPPLY = "xtop.xdco.vring"

# DCC runs take a 40 ps step, which keeps the high time within 0.2 ps of a 10 ps run (slow corner,
# code 55). An 80 ps step moves it by 3 ps.
DCC_MAX_STEP = 40e-12

# the detector's sign is judged only beyond the sampler's offset budget
DECISION_THRESHOLD = 10e-12

# ring crossing that the first injection meets, and the controller's preset crossing for it
CROSSINGS = {"rising": 0, "falling": 1}
CROSSING = os.environ.get("LOOP_CROSSING", "rising")

# state encoding of ilpll_ctrl
INJECT = 5
FINE_MIDDLE = 512
FINE_TOP = 1023

TOPS = {"ilpll": ("spice/dco.spice", "spice/ilpll.spice"), "ilpll_settle": ("benches/loop_settle.spice",)}


# port lists of the analog top and of the co-simulation wrapper

def bus(name, width):
    return [f"{name}{bit}" for bit in reversed(range(width))]


def bits(value, width):
    return ["hi" if (value >> bit) & 1 else "lo" for bit in reversed(range(width))]


def top_ports():
    ports = ["vdd", "vss", "ref_in"] + bus("band", 5) + bus("fine", 10)
    ports += bus("trim_a", 6) + bus("trim_b", 6) + bus("trim_c", 6)
    ports += ["short", "inj_en"] + bus("lengthen", 6) + bus("shorten", 6) + ["dac_startup", "pd"]
    return ports + ["early_rise", "early_fall", "early_cross", "clk_logic", "div8", "clk_out"]


def wrapper_inputs(codes):
    """The wrapper's input vector, top bit first."""
    inputs = bits(codes["crossing"], 1) + bits(codes["trim_c"], 6) + ["d_early_cross", "d_pclk"]
    inputs += bits(N, 4) + bits(codes["dcc"], 7) + bits(codes["trim_b"], 6) + bits(codes["trim_a"], 6)
    inputs += bits(codes["fine"], 10) + bits(codes["band"], 5)
    return inputs + ["hi", "d_rst_n", "d_early_fall", "d_early_rise", "d_div8", "d_clk_logic"]


def wrapper_outputs():
    """The wrapper's output vector, top bit first, as (name, drives an analog pin)."""
    observed = ["state3", "state2", "state1", "state0", "lost_lock", "locked"]
    driven = ["pd", "dac_startup"] + bus("shorten", 6) + bus("lengthen", 6) + ["inj_en", "short"]
    driven += bus("trim_b", 6) + bus("trim_a", 6) + bus("fine", 10) + bus("band", 5)
    return ([(name, True) for name in bus("trim_c", 6)] + [(name, False) for name in observed]
            + [(name, True) for name in driven])


def dcc_controls(code):
    """lengthen and shorten for a DCC code, 64 being no correction."""
    lengthen = code - 64 if code > 64 else 0
    shorten = min(63, 64 - code) if code < 64 else 0
    return {"lengthen": lengthen, "shorten": shorten}


# decks

def header(top, parameters=None):
    lines = [spicerun.includes(*TOPS[top])]
    if parameters:
        lines += [f".param {name}={value:.9g}" for name, value in parameters.items()]
    if top == "ilpll_settle":
        lines += injector_load(parameters["ring_vcm"])
    return lines


def injector_load(level):
    """The devices of dco_core whose gates are inj or injb, as a load with their channels held at the ring's level.

    They are taken from the netlist of the run, so the load follows the injector as drawn.
    """
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text().replace("\n+", " ")
    body = re.search(r"(?ims)^\.subckt\s+dco_core\s+(.*?)$(.*?)^\.ends", text)
    if not body:
        raise spicerun.SimulationError("no dco_core in the netlist, so the injector's load is unknown")
    lines = [".subckt injector_load vdd vss inj injb", f"Vlevel level vss {level:.4f}"]
    for line in body.group(2).splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and "mos" in fields[5] and fields[2] in ("inj", "injb"):
            bulk = fields[4] if fields[4] in ("vss", "vdd") else "vss"
            lines.append(" ".join([fields[0], "level", fields[2], "level", bulk, *fields[5:]]))
    if len(lines) < 4:
        raise spicerun.SimulationError("no device of dco_core has inj or injb on its gate")
    return lines + [".ends injector_load"]


def reference(ref_start, vdd):
    return ["* reference, 300 ps edges behind 500 ohm",
            f"Vref ref_src 0 PULSE(0 {vdd} {ref_start:.6e} {REF_EDGE:.0e} {REF_EDGE:.0e} "
            f"{T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})",
            "Rref ref_src ref_in 500"]


def loop_deck(top, codes, ref_start, stop, record, saved, parameters=None, initial=(), max_step=None, hold=None,
              startup=0.0, state=None):
    """The analog top with ilpll_ctrl acting through d_cosim from preset codes.

    With hold given, the run ends that long after the lock flag first rises, or at stop.
    dac_startup is held high until startup. With state given, the node voltages at the
    end of the run are written to that file.
    """
    vdd = spicerun.corner()["vdd"]
    lines = header(top, parameters)
    lines += ["Vdd vdd 0 {vdd}", "Vss vss 0 0", *reference(ref_start, vdd),
              "Xtop " + " ".join(top_ports()) + f" {top}",
              "* serializer clock pin",
              "XCload clk_out vss cap_cmim w=11.55u l=11.55u"]

    lines += ["* logic inputs",
              "Asense [clk_logic div8 early_rise early_fall early_cross rst_a pclk_a] "
              "[d_clk_logic d_div8 d_early_rise d_early_fall d_early_cross d_rst_n d_pclk] sense",
              f".model sense adc_bridge(in_low={0.5 * vdd - 0.01:.4f} in_high={0.5 * vdd + 0.01:.4f} "
              "rise_delay=1p fall_delay=1p)",
              "Vrst rst_a 0 PWL(0 0 1n 0 1.02n {vdd})",
              "Vpclk pclk_a 0 PWL(" + " ".join(pclk_points(vdd)) + ")",
              f"Vwait wait_a 0 PWL(0 {vdd if startup > 0 else 0} {max(startup, 1e-12):.6e} {vdd if startup > 0 else 0} "
              f"{max(startup, 1e-12) + 20e-12:.6e} 0)",
              "Await [wait_a] [d_startup_wait] sense",
              "Aor [d_startup_logic d_startup_wait] d_dac_startup either",
              ".model either d_or(rise_delay=1p fall_delay=1p input_load=1f)",
              "Ahi hi pullup", ".model pullup d_pullup(load=1f)",
              "Alo lo pulldown", ".model pulldown d_pulldown(load=1f)"]

    outputs = wrapper_outputs()
    lines += ["* ilpll_ctrl",
              f'.model ctrl d_cosim simulation="{COSIM}" delay=100p queue_size=256',
              "Actrl [" + " ".join(wrapper_inputs(codes)) + "] ["
              + " ".join("d_startup_logic" if name == "dac_startup" else f"d_{name}" for name, _ in outputs) + "] ctrl"]

    # controls reach the analog inputs through the drive of a kit buffer
    lines += ["* logic outputs, 20 ps edges",
              "Adrive [" + " ".join(f"d_{name}" for name, _ in outputs) + "] ["
              + " ".join(f"l_{name}" for name, _ in outputs) + "] drive",
              ".model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p)"]
    lines += [f"Rb_{name} l_{name} {name} {BRIDGE_OHMS}" for name, driven in outputs if driven]
    fine_sum = " + ".join(f"{1 << bit}*v(l_fine{bit})" for bit in range(10))
    state_sum = " + ".join(f"{1 << bit}*v(l_state{bit})" for bit in range(4))
    lines += [f"Bfine fine_code 0 V=({fine_sum})/{{vdd}}", f"Bstate state 0 V=({state_sum})/{{vdd}}"]

    # The bridges hold every code pin low at the operating point, and the DAC's mirror
    # gate remembers that for microseconds, so the pins start on the preset codes.
    levels = preset_levels(codes, vdd) | {"dac_startup": vdd if startup > 0 else 0.0}
    initial = list(initial) + [(pin, f"{level:.4f}") for pin, level in levels.items()]

    # KLU takes a sixth off the run time of the transistor deck
    lines += [".option klu"]
    lines += [".ic " + " ".join(f"v({node})={value}" for node, value in initial[index:index + 40])
              for index in range(0, len(initial), 40)]
    # the fits found the codes at this step, and the ring's frequency moves with it
    step = fit.time_step(TARGET)
    lines += [f".tran {step:.4e} {stop:.6e} 0 {max_step or step:.4e}"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saved)]
    # resume only after the flag stopped the run: after an aborted run it would start again from zero
    if hold:
        lines += [f"stop when v(l_locked) > {vdd / 2:.4f}", "run",
                  "let last = length(time) - 1", "let flagged = time[last]", "let flag = v(l_locked)",
                  f"if flag[last] > {vdd / 2:.4f} and flagged < {stop - hold:.6e}",
                  "  delete all", f"  let until = flagged + {hold:.6e}", "  stop when time > $&until", "  resume",
                  "end"]
    else:
        lines += ["run"]
    lines += [f"wrdata {record} " + " ".join(saved)]
    if state:
        lines += [f"wrnodev {state}"]
    return "\n".join(lines + [".endc"])


def pclk_points(vdd):
    """A 500 MHz APB clock for the wrapper's preset writes, stopped after 200 ns to spare time steps."""
    points = ["0", "0"]
    for cycle in range(100):
        start = 2e-9 + cycle * 2e-9
        points += [f"{start:.4e}", "0", f"{start + 20e-12:.4e}", f"{vdd}", f"{start + 1e-9:.4e}", f"{vdd}",
                   f"{start + 1.02e-9:.4e}", "0"]
    return points


def preset_levels(codes, vdd):
    """Level of every code pin of the top as the controller holds it in preset mode."""
    values = dict(codes, **dcc_controls(codes["dcc"]), inj_en=1, short=0, pd=0, dac_startup=0)
    widths = {"band": 5, "fine": 10, "trim_a": 6, "trim_b": 6, "trim_c": 6, "lengthen": 6, "shorten": 6}
    levels = {f"{name}{bit}": vdd * ((values[name] >> bit) & 1) for name, width in widths.items() for bit in range(width)}
    return levels | {name: vdd * values[name] for name in ("inj_en", "short", "pd", "dac_startup")}


def static_controls(codes, vdd):
    """Bench sources behind the logic's drive for every code pin, as the controller would hold them."""
    lines = []
    for pin, level in preset_levels(codes, vdd).items():
        lines += [f"V{pin} {pin}_src 0 {level}", f"R{pin} {pin}_src {pin} {BRIDGE_OHMS}"]
    return lines


# codes at the corner

def find_trim():
    """Successive approximation of the sampler's trim with its inputs shorted, as the offset calibration does it."""
    code = 0
    for weight in (32, 16, 8, 4, 2, 1):
        trial = code + weight
        body = "\n".join([
            spicerun.includes(),
            "Vdd vdd 0 {vdd}",
            "Vclk clk_src 0 PULSE(0 {vdd} 3n 40p 40p 9.96n 20n)",
            "Rclk clk_src clk 50",
            "Vshort short_src 0 {vdd}",
            "Rshort short_src short 2k",
            *(f"Vt{bit} t{bit}_src 0 {{vdd*{(trial >> bit) & 1}}}\nRt{bit} t{bit}_src t{bit} 2k" for bit in range(6)),
            "Xring_p inp 0 cparasitic c=20f",
            "Xring_n inn 0 cparasitic c=20f",
            "Rp inp ring 1k", "Rn inn ring 1k", "Vring ring 0 {vdd/3}",
            "Xdut vdd 0 inp inn clk short t5 t4 t3 t2 t1 t0 early sampler",
            "Xw early 0 cparasitic c=10f",
            ".tran 10p 6n",
            ".control", "set num_threads=1", "run", "meas tran early_end find v(early) at=5.9n", ".endc"])
        values = spicerun.run(f"trim_{trial}", body)
        if values["early_end"] < 0.5 * spicerun.corner()["vdd"]:
            code = trial
    return code


def injection_high_time(codes, parameters):
    """High time of the injection clock at the injector, with s2d loaded by the injector and samplers as in the IP."""
    vdd = spicerun.corner()["vdd"]
    name = f"dcc_{codes['dcc']}"
    record = f"{name}.txt"
    lines = header("ilpll_settle", parameters)
    lines += ["Vdd vdd 0 {vdd}", "Vss vss 0 0", *reference(2e-9, vdd), *static_controls(codes, vdd),
              "Xtop " + " ".join(top_ports()) + " ilpll_settle",
              "XCload clk_out vss cap_cmim w=11.55u l=11.55u",
              "Xw_early_rise_pin early_rise vss cparasitic c=2f", "Xw_early_fall_pin early_fall vss cparasitic c=2f",
              "Xw_early_cross_pin early_cross vss cparasitic c=2f",
              "Xw_div8_pin div8 vss cparasitic c=2f",
              f".tran 10p {2e-9 + 1.5 * T_REF + FRONT_END_DELAY:.6e} 0 {DCC_MAX_STEP:.0e}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(xtop.inj) v(xtop.injb)",
              "run",
              f"wrdata {record} v(xtop.inj) v(xtop.injb)", ".endc"]
    values = spicerun.run(name, "\n".join(lines))
    data = read_wrdata(spicerun.folder() / record)
    rises = differential_crossings(data["time"], data["v(xtop.inj)"], data["v(xtop.injb)"], "rise")
    falls = differential_crossings(data["time"], data["v(xtop.inj)"], data["v(xtop.injb)"], "fall")
    rises = rises[rises > 2e-9 + T_REF / 2]
    return high_time_error(rises, falls, T_REF), values.cpu_seconds


def find_dcc(codes, parameters):
    """The DCC code that brings the injection clock's high time to half the reference period.

    The corrector is steeper on its shortening side, so the code is interpolated
    between two codes either side of the answer and checked once.
    """
    errors = {}

    def error(code):
        if code not in errors:
            errors[code] = injection_high_time(dict(codes, dcc=code), parameters)[0]
        return errors[code]

    low, high = 64, 64
    for _ in range(4):
        if error(low) > 0:
            low = max(0, low - 16)
        elif error(high) < 0:
            high = min(127, high + 16)
        else:
            break
    if not (error(low) <= 0 <= error(high)):
        raise spicerun.SimulationError(f"the DCC range does not reach the half period (high time error "
                                       f"{error(low) * 1e12:.1f} ps at code {low}, {error(high) * 1e12:.1f} ps at {high})")
    for _ in range(2):
        if high - low <= 1:
            break
        code = round(low + (high - low) * -error(low) / (error(high) - error(low))) if error(high) > error(low) else low
        code = min(high - 1, max(low + 1, code))
        low, high = (code, high) if error(code) <= 0 else (low, code)
    code = min((low, high), key=lambda key: abs(error(key)))
    step = (error(high) - error(low)) / max(1, high - low)
    return code, errors[64], step


# behavioural ring

def injection_model(realignment):
    """Realignment factor and lock offset (the ring's offset at which an edge corrects nothing) of each edge."""
    return {"beta_rise": realignment.beta_rise, "beta_fall": realignment.beta_fall,
            "instant_rise": realignment.lock_offset_rise, "instant_fall": realignment.lock_offset_fall}


def ring_parameters(code, free_hz, injection, shape, divider_delay, divider_start):
    """The behavioural ring runs at free_hz on the fitted fine code, with the fitted gain about it."""
    return {"ring_f0": TARGET, "ring_fcode": free_hz, "ring_kdco": code.kdco_hz_per_code, "ring_finecode": code.fine,
            "ring_pull_rise": -math.log(1 - injection["beta_rise"]), "ring_pull_fall": -math.log(1 - injection["beta_fall"]),
            "ring_instant_rise": injection["instant_rise"], "ring_instant_fall": injection["instant_fall"],
            "ring_width": WINDOW_WIDTH,
            "ring_vcm": shape["vcm"], "ring_amp": shape["amplitude"], "ring_shape": shape["sharpness"],
            "ring_p2": shape["p2_lag"], "divider_delay": divider_delay, "divider_start": divider_start}


def nominal_parameters(vdd):
    """A ring at the target for runs in which only the front end and its loads matter."""
    return {"ring_f0": TARGET, "ring_fcode": TARGET, "ring_kdco": 0.0, "ring_finecode": FINE_MIDDLE,
            "ring_pull_rise": 0.7, "ring_pull_fall": 0.7, "ring_instant_rise": 0.0, "ring_instant_fall": 0.0,
            "ring_width": WINDOW_WIDTH, "ring_vcm": 0.35 * vdd, "ring_amp": 0.35 * vdd, "ring_shape": 1.5,
            "ring_p2": 1 / 6, "divider_delay": 0.0, "divider_start": 0}


def sharpness(gradient, amplitude, frequency):
    """a in tanh(a sin(2 pi theta)) / tanh(a) that gives the ring's differential slope at its crossing."""
    target = gradient / (2 * amplitude * 2 * math.pi * frequency)
    if target <= 1:
        return 0.05
    low, high = 1e-3, 50.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if middle / math.tanh(middle) < target else (low, middle)
    return (low + high) / 2


# transistor runs

TRANSISTOR_SAVED = ["v(xtop.p1)", "v(xtop.n1)", "v(xtop.p2)", "v(xtop.n2)", "v(xtop.inj)", "v(xtop.injb)",
                    "v(xtop.inj_a)", "v(xtop.injb_b)", "v(clk_out)", "v(clk_logic)", "v(l_locked)",
                    "v(fine_code)", "v(state)", "v(early_rise)", "vdd#branch"]

# supply sense of each block in the analog top
BLOCK_SENSES = {"bias": "bias", "dcc": "dcc", "s2d": "s2d", "dco": "dco", "sampler_a": "sa", "sampler_b": "sb",
                "sampler_c": "sc", "outbuf": "ob", "prescaler": "ps"}


def sense_vector(block):
    return f"v.xtop.vsense_{BLOCK_SENSES[block]}#branch"


def dump_vectors():
    """Drain current of every dump switch of the fine DAC, found in the run's netlist.

    The dump switches are the PMOS devices of dco_dac that drain to vss, so their
    current is what the DAC's legs take from vdd and do not give the ring.
    """
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text().replace("\n+", " ")
    body = re.search(r"(?ims)^\.subckt\s+dco_dac\s+(.*?)$(.*?)^\.ends", text)
    if not body:
        raise spicerun.SimulationError("no dco_dac in the netlist, so the DAC's dump switches are unknown")
    switches = []
    for line in body.group(2).splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[5].endswith("pmos") and fields[1] == "vss":
            switches.append(f"@n.xtop.xdco.xdac.{fields[0].lower()}.n{fields[5].lower()}[ids]")
    if not switches:
        raise spicerun.SimulationError("no PMOS of dco_dac drains to vss, so the DAC's dumped current is unknown")
    return switches


def power_saved():
    return [sense_vector(block) for block in BLOCK_SENSES] + dump_vectors()


RING_INITIAL = (("xtop.p1", "0"), ("xtop.n1", "{0.7*vdd}"), ("xtop.p2", "{0.7*vdd}"), ("xtop.n2", "0"))


def start_state(codes, name="start"):
    """The transistor top's node voltages START_STOP after its ring started from the static operating point.

    The mirror's gate and input are put back at their operating point, which is their mean
    level in the running ring too, plus the ripple that vring puts on them at the saved instant.
    The DAC's switch nodes are left to the operating point of each code. Returns the
    (node, volts) start, vring at the start and at the static operating point, the gate's level,
    the front end's delay from the first rising reference edge to the injection clock's
    crossing, and the run's CPU seconds.
    """
    record = spicerun.folder() / f"{name}.txt"
    saved = [f"v({MIRROR_GATE})", f"v({MIRROR_INPUT})", f"v({RING_SUPPLY})", "v(xtop.p1)", "v(xtop.n1)",
             "v(xtop.inj)", "v(xtop.injb)"]
    values = spicerun.run(name, loop_deck("ilpll", codes, PROBE, START_STOP, record.name, saved,
                                            initial=RING_INITIAL, startup=PROBE + STARTUP_WAIT, state=START_STATE))
    data = read_wrdata(record)
    time = data["time"]
    ring = differential_crossings(time, data["v(xtop.p1)"], data["v(xtop.n1)"], "rise")
    if len(ring) < 3:
        raise spicerun.SimulationError(f"the ring made {len(ring)} cycles in the start run")
    injections = differential_crossings(time, data["v(xtop.inj)"], data["v(xtop.injb)"], "rise")
    injections = injections[injections > PROBE]
    if not len(injections):
        raise spicerun.SimulationError(f"{name}: the first rising reference edge never reached the injector")
    period = ring[-1] - ring[-2]
    levels = {node: float(data[f"v({node})"][0]) + ripple(time, data[f"v({node})"], period)
              for node in (MIRROR_GATE, MIRROR_INPUT)}
    voltages = read_node_voltages(spicerun.folder() / START_STATE)
    initial = running_start(voltages, "xtop.", START_EXCLUDED, levels)
    return {"initial": initial, "vring": voltages[RING_SUPPLY], "vring_static": float(data[f"v({RING_SUPPLY})"][0]),
            "gate": float(data[f"v({MIRROR_GATE})"][0]), "gate_moved": voltages[MIRROR_GATE] - levels[MIRROR_GATE],
            "delay": float(injections[0] - (PROBE + REF_EDGE / 2)), "cpu": values.cpu_seconds}


def plan(codes, name="plan", initial=RING_INITIAL):
    """Free-running ring in the transistor top with the reference held low, then one probe edge.

    Up to the probe edge this is the transistor run itself, so its crossings are
    those that the first injection of that run will find. initial is the start of
    every transistor deck of the plan.
    """
    stop = PROBE + T_REF / 2 + FRONT_END_DELAY
    record = spicerun.folder() / f"{name}.txt"
    values = spicerun.run(name, loop_deck("ilpll", codes, PROBE, stop, record.name, TRANSISTOR_SAVED,
                                            initial=initial, startup=PROBE + STARTUP_WAIT))
    data = read_wrdata(record)
    time = data["time"]
    vdd = spicerun.corner()["vdd"]
    p1, n1, p2, n2 = (data[f"v(xtop.{node})"] for node in ("p1", "n1", "p2", "n2"))

    ring = differential_crossings(time, p1, n1, "rise")
    free = ring[(ring > RING_START) & (ring < PROBE)]
    if len(free) < 6:
        raise spicerun.SimulationError(f"the ring made {len(free)} cycles before the probe edge")
    period = float(np.median(np.diff(free)))
    injections = differential_crossings(time, data["v(xtop.inj)"], data["v(xtop.injb)"], "rise")
    injections = injections[injections > PROBE]
    if not len(injections):
        raise spicerun.SimulationError("the probe edge of the reference never reached the injector")
    delay = injections[0] - (PROBE + REF_EDGE / 2)
    clock = crossings(time, data["v(clk_logic)"], vdd / 2, "rise")
    clock = clock[clock > injections[0]]
    if not len(clock):
        raise spicerun.SimulationError("clk_logic did not rise after the probe edge")

    # ring waveform between start-up and the probe edge
    settled = (time > free[1]) & (time < free[-1])
    amplitude = float(np.ptp(p1[settled])) / 2
    vcm = float(np.mean(np.interp(free, time, p1)))
    gradient = float(np.median(np.interp(free, time, np.gradient(p1 - n1, time))))
    falls = differential_crossings(time, p2, n2, "fall")
    following = np.searchsorted(falls, free[1:-1])
    lags = (falls[following[following < len(falls)]] - free[1:-1][following < len(falls)]) / period
    shape = {"vcm": vcm, "amplitude": amplitude, "sharpness": sharpness(gradient, amplitude, 1 / period),
             "p2_lag": float(np.median(lags))}
    return {"free": free, "period": period, "delay": delay, "clock_after_injection": clock[0] - injections[0],
            "shape": shape, "slope": gradient, "cpu": values.cpu_seconds, "initial": initial}


def replan(codes, plan_figures, name="transistor_plan"):
    """The plan at another fine code, from a run that ends before the probe edge.

    Up to REPLAN_STOP the deck is that of plan(), and the front end does not see
    the fine code, so the delay and the clock's place are taken from plan_figures.
    """
    record = spicerun.folder() / f"{name}.txt"
    values = spicerun.run(name, loop_deck("ilpll", codes, PROBE, REPLAN_STOP, record.name, TRANSISTOR_SAVED,
                                            initial=plan_figures["initial"], startup=PROBE + STARTUP_WAIT))
    data = read_wrdata(record)
    ring = differential_crossings(data["time"], data["v(xtop.p1)"], data["v(xtop.n1)"], "rise")
    free = ring[ring > RING_START]
    if len(free) < 5:
        raise spicerun.SimulationError(f"the ring made {len(free)} cycles before {REPLAN_STOP * 1e9:.0f} ns")
    return dict(plan_figures, free=free, period=float(np.median(np.diff(free))), cpu=values.cpu_seconds)


def divider_start(clock_after_injection, divider_delay):
    """Start state of the behavioural divider that keeps div8 furthest from clk_logic's rising edges.

    A TSPC divider starts in any of its states; the bench picks one so that no
    div8 edge meets a clk_logic edge in the wrapper's synchronisers.
    """
    best, distance = 0, -1.0
    for start in range(4):
        edges = (start + np.array([0, 8, 16])) / TARGET + divider_delay
        gaps = np.abs((edges - clock_after_injection + T_REF / 2) % T_REF - T_REF / 2)
        if gaps.min() > distance:
            best, distance = start, float(gaps.min())
    return best


def settle_run(codes, parameters, plan_figures):
    """Behavioural ring and divider, transistor front end, bias and samplers, from INJECT with the ring early."""
    first = SETTLE_REF_START + REF_EDGE / 2 + plan_figures["delay"]
    crossing = first + parameters["ring_instant_rise"] + SETTLE_ERROR + CROSSINGS[CROSSING] * RING_PERIOD / 2
    free = parameters["ring_fcode"] + parameters["ring_kdco"] * (codes["fine"] - parameters["ring_finecode"])
    phi = (-free * crossing + 0.5) % 1 - 0.5
    saved = ["v(xtop.p1)", "v(xtop.n1)", "v(xtop.inj)", "v(xtop.injb)", "v(l_locked)", "v(fine_code)",
             "v(state)", "v(early_rise)", "v(xtop.xring.phi)", "v(xtop.xring.rise)", "v(xtop.xring.fall)"]
    record = spicerun.folder() / "settle.txt"
    values = spicerun.run("settle", loop_deck("ilpll_settle", codes, SETTLE_REF_START, SETTLE_STOP, record.name, saved,
                                              parameters, initial=(("xtop.xring.phi", f"{phi:.9g}"),),
                                              max_step=SETTLE_MAX_STEP, hold=(HELD_CYCLES + 1.5) * T_REF))
    return read_wrdata(record), values.cpu_seconds


def transistor_run(codes, plan_figures, cycles, start_offset, name="transistor", hold=None):
    """Every analog block as transistors, from INJECT with the ring start_offset from the first rising injection."""
    free = plan_figures["free"]
    crossing = free[np.argmin(abs(free - 16e-9))] + CROSSINGS[CROSSING] * plan_figures["period"] / 2
    ref_start = crossing - start_offset - plan_figures["delay"] - REF_EDGE / 2
    stop = ref_start + (cycles + 0.6) * T_REF
    record = spicerun.folder() / f"{name}.txt"
    values = spicerun.run(name, loop_deck("ilpll", codes, ref_start, stop, record.name, TRANSISTOR_SAVED + power_saved(),
                                          initial=plan_figures.get("initial", RING_INITIAL), hold=hold,
                                          startup=ref_start + STARTUP_WAIT))
    return read_wrdata(record), values.cpu_seconds


# figures

def injection_edges(data):
    time, inj, injb = data["time"], data["v(xtop.inj)"], data["v(xtop.injb)"]
    return differential_crossings(time, inj, injb, "rise"), differential_crossings(time, inj, injb, "fall")


def count_offset():
    """Start of each count window from its injection edge, half a ring period from the held crossings."""
    return -RING_PERIOD / 2 if CROSSINGS[CROSSING] == 0 else 0.0


def state_time(data, state):
    entered = np.flatnonzero(np.round(data["v(state)"]) == state)
    return float(data["time"][entered[0]]) if len(entered) else math.nan


def settle_figures(data, run="settle"):
    """Lock from the flag and the ring's count, and the phase held, for a run from INJECT with a large error."""
    vdd = spicerun.corner()["vdd"]
    time = data["time"]
    rises, falls = injection_edges(data)
    ring_rise = differential_crossings(time, data["v(xtop.p1)"], data["v(xtop.n1)"], "rise")
    ring_both = differential_crossings(time, data["v(xtop.p1)"], data["v(xtop.n1)"], "both")
    injections = np.sort(np.concatenate([rises, falls]))

    lock = lock_held(rises, ring_rise, time, data["v(l_locked)"], N, cycles=HELD_CYCLES, level=vdd / 2,
                     offset=count_offset())
    if not lock.held:
        print(f"{run}: not locked: {lock.reason}; ring cycles a reference period {lock.counts}")
    offsets = phase_offsets(injections, ring_both, RING_PERIOD)
    rising = phase_offsets(rises, ring_both, RING_PERIOD)
    figures = {
        "lock_held": lock.held,
        "lock_time_us": lock.rise_time * 1e6 if lock.rise_time is not None else math.nan,
        "held_cycles": lock.held_cycles,
        "inject_us": state_time(data, INJECT) * 1e6,
        "initial_offset_ps": offsets[0] * 1e12,
        "held_offset_ps": lock_offset(injections, ring_both, 2 * HELD_CYCLES, RING_PERIOD) * 1e12,
        "phase_wander_ps": float(np.ptp(rising[-HELD_CYCLES:])) * 1e12,
        "fine_end": float(data["v(fine_code)"][-1]),
        "inj_high_time_error_ps": high_time_error(rises, falls, T_REF) * 1e12,
    }

    # the behavioural injection's windows, as a share of their nominal width
    if "v(xtop.xring.rise)" in data:
        for name, edges in (("rise", rises), ("fall", falls)):
            inside = (edges > time[0] + WINDOW_SPAN) & (edges < time[-1] - WINDOW_SPAN)
            areas = pulse_areas(time, data[f"v(xtop.xring.{name})"], edges[inside], WINDOW_SPAN)
            figures[f"window_{name}"] = float(np.mean(areas)) / WINDOW_WIDTH
    return {f"{run}_{name}": value for name, value in figures.items()}, (rises, rising)


def transistor_figures(data, lock_point, nulls, run="transistor"):
    """The transistor run's figures, with nulls the fitted (rising, falling) lock offsets."""
    vdd = spicerun.corner()["vdd"]
    time = data["time"]
    p1, n1, p2, n2 = (data[f"v(xtop.{node})"] for node in ("p1", "n1", "p2", "n2"))
    rises, falls = injection_edges(data)
    injections = np.sort(np.concatenate([rises, falls]))
    ring_rise = differential_crossings(time, p1, n1, "rise")
    ring_both = differential_crossings(time, p1, n1, "both")
    stage_two = differential_crossings(time, p2, n2, "rise")
    out_rise = crossings(time, data["v(clk_out)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    figures = {}

    # count and correction
    counts = cycle_counts(rises, ring_rise, JUDGED_CYCLES, offset=count_offset())
    figures["count_ok"] = int(all(count == N for count in counts))
    if not figures["count_ok"]:
        print(f"{run}: ring cycles a reference period {counts}")
    offsets = phase_offsets(rises, ring_both, RING_PERIOD)
    # at the falling crossing a ring that leads reads low
    decided = (np.interp(rises + T_REF / 4, time, data["v(early_rise)"]) > vdd / 2) != bool(CROSSINGS[CROSSING])
    fine = np.interp(rises + T_REF / 4, time, data["v(fine_code)"])
    figures["correction_sign"] = correction_sign(offsets, decided.astype(int), lock_point, DECISION_THRESHOLD)
    figures["initial_offset_ps"] = offsets[0] * 1e12
    figures["inject_us"] = state_time(data, INJECT) * 1e6
    figures["cycles_after_inject"] = int(np.sum(rises > state_time(data, INJECT)))
    figures["early_decisions"] = int(np.sum(decided))
    figures["fine_start"] = float(fine[0])
    figures["fine_end"] = float(fine[-1])

    # static offset and the pattern that it leaves
    last = 2 * JUDGED_CYCLES
    figures["static_offset_ps"] = lock_offset(injections, ring_both, last, RING_PERIOD) * 1e12
    figures["static_offset_rise_ps"] = lock_offset(rises, ring_both, JUDGED_CYCLES, RING_PERIOD) * 1e12
    figures["static_offset_fall_ps"] = lock_offset(falls, ring_both, JUDGED_CYCLES, RING_PERIOD) * 1e12
    pattern = period_pattern(rises, ring_rise, N, JUDGED_CYCLES)
    for index, period in enumerate(pattern):
        figures[f"period_{index}_ps"] = period * 1e12
    figures["period_spread_ps"] = float(np.ptp(pattern)) * 1e12

    # held offset from the fitted null, and whether the loop was at rest while judged
    held = (figures["static_offset_rise_ps"] * 1e-12, figures["static_offset_fall_ps"] * 1e-12)
    _, distance = offset_from_null(held, nulls)
    figures["offset_from_null_rise_ps"] = (held[0] - nulls[0]) * 1e12
    figures["offset_from_null_fall_ps"] = (held[1] - nulls[1]) * 1e12
    figures["held_offset_from_null_ps"] = abs(distance) * 1e12
    figures["held_drift_ps"] = held_drift(offsets, JUDGED_CYCLES) * 1e12
    judged_fine = fine[-JUDGED_CYCLES:]
    figures["fine_judged_min"] = float(np.min(judged_fine))
    figures["fine_judged_max"] = float(np.max(judged_fine))

    # injection clock and sampler clocks
    figures["inj_high_time_error_ps"] = high_time_error(rises, falls, T_REF) * 1e12
    pin_a = crossings(time, data["v(xtop.inj_a)"], vdd / 2, "rise")
    pin_b = crossings(time, data["v(xtop.injb_b)"], vdd / 2, "rise")
    figures["skew_a_ps"] = skew(rises[-JUDGED_CYCLES:], pin_a, period=T_REF).mean * 1e12
    figures["skew_b_ps"] = skew(falls[-JUDGED_CYCLES:], pin_b, period=T_REF).mean * 1e12

    # spurs by stage over the last ten reference periods
    for name, edges in (("clk_out", out_rise), ("p1n1", ring_rise), ("p2n2", stage_two)):
        try:
            spur = reference_spur(edges, F_REF, SPUR_PERIODS)
            figures[f"spur_{name}_dbc"] = spur.worst_dbc
            figures[f"spur_{name}_multiple"] = spur.worst_multiple
        except ValueError as error:
            print(f"{run}: no spur at {name}: {error}")
            figures[f"spur_{name}_dbc"] = math.nan

    stop = float(time[-1])
    start = stop - JUDGED_CYCLES * T_REF
    figures["power_mw"] = average_power(time, data["vdd#branch"], vdd, start, stop) * 1e3

    # power by block, and the DAC's dumped current
    dumps = dump_vectors()
    missing = [vector for vector in [sense_vector(block) for block in BLOCK_SENSES] + dumps if vector not in data]
    if missing:
        raise spicerun.SimulationError(f"{run}: the run saved no {', '.join(missing[:3])}")
    blocks, unattributed = block_power(time, data["vdd#branch"], {block: data[sense_vector(block)] for block in BLOCK_SENSES},
                                       vdd, start, stop)
    for block, power in blocks.items():
        figures[f"power_{block}_mw"] = power * 1e3
    figures["power_unattributed_uw"] = unattributed * 1e6
    dumped = sum(average_current(time, data[vector], start, stop) for vector in dumps)
    figures["dac_dumped_ua"] = dumped * 1e6
    figures["power_dac_dumped_mw"] = dumped * vdd * 1e3
    figures["cycles"] = len(rises)
    return {f"{run}_{name}": value for name, value in figures.items()}


cpu_minutes = spicerun.cpu_minutes


def corner_codes(figures):
    """Trim, band, fine and DCC codes and the fitted ring at the corner, then the plan of the transistor runs."""
    vdd = spicerun.corner()["vdd"]

    # The front-end searches do not depend on the ring's code, so they run beside the fits.
    def front_end():
        trim = find_trim()
        codes = {"band": 0, "fine": FINE_MIDDLE, "trim_a": trim, "trim_b": trim, "trim_c": trim, "dcc": 64,
                 "crossing": CROSSINGS[CROSSING]}
        return trim, find_dcc(codes, nominal_parameters(vdd))

    def injection_fits(found):
        code = found.result()
        return fit.realignment(code.band, code.fine, code.hz), fit.prescaler_delay(TARGET)

    # The ring in the top can differ from the DCO alone (loads), so the fitted code is run in the
    # top once from the running start, beside the injection fits, and the fine code and the
    # behavioural ring follow that run.
    def top(found, searches):
        code = found.result()
        trim, (dcc, _, _) = searches.result()
        codes = {"band": code.band, "fine": code.fine, "trim_a": trim, "trim_b": trim, "trim_c": trim, "dcc": dcc,
                 "crossing": CROSSINGS[CROSSING]}
        start = start_state(codes)
        return codes, start, plan(codes, initial=start["initial"])

    # Every task waits only on tasks submitted before it, so one worker cannot stall the pool.
    with concurrent.futures.ThreadPoolExecutor(max_workers=int(os.environ.get("LOOP_SEARCH_PROCESSES", "2"))) as pool:
        found = pool.submit(fit.find_code, TARGET)
        searches = pool.submit(front_end)
        fits = pool.submit(injection_fits, found)
        runs = pool.submit(top, found, searches)
        code = found.result()
        trim, (dcc, duty_error, dcc_step) = searches.result()
        realignment, divider_delay = fits.result()
        codes, start, plan_figures = runs.result()
    injection = injection_model(realignment)
    figures.update(codes_band=code.band, codes_fine=code.fine, codes_trim=trim, codes_dcc=dcc,
                   codes_fit_mhz=code.hz / 1e6, codes_kdco_khz_per_code=code.kdco_hz_per_code / 1e3,
                   codes_beta_rise=injection["beta_rise"], codes_beta_fall=injection["beta_fall"],
                   codes_injection_lock_offset_rise_ps=injection["instant_rise"] * 1e12,
                   codes_injection_lock_offset_fall_ps=injection["instant_fall"] * 1e12,
                   codes_lock_range_pct=100 * realignment.lock_range_hz / code.hz,
                   codes_divider_delay_ps=divider_delay * 1e12,
                   codes_high_time_error_dcc64_ps=duty_error * 1e12, codes_dcc_step_ps=dcc_step * 1e12)

    free = 1 / plan_figures["period"]
    codes["fine"] = min(FINE_TOP, max(0, code.fine + round((TARGET - free) / code.kdco_hz_per_code)))
    figures.update(start_vring_v=start["vring"], start_gate_v=start["gate"], start_gate_moved_mv=start["gate_moved"] * 1e3,
                   start_nodes=len(start["initial"]),
                   plan_free_running_mhz=free / 1e6, plan_fine=codes["fine"],
                   plan_frontend_delay_ps=plan_figures["delay"] * 1e12,
                   plan_ring_swing_v=2 * plan_figures["shape"]["amplitude"], plan_ring_crossing_v=plan_figures["shape"]["vcm"],
                   plan_ring_slope_v_per_ns=plan_figures["slope"] * 1e-9, plan_ring_p2_lag=plan_figures["shape"]["p2_lag"],
                   plan_cpu_minutes=(start["cpu"] + plan_figures["cpu"]) / 60)
    figures["codes_cpu_minutes"] = cpu_minutes()
    divider = divider_start(plan_figures["clock_after_injection"], divider_delay)
    parameters = ring_parameters(code, free, injection, plan_figures["shape"], divider_delay, divider)
    return codes, parameters, plan_figures


def equilibrium(codes, parameters, plan_figures, balance):
    """The fine code at which injection alone holds the transistor ring at the balance, with its plan.

    The free frequency that this needs comes from the fitted realignment and null of
    each edge. The first code is taken from the plan run's frequency and the fitted
    gain, and each replan at a code measures the ring there and moves the code by
    what is left, up to EQUILIBRIUM_REPLANS runs.
    """
    betas = [1 - math.exp(-parameters[f"ring_pull_{edge}"]) for edge in ("rise", "fall")]
    nulls = [parameters[f"ring_instant_{edge}"] for edge in ("rise", "fall")]
    target = equilibrium_frequency(N, T_REF, betas, balance, nulls)
    kdco = parameters["ring_kdco"]
    fine = min(FINE_TOP, max(0, parameters["ring_finecode"] + round((target - parameters["ring_fcode"]) / kdco)))
    plans = {}
    while len(plans) < EQUILIBRIUM_REPLANS and fine not in plans:
        plans[fine] = replan(dict(codes, fine=fine), plan_figures, f"transistor_plan_{fine}")
        fine = min(FINE_TOP, max(0, fine + round((target - 1 / plans[fine]["period"]) / kdco)))
    # a code that moves by one either way is left at the nearer of the two
    fine = min(plans, key=lambda code: abs(1 / plans[code]["period"] - target))
    cpu = sum(found["cpu"] for found in plans.values())
    return fine, dict(plans[fine], cpu=cpu), {"target_mhz": target / 1e6, "free_mhz": 1e-6 / plans[fine]["period"],
                                               "replans": len(plans)}


def two_runs(codes, parameters, plan_figures, figures):
    """The settling run, then a transistor run at the equilibrium that it found."""
    settle_data, settle_cpu = settle_run(codes, parameters, plan_figures)
    settle, phase = settle_figures(settle_data)
    figures.update(settle, settle_cpu_minutes=settle_cpu / 60)

    # the settled fine code and the offsets at which both edges held the ring
    edges, offsets = phase
    held = edges > edges[-1] - HELD_CYCLES * T_REF
    fine = int(round(float(np.mean(np.interp(edges[held], settle_data["time"], settle_data["v(fine_code)"])))))
    lock_point = float(np.mean(offsets[held]))
    ring_both = differential_crossings(settle_data["time"], settle_data["v(xtop.p1)"], settle_data["v(xtop.n1)"], "both")
    _, falls = injection_edges(settle_data)
    falls = falls[falls > edges[-1] - HELD_CYCLES * T_REF]
    fall_point = float(np.mean(phase_offsets(falls, ring_both, RING_PERIOD)))
    figures.update(settle_fine_held=fine, settle_held_offset_rise_ps=lock_point * 1e12,
                   settle_held_offset_fall_ps=fall_point * 1e12)

    # The settling run's ring is behavioural, so its held code does not hold the transistor
    # ring at the same place. The preload is found from the transistor ring itself.
    preload, transistor_plan, found = equilibrium(codes, parameters, plan_figures, (lock_point, fall_point))
    figures.update(transistor_fine_preload=preload, transistor_equilibrium_mhz=found["target_mhz"],
                   transistor_free_mhz=found["free_mhz"], transistor_equilibrium_replans=found["replans"])
    held_codes = dict(codes, fine=preload)
    nulls = (parameters["ring_instant_rise"], parameters["ring_instant_fall"])
    data, cpu = transistor_run(held_codes, transistor_plan, PRESET_CYCLES + JUDGED_CYCLES, lock_point + TRANSISTOR_ERROR)
    figures.update(transistor_figures(data, lock_point, nulls),
                   transistor_cpu_minutes=(cpu + transistor_plan["cpu"]) / 60)
    figures["lock_held"] = int(settle["settle_lock_held"] == 1 and figures["transistor_count_ok"] == 1
                               and figures["transistor_correction_sign"] == 1)
    figures["spur_dbc"] = figures["transistor_spur_clk_out_dbc"]
    figures["power_mw"] = figures["transistor_power_mw"]
    figures["held_offset_from_null_ps"] = figures["transistor_held_offset_from_null_ps"]
    return settle_data, phase


def full_run(codes, parameters, plan_figures, figures):
    """Every analog block as transistors from INJECT with the settling run's error, until lock is held."""
    cycles = int(FULL_STOP.get(spicerun.corner()["name"], FULL_STOP_DEFAULT) / T_REF)
    null = parameters["ring_instant_rise"]
    nulls = (null, parameters["ring_instant_fall"])
    full_plan = plan(codes, "full_plan", plan_figures["initial"])
    data, cpu = transistor_run(codes, full_plan, cycles, null + SETTLE_ERROR, "full", (HELD_CYCLES + 1.5) * T_REF)
    held, phase = settle_figures(data, "full")
    figures.update(held, **transistor_figures(data, held["full_held_offset_ps"] * 1e-12, nulls, "full"),
                   full_cpu_minutes=cpu / 60)
    figures["lock_held"] = held["full_lock_held"]
    figures["spur_dbc"] = figures["full_spur_clk_out_dbc"]
    figures["power_mw"] = figures["full_power_mw"]
    figures["held_offset_from_null_ps"] = figures["full_held_offset_from_null_ps"]
    return data, phase


def main():
    if CROSSING not in CROSSINGS:
        raise ValueError(f"LOOP_CROSSING {CROSSING!r} is neither rising nor falling")
    figures = {}
    setup = corner_codes(figures)
    form = os.environ.get("LOOP_FORM", "two-run")
    if form not in ("two-run", "full"):
        raise ValueError(f"LOOP_FORM {form!r} is neither two-run nor full")
    data, (edges, offsets) = (full_run if form == "full" else two_runs)(*setup, figures)
    figures["cpu_minutes"] = cpu_minutes()

    vdd = spicerun.corner()["vdd"]
    flag = np.interp(edges, data["time"], data["v(l_locked)"]) > vdd / 2
    fine = np.interp(edges, data["time"], data["v(fine_code)"])
    np.savetxt(spicerun.folder() / "phase.csv", np.column_stack([edges, offsets, flag, fine]),
               delimiter=",", header="time_s,phase_error_s,locked,fine", comments="", fmt="%.6e")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, fit.FitError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
