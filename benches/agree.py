#!/usr/bin/env python3
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
# the model package, not benches/model.py
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
import spicerun  # noqa: E402
from measure import (cycle_counts, differential_crossings, free_periods, phase_offsets,  # noqa: E402
                     read_wrdata)
from measure.agreement import agreement, decay, joined_record, paired_response, read_edges  # noqa: E402
from measure.state import read_node_voltages, running_start  # noqa: E402
from model import fit, parameters  # noqa: E402

HARNESS = ROOT / "build" / "model" / "harness"
N = loop.N
T_REF = loop.T_REF
TARGET = loop.TARGET
RING_PERIOD = loop.RING_PERIOD
REF_EDGE = loop.REF_EDGE

# phase_step_error_pct is the largest difference between the transistor and model responses
# over the first KEPT injection edges from the step on, in percent of the step; each response
# is the stepped run's ring offset from each injection edge less the unstepped run's
STEP = 100e-12
KEPT = 11

# The step comes at rising reference edge STEP_EDGE, counted from 0. The ring starts at the
# injection's null, but at slow the front end's first falling edge after the static start
# comes about 0.37 ns early and throws the ring out by more than the lock range's knee, which
# it takes five cycles to pull back in. A drift that remains inside the knee cancels in the pairing.
STEP_EDGE = 6
# a run ends this long after the last kept edge's place, to hold the step and the ring crossing
STOP_MARGIN = 1e-9
# the DAC bypass is held closed over the first cycles, as the preset mode skips BIAS_WAIT
BYPASS_CYCLES = 4
# the stepped and unstepped runs share their deck up to the step, so their edges before it
# must agree to well under a picosecond
PAIRED_TOLERANCE = 0.1e-12
# edges whose response is below this share of the step do not set the implied beta
DECAY_FLOOR = 0.02

# The start run is loop.py's start_state, whose first rising reference edge gives the front
# end's delay. The plan run goes on free from that state at the fitted code to FREE_STOP.
PROBE = loop.PROBE
RING_START = loop.RING_START
FREE_STOP = loop.REPLAN_STOP
# the ring crossing that the first rising injection meets
FIRST_CROSSING = 16e-9

# The stepped and unstepped runs share one run up to SAVE_BEFORE ahead of the moved reference
# edge, at the start of a falling reference edge where ref_in is settled, and each goes on from
# its node voltages. The controller's outputs start at 0 for 100 ps in every run, so every code pin
# dips and the ring moves by 16 ps at typical. The save therefore comes 2.5 reference cycles
# before the step, and the ring is within 0.5 ps of an unbroken run at the step.
SAVE_BEFORE = 2.5 * T_REF
SHARED_STATE = "shared.ic"
# nets of the top level that hold charge, besides the nodes inside the top
TOP_NETS = ("ref_in", "clk_out", "xcload.1", "clk_logic", "div8", "early_rise", "early_fall", "early_cross")

# the model's ring takes the injected transistor ring's frequency over the cycles before the step
INJECTED_CYCLES = 4
INJECTED_GUARD = 0.2e-9


class AgreeError(RuntimeError):
    pass


class Inline:
    """An executor that runs each job at once, for a bench held to one ngspice process."""

    def submit(self, function, *arguments):
        done = concurrent.futures.Future()
        done.set_result(function(*arguments))
        return done


# model parameters at the corner

