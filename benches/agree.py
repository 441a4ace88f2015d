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
from measure import (crossings, cycle_counts, differential_crossings, free_periods, phase_offsets,  # noqa: E402
                     read_wrdata)
from measure.agreement import agreement, decay, paired_response, read_edges  # noqa: E402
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

# plan runs: vring from VRING_FROM, the static run's probe edge at STATIC_PROBE, and the running
# run's free crossings from RING_START
VRING_FROM = 4e-9
STATIC_PROBE = 12e-9
RING_START = loop.RING_START
RUNNING_STOP = loop.REPLAN_STOP
# the ring crossing that the first rising injection meets
FIRST_CROSSING = 16e-9
# The running plan goes on injected for a few cycles, since the injected ring runs 0.04 to 0.22%
# above the free one at the same code, and fine must hold the injected ring at the target.
PLAN_INJECTED_CYCLES = 4
PLAN_MEASURED_CYCLES = 2

# the model's ring takes the injected transistor ring's frequency over the cycles before the step
INJECTED_CYCLES = 4
INJECTED_GUARD = 0.2e-9

LEVELS_SAVED = ["v(xtop.xdco.vring)", "v(xtop.xdco.xdac.gate)"]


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

def running_initial(levels):
    """vring and the DAC gate at their running levels, and the ring's high nodes at vring.

    High nodes above vring would drive charge back into it as the ring starts.
    """
    vring, gate = levels
    return (("xtop.p1", "0"), ("xtop.n1", f"{vring:.5f}"), ("xtop.p2", f"{vring:.5f}"), ("xtop.n2", "0"),
            ("xtop.xdco.vring", f"{vring:.5f}"), ("xtop.xdco.xdac.gate", f"{gate:.6f}"))


def static_plan(codes):
    """The transistor top from its static operating point with the reference held low, then one probe edge.

    It gives the front end's delay, and vring and the DAC gate at their running levels.
    """
    record = spicerun.folder() / "plan.txt"
    values = spicerun.run("plan", loop.loop_deck("ilpll", codes, STATIC_PROBE, STATIC_PROBE + loop.FRONT_END_DELAY,
                                                 record.name, loop.TRANSISTOR_SAVED + LEVELS_SAVED,
                                                 initial=loop.RING_INITIAL, startup=STATIC_PROBE + BYPASS_CYCLES * T_REF))
    data = read_wrdata(record)
    time = data["time"]
    ring = differential_crossings(time, data["v(xtop.p1)"], data["v(xtop.n1)"], "rise")
    ring = ring[(ring > VRING_FROM) & (ring < STATIC_PROBE)]
    if len(ring) < 3:
        raise spicerun.SimulationError(f"plan: the ring made {len(ring)} cycles between {VRING_FROM * 1e9:.0f} and "
                                       f"{STATIC_PROBE * 1e9:.0f} ns")
    injections = differential_crossings(time, data["v(xtop.inj)"], data["v(xtop.injb)"], "rise")
    injections = injections[injections > STATIC_PROBE]
    if not len(injections):
        raise spicerun.SimulationError("plan: the probe edge of the reference never reached the injector")

    # vring settles within a nanosecond of the start, and is averaged over whole ring cycles.
    # The mirror gate is kicked as the ring starts and relaxes back to its operating point, so
    # that point is its running level.
    cycles = (time >= ring[0]) & (time <= ring[-1])
    vring = float(np.trapezoid(data["v(xtop.xdco.vring)"][cycles], time[cycles]) / np.ptp(time[cycles]))
    return {"delay": float(injections[0] - (STATIC_PROBE + REF_EDGE / 2)), "vring": vring,
            "vring_static": float(data["v(xtop.xdco.vring)"][0]), "gate": float(data["v(xtop.xdco.xdac.gate)"][0]),
            "static_hz": 1 / float(np.median(np.diff(ring))), "cpu": values.cpu_seconds}


def running_plan(codes, levels, kdco):
    """The ring in the transistor top from its running levels, free up to RUNNING_STOP and injected after.

    Up to RUNNING_STOP this is the step runs' own deck, so its crossings are those that their
    first injection finds. They come back as a line, crossing k at start + k period.
    """
    record = spicerun.folder() / "running_plan.txt"
    stop = RUNNING_STOP + PLAN_INJECTED_CYCLES * T_REF
    values = spicerun.run("running_plan", loop.loop_deck("ilpll", codes, RUNNING_STOP, stop, record.name,
                                                         loop.TRANSISTOR_SAVED, initial=running_initial(levels),
                                                         startup=stop))
    data = read_wrdata(record)
    ring = differential_crossings(data["time"], data["v(xtop.p1)"], data["v(xtop.n1)"], "rise")
    ring = ring[ring < RUNNING_STOP]
    free = ring[ring > RING_START]
    if len(free) < 5:
        raise spicerun.SimulationError(f"running_plan: the ring made {len(free)} cycles before "
                                       f"{RUNNING_STOP * 1e9:.0f} ns")
    index = np.flatnonzero(ring > RING_START)
    period, start = np.polyfit(index, free, 1)
    injected = injected_frequency(data, stop, codes, kdco, PLAN_MEASURED_CYCLES)
    return {"index": index, "free": free, "start": float(start), "period": float(period), "injected": injected,
            "cpu": values.cpu_seconds}


