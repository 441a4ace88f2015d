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
from measure import cycle_counts, differential_crossings, free_periods, phase_offsets, read_wrdata  # noqa: E402
from measure.agreement import agreement, read_edges, step_response  # noqa: E402
from model import fit, parameters  # noqa: E402

HARNESS = ROOT / "build" / "model" / "harness"
N = loop.N
T_REF = loop.T_REF
TARGET = loop.TARGET
RING_PERIOD = loop.RING_PERIOD
REF_EDGE = loop.REF_EDGE

# phase_step_error_pct is the largest difference between the transistor and model responses
# over the first KEPT injection edges from the step on, in percent of the step; a response is
# the ring's offset from each injection edge less the mean of the last SETTLED offsets of the
# same edge kind before the step
STEP = 100e-12
KEPT = 11

# transistor run: the step comes at rising reference edge STEP_EDGE, counted from 0
STEP_EDGE = 8
AFTER_CYCLES = 6
SETTLED = 3
# the DAC bypass is held closed over the first cycles, as the preset mode skips BIAS_WAIT
BYPASS_CYCLES = 4
# a second plan run only where the top's ring at the fitted code misses the target by more
# than this share of the lock range
PLAN_SHARE = 0.25
# the model's ring takes the injected transistor ring's frequency over the cycles before the step
ANCHOR_CYCLES = 4
ANCHOR_GUARD = 0.2e-9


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
    """The fits that the phase-step scenario uses, on the DCO at the code for hz.

    The band table holds the measured band's fine range at every band, carried by 1/f linear
    in band between bands 0 and 31 at fine 512, which find_code has run already.
    """
    code = fit.find_code(hz)
    step = fit.time_step(hz)

    # the sampler fit goes to the other worker once it is free; the ring at the code is run
    # first, since both fits start from it and two runs of one deck would share its files
    fit.free_ring(code.band, code.fine, step)
    sampler_fit = pool.submit(fit.sampler, hz)
    response = fit.realignment(code.band, code.fine, code.hz)
    # inj_en given as find_code gives it, so its runs come from the cache
    shape_hz = [fit.free_ring(code.band, fine, step, 1).hz for fine in fit.SHAPE_CODES]
    if any(later <= earlier for earlier, later in zip(shape_hz, shape_hz[1:])):
        raise fit.FitError(f"band {code.band}: the frequency does not rise with fine over {fit.SHAPE_CODES}")
    sampler = sampler_fit.result()

    ends = [fit.dco_frequency(band, fit.FINE_MIDDLE) for band in (0, fit.BANDS - 1)]
    periods = np.linspace(1 / ends[0], 1 / ends[1], fit.BANDS)
    middle = np.interp(fit.FINE_MIDDLE, fit.SHAPE_CODES, shape_hz)
    scale = periods[code.band] / periods
    low = scale * shape_hz[0]
    high = scale * shape_hz[-1]
    shape = [(point - shape_hz[0]) / (shape_hz[-1] - shape_hz[0]) for point in shape_hz]

    clamped = []
    injection = parameters.injection_values(response, sampler, clamped)
    values = {
        "ref_hz": fit.REF_HZ,
        "band_low_hz": list(low),
        "band_high_hz": list(high),
        "fine_codes": list(fit.SHAPE_CODES),
        "fine_shape": shape,
        "inj_off_shift": 0.0,
        "temp_coeff": 0.0,
        "ring_jitter_ps": 0.0,
        "sampler_noise_ps": 0.0,
        **injection,
        "prescaler_delay_ps": fit.prescaler_delay(hz) * 1e12,
        "dcc_step_ps": 0.0,
        "tune_tau_ns": 0.0,
    }
    notes = [f"band {code.band} measured at fine {', '.join(str(fine) for fine in fit.SHAPE_CODES)} "
             f"({middle / 1e6:.3f} MHz at fine {fit.FINE_MIDDLE}); the other bands follow 1/f linear between "
             "bands 0 and 31 at fine 512",
             "inj_off_shift, temp_coeff and tune_tau_ns are not fitted: the scenario keeps injection on, "
             "holds the temperature and moves fine by a few codes",
             "ring_jitter_ps and sampler_noise_ps are 0: the transistors are noiseless in transient", *clamped]
    return code, response, values, notes


def model_frequency(values, band, fine):
    shape = np.interp(fine, values["fine_codes"], values["fine_shape"])
    return values["band_low_hz"][band] + (values["band_high_hz"][band] - values["band_low_hz"][band]) * shape