def model_fits(hz, pool):
    """The 600 MHz code, the realignment and the sampler, and the model's parameters from them.

    Only the preset band and a few fine codes about the preset one are visited over the
    step, so the band table is the fitted gain through the fitted code.
    """
    code = fit.find_code(hz)
    step = fit.time_step(hz)

    # the sampler fit goes to the other worker once it is free; the ring at the code is run
    # first, since both fits start from it and two runs of one deck would share its files
    fit.free_ring(code.band, code.fine, step)
    sampler_fit = pool.submit(fit.sampler, hz)
    response = fit.realignment(code.band, code.fine, code.hz)
    sampler = sampler_fit.result()

    # every band repeats the preset one, which the controller never leaves in preset mode
    low = code.hz - code.kdco_hz_per_code * code.fine
    high = low + code.kdco_hz_per_code * fit.FINE_TOP
    if low <= 0:
        raise fit.FitError(f"the fitted gain of {code.kdco_hz_per_code / 1e3:.1f} kHz a code reaches 0 Hz above fine 0")

    clamped = []
    injection = parameters.injection_values(response, sampler, clamped)
    values = {
        "ref_hz": fit.REF_HZ,
        "band_low_hz": [low] * fit.BANDS,
        "band_high_hz": [high] * fit.BANDS,
        "fine_codes": [0, fit.FINE_TOP],
        "fine_shape": [0.0, 1.0],
        # unused: injection stays on and the temperature is held
        "inj_off_shift": 0.0,
        "temp_coeff": 0.0,
        "ring_jitter_ps": 0.0,
        "sampler_noise_ps": 0.0,
        **injection,
        "prescaler_delay_ps": fit.prescaler_delay(hz) * 1e12,
        "dcc_step_ps": 0.0,
        "tune_tau_ns": 0.0,
    }
    notes = [f"band {code.band} only, linear in fine at {code.kdco_hz_per_code / 1e3:.2f} kHz a code through "
             f"{code.hz / 1e6:.3f} MHz at fine {code.fine}; every other band repeats it and is never visited",
             "inj_off_shift and temp_coeff are not fitted: the scenario keeps injection on and holds the temperature",
             "tune_tau_ns is 0: the loop moves fine by a few codes over the step",
             "ring_jitter_ps and sampler_noise_ps are 0: the transistors are noiseless in transient", *clamped]
    return code, response, values, notes


def model_frequency(values, band, fine):
    shape = np.interp(fine, values["fine_codes"], values["fine_shape"])
    return values["band_low_hz"][band] + (values["band_high_hz"][band] - values["band_low_hz"][band]) * shape