def stepped_reference(ref_start, vdd, cycles, step):
    """The reference of loop.py as a PWL source, with every edge from rising edge STEP_EDGE on `step` later."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        rise = ref_start + cycle * T_REF + (step if cycle >= STEP_EDGE else 0.0)
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + REF_EDGE, 0.0)]
    return "Vref ref_src 0 PWL(" + " ".join(f"{time:.6e} {level:.6g}" for time, level in points) + ")"


def transistor_step(codes, crossing, delay, levels, start_offset, step, name):
    """The whole transistor deck from the running start with the ring start_offset from the first rising injection.

    The unstepped run (step 0) keeps the same PWL reference, so both runs take the same time
    points up to the step.
    """
    vdd = spicerun.corner()["vdd"]
    ref_start = crossing - start_offset - delay - REF_EDGE / 2
    cycles = STEP_EDGE + KEPT // 2 + 1
    stop = ref_start + (STEP_EDGE + KEPT // 2) * T_REF + delay + STOP_MARGIN
    record = spicerun.folder() / f"{name}.txt"
    deck = loop.loop_deck("ilpll", codes, ref_start, stop, record.name, loop.TRANSISTOR_SAVED,
                          initial=running_initial(levels), startup=ref_start + BYPASS_CYCLES * T_REF)
    deck, swapped = re.subn(r"(?m)^Vref ref_src 0 PULSE\(.*\)$", stepped_reference(ref_start, vdd, cycles + 1, step),
                            deck)
    if swapped != 1:
        raise AgreeError(f"the loop deck holds {swapped} reference sources, not one")
    values = spicerun.run(name, deck)
    return read_wrdata(record), ref_start + STEP_EDGE * T_REF, values.cpu_seconds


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

    # static plan for the delay and the running levels, then the ring from those levels
    codes = {"band": code.band, "fine": code.fine, "trim_a": trim, "trim_b": trim, "trim_c": trim, "dcc": dcc,
             "crossing": 0}
    static = static_plan(codes)
    levels = (static["vring"], static["gate"])
    running = running_plan(codes, levels, code.kdco_hz_per_code)
    running_hz = 1 / running["period"]

    # fine brings the injected ring to the target by the fitted gain, and the crossing that the
    # first injection meets moves with the free ring's period from the same start
    codes["fine"] = min(loop.FINE_TOP, max(0, code.fine + round((TARGET - running["injected"]) / code.kdco_hz_per_code)))
    step_hz = running_hz + code.kdco_hz_per_code * (codes["fine"] - code.fine)
    chosen = running["index"][np.argmin(abs(running["free"] - FIRST_CROSSING))]
    crossing = running["start"] + chosen / step_hz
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
        "plan_static_mhz": static["static_hz"] / 1e6, "plan_vring_static_v": static["vring_static"],
        "plan_vring_v": static["vring"], "plan_gate_v": static["gate"], "plan_delay_ns": static["delay"] * 1e9,
        "plan_running_mhz": running_hz / 1e6, "plan_injected_mhz": running["injected"] / 1e6,
        "step_fine": codes["fine"], "step_planned_mhz": step_hz / 1e6,
        "plan_cpu_minutes": (static["cpu"] + running["cpu"]) / 60,
    }

    # stepped and unstepped transistor runs from the same start, the ring at the injection's null
    runs = {name: pool.submit(transistor_step, codes, crossing, static["delay"], levels, response.lock_offset_rise,
                              step, name)
            for name, step in (("step", STEP), ("held", 0.0))}
    (data, step_at, step_cpu), (held_data, _, held_cpu) = runs["step"].result(), runs["held"].result()
    if not single:
        pool.shutdown()
    edges, offsets, kinds, fine, rises = transistor_edges(data)
    held_edges, held_offsets, held_kinds, held_fine, _ = transistor_edges(held_data)
    split = step_at + static["delay"] - T_REF / 8
    counts = cycle_counts(rises, differential_crossings(data["time"], data["v(xtop.p1)"], data["v(xtop.n1)"], "rise"),
                          len(rises) - 1, offset=-RING_PERIOD / 2)
    figures["transistor_count_ok"] = int(all(count == N for count in counts))
    if not figures["transistor_count_ok"]:
        print(f"transistor: ring cycles a reference period {counts}")
    # state 0 at the end means that the controller has not yet taken over from the preset codes
    figures["transistor_final_state"] = int(round(float(data["v(state)"][-1])))
    figures["transistor_step_ns"] = split * 1e9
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