def run_model(params, codes, duty_error, band_scale):
    if not HARNESS.is_file():
        raise AgreeError(f"{HARNESS} is missing: build it with make model")
    arguments = [str(HARNESS), f"+params={params}", "+scenario=phase_step", f"+n={N}", "+seed=1",
                 f"+band_scale={band_scale:.9f}", f"+duty_error_ps={duty_error * 1e12:.4f}",
                 f"+step_ps={STEP * 1e12:g}", f"+step_edge={STEP_EDGE}", f"+after={AFTER_CYCLES + 1}"]
    arguments += [f"+{name}={codes[name]}" for name in ("band", "fine", "trim_a", "trim_b", "trim_c", "dcc")]
    done = subprocess.run(arguments, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (params.parent / "model_phase_step.log").write_text(" ".join(arguments) + "\n" + text)
    result = re.search(r"RESULT checks=(\d+) failures=(\d+)", text)
    if done.returncode != 0 or result is None:
        raise AgreeError(f"the model stopped: {text.strip().splitlines()[-1:] or done.returncode}")
    if int(result.group(2)):
        raise AgreeError("the model failed " + "; ".join(re.findall(r"(?m)^FAIL\s+(.*)$", text)))
    step = re.search(r"(?m)^step_at_ns = (\S+)", text)
    if not step:
        raise AgreeError("the model printed no step_at_ns")
    return read_edges(text, "the model's output"), float(step.group(1)) * 1e-9


# transistor run

def stepped_reference(ref_start, vdd, cycles):
    """The reference of loop.py, with every edge from rising edge STEP_EDGE on STEP later."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        rise = ref_start + cycle * T_REF + (STEP if cycle >= STEP_EDGE else 0.0)
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + REF_EDGE, 0.0)]
    return "Vref ref_src 0 PWL(" + " ".join(f"{time:.6e} {level:.6g}" for time, level in points) + ")"


def transistor_step(codes, plan, start_offset, stepped=True):
    """The whole transistor deck from the planned code with the ring at start_offset, through the step.

    Unstepped, the same deck stops a quarter period after rising edge STEP_EDGE.
    """
    vdd = spicerun.corner()["vdd"]
    free = plan["free"]
    crossing = free[np.argmin(abs(free - 16e-9))]
    ref_start = crossing - start_offset - plan["delay"] - REF_EDGE / 2
    step_at = ref_start + STEP_EDGE * T_REF
    name = "step" if stepped else "anchor"
    cycles = STEP_EDGE + AFTER_CYCLES
    stop = ref_start + (cycles + 0.6) * T_REF if stepped else step_at + T_REF / 4
    record = spicerun.folder() / f"{name}.txt"
    deck = loop.loop_deck("ilpll", codes, ref_start, stop, record.name, loop.TRANSISTOR_SAVED,
                          initial=loop.RING_INITIAL, startup=ref_start + BYPASS_CYCLES * T_REF)
    if stepped:
        deck, swapped = re.subn(r"(?m)^Vref ref_src 0 PULSE\(.*\)$", stepped_reference(ref_start, vdd, cycles + 1),
                                deck)
        if swapped != 1:
            raise AgreeError(f"the loop deck holds {swapped} reference sources, not one")
    values = spicerun.run(name, deck)
    return read_wrdata(record), step_at, values.cpu_seconds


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


def injected_frequency(data, step_at, codes, kdco):
    """The transistor ring's own frequency at the preset fine code over the ANCHOR_CYCLES before step_at.

    Only periods that no injection edge pulls count, and each is brought back to the preset
    code with the fitted gain, since the loop may have moved fine.
    """
    time = data["time"]
    ring = differential_crossings(time, data["v(xtop.p1)"], data["v(xtop.n1)"], "rise")
    injections = differential_crossings(time, data["v(xtop.inj)"], data["v(xtop.injb)"], "both")
    middles, periods = free_periods(ring, injections, ANCHOR_GUARD)
    chosen = (middles > step_at - ANCHOR_CYCLES * T_REF) & (middles < step_at)
    if np.sum(chosen) < N:
        raise AgreeError(f"{int(np.sum(chosen))} unpulled ring periods before the step, {N} needed")
    fine = np.interp(middles[chosen], time, data["v(fine_code)"])
    return float(np.mean(1 / periods[chosen] - kdco * (fine - codes["fine"])))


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

    # AGREE_PROCESSES=1 runs the fits one after another, so two corners can share two cores
    if os.environ.get("AGREE_PROCESSES", "2") == "1":
        trim, (dcc, duty_error, dcc_step) = front_end()
        code, response, values, notes = model_fits(TARGET, Inline())
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            searches = pool.submit(front_end)
            fits = pool.submit(model_fits, TARGET, pool)
            trim, (dcc, duty_error, dcc_step) = searches.result()
            code, response, values, notes = fits.result()
    fit_minutes = loop.cpu_minutes() - start
    values["dcc_step_ps"] = dcc_step * 1e12
    notes.append("dcc_step_ps is the step of the transistor front end in the IP's loads, from the DCC search")

    # the top's ring at the fitted code, then at the code that brings it to the target
    codes = {"band": code.band, "fine": code.fine, "trim_a": trim, "trim_b": trim, "trim_c": trim, "dcc": dcc,
             "crossing": 0}
    step_plan = loop.plan(codes, "plan")
    first_free = free = 1 / step_plan["period"]
    if abs(free - TARGET) > PLAN_SHARE * response.lock_range_hz:
        codes["fine"] = min(loop.FINE_TOP, max(0, code.fine + round((TARGET - free) / code.kdco_hz_per_code)))
        step_plan = loop.plan(codes, "step_plan")
        free = 1 / step_plan["period"]
    plan_fine = codes["fine"]

    # A locked loop trims fine until the sampled phase balances, which leaves the injected ring
    # near the middle of its lock range, and injected the ring runs off its free frequency. The
    # step deck without its step gives the injected frequency over the window that anchors the
    # model, and fine moves by the fitted gain to bring it to the target.
    anchor_data, anchor_at, anchor_cpu = transistor_step(codes, step_plan, response.lock_offset_rise, stepped=False)
    anchor = injected_frequency(anchor_data, anchor_at + step_plan["delay"] - T_REF / 8, codes,
                                code.kdco_hz_per_code)
    codes["fine"] = min(loop.FINE_TOP, max(0, plan_fine + round((TARGET - anchor) / code.kdco_hz_per_code)))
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
        "plan_free_mhz_at_fit_fine": first_free / 1e6, "plan_fine": plan_fine, "plan_free_mhz": free / 1e6,
        "anchor_injected_mhz": anchor / 1e6, "anchor_offset_pct_of_lock_range": 100 * (anchor - TARGET) / response.lock_range_hz,
        "anchor_cpu_minutes": anchor_cpu / 60, "step_fine": codes["fine"],
    }

    # the transistor deck, the ring started at the injection's lock offset
    data, step_at, step_cpu = transistor_step(codes, step_plan, response.lock_offset_rise)
    edges, offsets, kinds, fine, rises = transistor_edges(data)
    split = step_at + step_plan["delay"] - T_REF / 8
    counts = cycle_counts(rises, differential_crossings(data["time"], data["v(xtop.p1)"], data["v(xtop.n1)"], "rise"),
                          len(rises) - 1, offset=-RING_PERIOD / 2)
    figures["transistor_count_ok"] = int(all(count == N for count in counts))
    if not figures["transistor_count_ok"]:
        print(f"transistor: ring cycles a reference period {counts}")
    figures["transistor_cpu_minutes"] = step_cpu / 60
    injected = injected_frequency(data, split, codes, code.kdco_hz_per_code)
    figures["transistor_injected_mhz"] = injected / 1e6
    figures["transistor_injected_offset_pct_of_lock_range"] = 100 * (injected - TARGET) / response.lock_range_hz
    print(f"# injected ring before the step: {injected / 1e6:.3f} MHz at fine {codes['fine']}, "
          f"{(injected - TARGET) / 1e3:+.0f} kHz from the target, "
          f"{100 * (injected - TARGET) / response.lock_range_hz:+.1f}% of the fitted lock range")

    # the model, its ring anchored to the injected transistor ring
    params = spicerun.folder() / "model_parameters.txt"
    band_scale = injected / model_frequency(values, code.band, codes["fine"])
    parameters.write(params, values, [f"fitted at {corner['name']} ({corner['vdd']} V, {corner['temp']} C) "
                                      "by benches/agree.py through model/fit.py on the schematic", *notes])
    (model_times, model_offsets, model_kinds, model_fine), model_step = run_model(params, codes, duty_error, band_scale)
    figures["model_band_scale"] = band_scale

    # responses
    transistor = step_response(edges, offsets, kinds, split, SETTLED, KEPT)
    model = step_response(model_times, model_offsets, model_kinds, model_step - T_REF / 8, SETTLED, KEPT)
    result = agreement(transistor, model, STEP)

    print("# transistor ring against the injection before the step (ps, fine code)")
    for time, offset, kind, code_at in zip(edges, offsets, kinds, fine):
        if time < split:
            print(f"#   {time * 1e9:9.3f} ns {kind:4s} {offset * 1e12:8.2f} {code_at:6.1f}")
    before = edges < split
    for kind in ("rise", "fall"):
        chosen = [offset for offset, edge_kind in zip(offsets[before], np.array(kinds)[before]) if edge_kind == kind]
        figures[f"transistor_first_{kind}_ps"] = chosen[0] * 1e12
        figures[f"transistor_lock_{kind}_ps"] = transistor.baseline[kind] * 1e12
        figures[f"model_lock_{kind}_ps"] = model.baseline[kind] * 1e12
    figures["transistor_fine_at_step"] = float(np.interp(split, data["time"], data["v(fine_code)"]))
    figures["model_fine_at_step"] = float(model_fine[np.searchsorted(model_times, model_step - T_REF / 8)])

    print(f"# response to the {STEP * 1e12:.0f} ps step, ring offset less its lock phase (ps)")
    print("#   edge kind  transistor    model")
    for index, (kind, mine, theirs) in enumerate(zip(transistor.kinds, transistor.values, model.values)):
        print(f"#   {index:4d} {kind:4s} {mine * 1e12:10.2f} {theirs * 1e12:8.2f}")
    for index, (mine, theirs) in enumerate(zip(transistor.values, model.values)):
        figures[f"transistor_response_{index}_ps"] = mine * 1e12
        figures[f"model_response_{index}_ps"] = theirs * 1e12
    figures["worst_edge"] = result.worst_edge
    figures["phase_step_error_pct"] = result.error_pct
    figures["fit_cpu_minutes"] = fit_minutes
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