def run_model(params, codes, duty_error, band_scale, step, name):
    if not HARNESS.is_file():
        raise AgreeError(f"{HARNESS} is missing: build it with make model")
    arguments = [str(HARNESS), f"+params={params}", "+scenario=phase_step", f"+n={N}", "+seed=1",
                 f"+band_scale={band_scale:.9f}", f"+duty_error_ps={duty_error * 1e12:.4f}",
                 f"+step_ps={step * 1e12:g}", f"+step_edge={STEP_EDGE}", f"+after={KEPT // 2 + 2}"]
    arguments += [f"+{key}={codes[key]}" for key in ("band", "fine", "trim_a", "trim_b", "trim_c", "dcc")]
    done = subprocess.run(arguments, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (params.parent / f"{name}.log").write_text(" ".join(arguments) + "\n" + text)
    result = re.search(r"RESULT checks=(\d+) failures=(\d+)", text)
    if done.returncode != 0 or result is None:
        raise AgreeError(f"the model's {name} run stopped: {text.strip().splitlines()[-1:] or done.returncode}")
    if int(result.group(2)):
        raise AgreeError(f"the model's {name} run failed " + "; ".join(re.findall(r"(?m)^FAIL\s+(.*)$", text)))
    step_at = re.search(r"(?m)^step_at_ns = (\S+)", text)
    if not step_at:
        raise AgreeError(f"the model's {name} run printed no step_at_ns")
    return read_edges(text, f"the model's {name} run"), float(step_at.group(1)) * 1e-9


# transistor runs

def plan_run(codes, initial):
    """The ring in the top from the start state at the fitted code, free up to FREE_STOP.

    Up to the shared run's first reference edge this is that run's own deck at another fine
    code, so its crossings place the first injection. They come back as a line, crossing k at
    start + k period.
    """
    record = spicerun.folder() / "plan.txt"
    values = spicerun.run("plan", loop.loop_deck("ilpll", codes, FREE_STOP, FREE_STOP, record.name,
                                                 ["v(xtop.p1)", "v(xtop.n1)"], initial=initial,
                                                 startup=PROBE + loop.STARTUP_WAIT))
    data = read_wrdata(record)
    ring = differential_crossings(data["time"], data["v(xtop.p1)"], data["v(xtop.n1)"], "rise")
    free = ring[ring > RING_START]
    if len(free) < 5:
        raise spicerun.SimulationError(f"plan: the ring made {len(free)} cycles between {RING_START * 1e9:.0f} and "
                                       f"{FREE_STOP * 1e9:.0f} ns")
    index = np.flatnonzero(ring > RING_START)
    period, start = np.polyfit(index, free, 1)
    return {"index": index, "free": free, "start": float(start), "period": float(period), "cpu": values.cpu_seconds}


def reference_points(ref_start, vdd, cycles, step):
    """Corners of the reference of loop.py, with every edge from rising edge STEP_EDGE on `step` later."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        rise = ref_start + cycle * T_REF + (step if cycle >= STEP_EDGE else 0.0)
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + REF_EDGE, 0.0)]
    return points


def reference_source(points, since=0.0):
    """The reference as a PWL source for a run that starts at `since` on the points' time scale."""
    times, levels = np.array(points).T
    # a corner within a femtosecond of the start is the start itself
    later = times > since + 1e-15
    shifted = [(0.0, float(np.interp(since, times, levels)))] + list(zip(times[later] - since, levels[later]))
    return "Vref ref_src 0 PWL(" + " ".join(f"{time:.9e} {level:.6g}" for time, level in shifted) + ")"


def with_reference(deck, source):
    deck, swapped = re.subn(r"(?m)^Vref ref_src 0 PULSE\(.*\)$", source, deck)
    if swapped != 1:
        raise AgreeError(f"the loop deck holds {swapped} reference sources, not one")
    return deck


def transistor_timing(crossing, delay, start_offset):
    """Reference start, step instant, saved instant and stop of the paired runs, on the shared run's time scale."""
    ref_start = crossing - start_offset - delay - REF_EDGE / 2
    step_at = ref_start + STEP_EDGE * T_REF
    stop = ref_start + (STEP_EDGE + KEPT // 2) * T_REF + delay + STOP_MARGIN
    # the deck gives the stop to seven digits, and the saved instant must be the shared run's end
    save = float(f"{step_at - SAVE_BEFORE:.6e}")
    return {"ref_start": ref_start, "step_at": step_at, "save": save, "stop": stop,
            "startup": ref_start + BYPASS_CYCLES * T_REF}


def shared_run(codes, timing, initial):
    """The whole transistor deck from the start state up to the saved instant, with the ring at the injection's null."""
    vdd = spicerun.corner()["vdd"]
    record = spicerun.folder() / "shared.txt"
    deck = loop.loop_deck("ilpll", codes, timing["ref_start"], timing["save"], record.name, loop.TRANSISTOR_SAVED,
                          initial=initial, startup=timing["startup"], state=SHARED_STATE)
    deck = with_reference(deck, reference_source(reference_points(timing["ref_start"], vdd, STEP_EDGE, 0.0)))
    values = spicerun.run("shared", deck)
    voltages = read_node_voltages(spicerun.folder() / SHARED_STATE)
    missing = [node for node in TOP_NETS if node not in voltages]
    if missing:
        raise AgreeError(f"the shared run saved no voltage of {missing[0]}")
    state = running_start(voltages, "xtop.") + [(node, voltages[node]) for node in TOP_NETS]
    return read_wrdata(record), state, values.cpu_seconds


def transistor_step(codes, timing, state, step, name):
    """The deck from the shared run's saved state to the stop, the reference stepped by `step`.

    The unstepped run (step 0) has the same deck up to the step. Times come back on the shared
    run's scale.
    """
    vdd = spicerun.corner()["vdd"]
    record = spicerun.folder() / f"{name}.txt"
    length = timing["stop"] - timing["save"]
    # the DAC bypass opens when it did in the shared run
    deck = loop.loop_deck("ilpll", codes, 0.0, length, record.name, loop.TRANSISTOR_SAVED, initial=state,
                          startup=max(0.0, timing["startup"] - timing["save"]))
    points = reference_points(timing["ref_start"], vdd, STEP_EDGE + KEPT // 2 + 2, step)
    deck = with_reference(deck, reference_source(points, timing["save"]))
    values = spicerun.run(name, deck)
    return read_wrdata(record), values.cpu_seconds


def transistor_edges(data):
    time = data["time"]
    rises, falls = loop.injection_edges(data)
    edges = np.concatenate([rises, falls])
    order = np.argsort(edges)
    kinds = tuple(np.array(["rise"] * len(rises) + ["fall"] * len(falls))[order])
    edges = edges[order]
    ring = differential_crossings(time, data["v(xtop.p1)"], data["v(xtop.n1)"], "both")
    offsets = phase_offsets(edges, ring, RING_PERIOD)
    fine = np.interp(edges, time, data["v(fine_code)"])
    return edges, offsets, kinds, fine, rises


def injected_frequency(data, step_at, codes, kdco, cycles=INJECTED_CYCLES):
    """The transistor ring's own frequency at the preset fine code over the cycles before step_at.

    Only periods that no injection edge pulls count, and each is brought back to the preset
    code with the fitted gain, since the loop may have moved fine.
    """
    time = data["time"]
    ring = differential_crossings(time, data["v(xtop.p1)"], data["v(xtop.n1)"], "rise")
    injections = differential_crossings(time, data["v(xtop.inj)"], data["v(xtop.injb)"], "both")
    middles, periods = free_periods(ring, injections, INJECTED_GUARD)
    chosen = (middles > step_at - cycles * T_REF) & (middles < step_at)
    if np.sum(chosen) < N:
        raise AgreeError(f"{int(np.sum(chosen))} unpulled ring periods before the step, {N} needed")
    fine = np.interp(middles[chosen], time, data["v(fine_code)"])
    return float(np.mean(1 / periods[chosen] - kdco * (fine - codes["fine"])))


def fit_run_minutes():
    """CPU minutes of the fits' own ngspice runs, which model/fit.py logs in the run folder."""
    log = spicerun.folder() / "fit_cpu.txt"
    if not log.is_file():
        raise AgreeError(f"{log} is missing, so the fits' CPU time is unknown")
    return sum(float(line.split()[1]) for line in log.read_text().splitlines() if line.strip()) / 60


def main():
    vdd = spicerun.corner()["vdd"]
    corner = spicerun.corner()
    start = loop.cpu_minutes()

    # fits beside the front-end searches
    def front_end():
        trim = loop.find_trim()
        codes = {"band": 0, "fine": loop.FINE_MIDDLE, "trim_a": trim, "trim_b": trim, "trim_c": trim, "dcc": 64,
                 "crossing": 0}
        return trim, loop.find_dcc(codes, loop.nominal_parameters(vdd))

    # AGREE_PROCESSES=1 runs everything one run at a time, so two corners can share two cores
    single = os.environ.get("AGREE_PROCESSES", "2") == "1"
    pool = Inline() if single else concurrent.futures.ThreadPoolExecutor(max_workers=2)
    searches = pool.submit(front_end)
    fits = pool.submit(model_fits, TARGET, pool)
    trim, (dcc, duty_error, dcc_step) = searches.result()
    code, response, values, notes = fits.result()
    fit_minutes = loop.cpu_minutes() - start
    fit_runs = fit_run_minutes()
    values["dcc_step_ps"] = dcc_step * 1e12
    notes.append("dcc_step_ps is the step of the transistor front end in the IP's loads, from the DCC search")

    # start state and free ring at the fitted code
    codes = {"band": code.band, "fine": code.fine, "trim_a": trim, "trim_b": trim, "trim_c": trim, "dcc": dcc,
             "crossing": 0}
    start_state = loop.start_state(codes)
    plan = plan_run(codes, start_state["initial"])
    free_hz = 1 / plan["period"]

    # fine brings the ring to the target by the fitted gain, and the crossing that the first
    # injection meets moves with the free ring's period from the same start
    codes["fine"] = min(loop.FINE_TOP, max(0, code.fine + round((TARGET - free_hz) / code.kdco_hz_per_code)))
    step_hz = free_hz + code.kdco_hz_per_code * (codes["fine"] - code.fine)
    chosen = plan["index"][np.argmin(abs(plan["free"] - FIRST_CROSSING))]
    crossing = plan["start"] + chosen / step_hz
    codes_minutes = loop.cpu_minutes() - start

    print(f"# fits at {corner['name']} ({corner['vdd']} V, {corner['temp']} C), from the schematic")
    figures = {
        "fit_band": code.band, "fit_fine": code.fine, "fit_mhz": code.hz / 1e6,
        "fit_kdco_khz_per_code": code.kdco_hz_per_code / 1e3, "fit_beta_rise": response.beta_rise,
        "fit_beta_fall": response.beta_fall, "fit_lock_range_pct": 100 * response.lock_range_hz / code.hz,
        "fit_lock_offset_rise_ps": response.lock_offset_rise * 1e12,
        "fit_lock_offset_fall_ps": response.lock_offset_fall * 1e12,
        "codes_trim": trim, "codes_dcc": dcc, "codes_high_time_error_dcc64_ps": duty_error * 1e12,
        "codes_dcc_step_ps": dcc_step * 1e12,
        "start_vring_static_v": start_state["vring_static"], "start_vring_v": start_state["vring"],
        "start_gate_v": start_state["gate"], "start_gate_moved_mv": start_state["gate_moved"] * 1e3,
        "start_nodes": len(start_state["initial"]), "start_delay_ns": start_state["delay"] * 1e9,
        "plan_free_running_mhz": free_hz / 1e6, "step_fine": codes["fine"], "step_planned_mhz": step_hz / 1e6,
        "start_cpu_minutes": start_state["cpu"] / 60, "plan_cpu_minutes": (start_state["cpu"] + plan["cpu"]) / 60,
    }

    # one run up to shortly before the step, then the stepped and unstepped runs from its state
    timing = transistor_timing(crossing, start_state["delay"], response.lock_offset_rise)
    shared, state, shared_cpu = shared_run(codes, timing, start_state["initial"])
    runs = {name: pool.submit(transistor_step, codes, timing, state, step, name)
            for name, step in (("step", STEP), ("held", 0.0))}
    (after, step_cpu), (held_after, held_cpu) = runs["step"].result(), runs["held"].result()
    if not single:
        pool.shutdown()
    data = joined_record(shared, after, timing["save"])
    held_data = joined_record(shared, held_after, timing["save"])
    step_at = timing["step_at"]
    edges, offsets, kinds, fine, rises = transistor_edges(data)
    held_edges, held_offsets, held_kinds, held_fine, _ = transistor_edges(held_data)
    split = step_at + start_state["delay"] - T_REF / 8
    counts = cycle_counts(rises, differential_crossings(data["time"], data["v(xtop.p1)"], data["v(xtop.n1)"], "rise"),
                          len(rises) - 1, offset=-RING_PERIOD / 2)
    figures["transistor_count_ok"] = int(all(count == N for count in counts))
    if not figures["transistor_count_ok"]:
        print(f"transistor: ring cycles a reference period {counts}")
    # The controller starts again from reset in every run and takes over from the preset codes
    # about 187 ns in, so state 0 at the end means that it held the preset codes throughout.
    figures["transistor_final_state"] = int(round(float(data["v(state)"][-1])))
    figures["transistor_step_ns"] = split * 1e9
    figures["transistor_saved_ns"] = timing["save"] * 1e9
    figures["transistor_shared_cpu_minutes"] = shared_cpu / 60
    figures["transistor_cpu_minutes"] = step_cpu / 60
    figures["transistor_held_cpu_minutes"] = held_cpu / 60
    injected = injected_frequency(data, split, codes, code.kdco_hz_per_code)
    figures["transistor_injected_mhz"] = injected / 1e6
    figures["transistor_injected_offset_pct_of_lock_range"] = 100 * (injected - TARGET) / response.lock_range_hz
    print(f"# injected ring before the step: {injected / 1e6:.3f} MHz at fine {codes['fine']}, "
          f"{(injected - TARGET) / 1e3:+.0f} kHz from the target, "
          f"{100 * (injected - TARGET) / response.lock_range_hz:+.1f}% of the fitted lock range")

    # the model at the transistor ring's injected frequency, stepped and unstepped
    params = spicerun.folder() / "model_parameters.txt"
    band_scale = injected / model_frequency(values, code.band, codes["fine"])
    parameters.write(params, values, [f"fitted at {corner['name']} ({corner['vdd']} V, {corner['temp']} C) "
                                      "by benches/agree.py through model/fit.py on the schematic", *notes])
    (model_times, model_offsets, model_kinds, model_fine), model_step = run_model(params, codes, duty_error, band_scale,
                                                                                  STEP, "model_phase_step")
    (model_held_times, model_held_offsets, model_held_kinds, _), _ = run_model(params, codes, duty_error, band_scale,
                                                                               0.0, "model_held")
    figures["model_band_scale"] = band_scale

    # responses, edge by edge against the unstepped runs
    transistor = paired_response((edges, offsets, kinds), (held_edges, held_offsets, held_kinds), split, KEPT,
                                 PAIRED_TOLERANCE)
    model_split = model_step - T_REF / 8
    model = paired_response((model_times, model_offsets, model_kinds),
                            (model_held_times, model_held_offsets, model_held_kinds), model_split, KEPT,
                            PAIRED_TOLERANCE)
    result = agreement(transistor, model, STEP)
    # the implied beta is taken inside the model's linear range, below its knee
    knee = response.lock_range_hz / (2 * fit.REF_HZ * max(response.beta_rise, response.beta_fall)) * RING_PERIOD
    transistor_decay = decay(transistor, DECAY_FLOOR * STEP, knee)
    model_decay = decay(model, DECAY_FLOOR * STEP, knee)
    figures["model_knee_ps"] = knee * 1e12

    print("# transistor ring against the injection before the step (ps, fine code)")
    for time, offset, kind, code_at in zip(edges, offsets, kinds, fine):
        if time < split:
            print(f"#   {time * 1e9:9.3f} ns {kind:4s} {offset * 1e12:8.2f} {code_at:6.1f}")
    before = edges < split
    kept = (held_edges >= split)
    for kind in ("rise", "fall"):
        chosen = offsets[before][np.array(kinds)[before] == kind]
        figures[f"transistor_first_{kind}_ps"] = chosen[0] * 1e12
        figures[f"transistor_before_step_{kind}_ps"] = chosen[-1] * 1e12
        figures[f"transistor_lock_{kind}_ps"] = transistor.baseline[kind] * 1e12
        figures[f"model_lock_{kind}_ps"] = model.baseline[kind] * 1e12
        # how far the unstepped ring moves over the kept edges, which the pairing takes out
        moving = held_offsets[kept][np.array(held_kinds)[kept] == kind][:KEPT // 2]
        figures[f"transistor_held_drift_{kind}_ps"] = (moving[-1] - moving[0]) * 1e12
    figures["transistor_fine_at_step"] = float(np.interp(split, data["time"], data["v(fine_code)"]))
    figures["transistor_fine_span_after_step"] = float(np.ptp(fine[edges >= split][:KEPT]))
    figures["model_fine_at_step"] = float(model_fine[np.searchsorted(model_times, model_split)])
    figures["model_fine_span_after_step"] = float(np.ptp(model_fine[model_times >= model_split][:KEPT]))

    print(f"# response to the {STEP * 1e12:.0f} ps step, stepped ring offset less the unstepped one (ps)")
    print("#   edge kind  transistor    model")
    for index, (kind, mine, theirs) in enumerate(zip(transistor.kinds, transistor.values, model.values)):
        print(f"#   {index:4d} {kind:4s} {mine * 1e12:10.2f} {theirs * 1e12:8.2f}")
    for index, (mine, theirs) in enumerate(zip(transistor.values, model.values)):
        figures[f"transistor_response_{index}_ps"] = mine * 1e12
        figures[f"model_response_{index}_ps"] = theirs * 1e12
    figures.update(transistor_beta_rise=transistor_decay.beta_rise, transistor_beta_fall=transistor_decay.beta_fall,
                   transistor_beta=transistor_decay.beta, model_beta_rise=model_decay.beta_rise,
                   model_beta_fall=model_decay.beta_fall, model_beta=model_decay.beta)
    figures["worst_edge"] = result.worst_edge
    figures["phase_step_error_pct"] = result.error_pct
    figures["fit_cpu_minutes"] = fit_runs
    figures["front_end_cpu_minutes"] = fit_minutes - fit_runs
    figures["codes_cpu_minutes"] = codes_minutes
    figures["cpu_minutes"] = loop.cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, fit.FitError, AgreeError, ValueError) as error:
        print(f"agree: {error}", file=sys.stderr)
        sys.exit(1)
