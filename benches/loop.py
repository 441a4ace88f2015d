#!/usr/bin/env python3
import math
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import spicerun
from measure.edges import crossings, differential_crossings
from measure.lock import lock_held
from measure.spur import reference_spur
from measure.waveform import read_wrdata

N = 12
F_REF = 50e6
T_REF = 1 / F_REF
TARGET = N * F_REF
PHASE_ERROR = 150e-12
STOP = 3.3e-6
HELD_CYCLES = 20
STEP = 30e-12
FREE_SETTLE = 14e-9
FREE_STOP = 30e-9
BRIDGE_OHMS = 2000
COSIM = spicerun.ROOT / "build" / "cosim" / "ilpll_cosim.so"

# sampler A and B clock pins, injector pins and ring nodes inside the top
P1, N1 = "xtop.p1", "xtop.n1"
INJ, INJB = "xtop.inj", "xtop.injb"
INJ_A, INJB_B = "xtop.inj_a", "xtop.injb_b"

def bus(name, width):
    return [f"{name}{bit}" for bit in reversed(range(width))]


def bits(value, width):
    return ["hi" if (value >> bit) & 1 else "lo" for bit in reversed(range(width))]


def top_ports():
    ports = ["vdd", "vss", "ref_in"] + bus("band", 5) + bus("fine", 10) + bus("trim_a", 6) + bus("trim_b", 6)
    ports += ["short", "inj_en"] + bus("lengthen", 6) + bus("shorten", 6) + ["dac_startup", "pd"]
    return ports + ["early_rise", "early_fall", "clk_logic", "div8", "clk_out"]


def control_outputs():
    """The wrapper's output vector, top bit first, as (name, drives an analog pin)."""
    observed = ["state2", "state1", "state0", "lost_lock", "locked"]
    driven = ["pd", "dac_startup"] + bus("shorten", 6) + bus("lengthen", 6) + ["inj_en", "short"]
    driven += bus("trim_b", 6) + bus("trim_a", 6) + bus("fine", 10) + bus("band", 5)
    return [(name, False) for name in observed] + [(name, True) for name in driven]


def deck(codes, ref_start, stop, record):
    """The closed loop: every analog block as transistors, ilpll_ctrl through d_cosim."""
    vdd = spicerun.corner()["vdd"]
    lines = [spicerun.includes("spice/dco.spice", "spice/ilpll.spice")]

    lines += ["* supplies and reference, 300 ps edges behind 500 ohm",
              "Vdd vdd 0 {vdd}", "Vss vss 0 0",
              f"Vref ref_src 0 PULSE(0 {{vdd}} {ref_start:.6e} 300p 300p {T_REF / 2 - 300e-12:.6e} {T_REF:.6e})",
              "Rref ref_src ref_in 500",
              "Xtop " + " ".join(top_ports()) + " ilpll",
              "* serializer clock pin",
              "XCload clk_out vss cap_cmim w=11.55u l=11.55u"]

    lines += ["* logic inputs",
              "Asense [clk_logic div8 early_rise early_fall rst_a pclk_a] [d_clk_logic d_div8 d_early_rise d_early_fall d_rst_n d_pclk] sense",
              f".model sense adc_bridge(in_low={0.5 * vdd - 0.01:.4f} in_high={0.5 * vdd + 0.01:.4f} rise_delay=1p fall_delay=1p)",
              "Vrst rst_a 0 PWL(0 0 1n 0 1.02n {vdd})",
              "Vpclk pclk_a 0 PWL(" + " ".join(_pclk_points(vdd)) + ")",
              "Ahi hi pullup", ".model pullup d_pullup(load=1f)",
              "Alo lo pulldown", ".model pulldown d_pulldown(load=1f)"]

    inputs = ["d_pclk"] + bits(N, 4) + bits(codes["dcc"], 7) + bits(codes["trim_b"], 6) + bits(codes["trim_a"], 6)
    inputs += bits(codes["fine"], 10) + bits(codes["band"], 5) + ["hi", "d_rst_n", "d_early_fall", "d_early_rise", "d_div8", "d_clk_logic"]
    outputs = control_outputs()
    lines += ["* ilpll_ctrl",
              f'.model ctrl d_cosim simulation="{COSIM}" delay=100p queue_size=256',
              "Actrl [" + " ".join(inputs) + "] [" + " ".join(f"d_{name}" for name, _ in outputs) + "] ctrl"]

    # controls reach the analog inputs through the drive of a kit buffer
    lines += ["* logic outputs, 20 ps edges",
              "Adrive [" + " ".join(f"d_{name}" for name, _ in outputs) + "] [" + " ".join(f"l_{name}" for name, _ in outputs) + "] drive",
              ".model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p)"]
    lines += [f"Rb_{name} l_{name} {name} {BRIDGE_OHMS}" for name, driven in outputs if driven]
    fine_sum = " + ".join(f"{1 << bit}*v(l_fine{bit})" for bit in range(10))
    lines += [f"Bfine fine_code 0 V=({fine_sum})/{{vdd}}"]

    # KLU takes a sixth off the run time of this deck
    lines += [".option klu", f".ic v({P1})=0 v({N1})={{vdd*0.6}}",
              f".tran {STEP:.3e} {stop:.6e}"]
    saved = [f"v({P1})", f"v({N1})", f"v({INJ})", f"v({INJB})", f"v({INJ_A})", f"v({INJB_B})",
             "v(clk_out)", "v(l_locked)", "v(ref_in)", "v(fine_code)", "v(early_rise)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saved) + " vdd#branch", "run",
              f"meas tran supply avg i(vdd) from={max(0, stop - HELD_CYCLES * T_REF):.6e} to={stop:.6e}",
              f"wrdata {record} " + " ".join(saved), ".endc"]
    return "\n".join(lines)


def _pclk_points(vdd):
    """A 500 MHz APB clock for the wrapper's preset writes, stopped after 200 ns to spare time steps."""
    points = ["0", "0"]
    for cycle in range(100):
        start = 2e-9 + cycle * 2e-9
        points += [f"{start:.4e}", "0", f"{start + 20e-12:.4e}", f"{vdd}", f"{start + 1e-9:.4e}", f"{vdd}", f"{start + 1.02e-9:.4e}", "0"]
    return points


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
            ".control", "run", "meas tran early_end find v(early) at=5.9n", ".endc"])
        values = spicerun.run(f"trim_{trial}", body)
        if values["early_end"] < 0.5 * spicerun.corner()["vdd"]:
            code = trial
    return code


def inj_duty(code):
    """High time of the injection clock, from the crossings of inj and injb, at one DCC code."""
    lengthen = code - 64 if code > 64 else 0
    shorten = min(63, 64 - code) if code < 64 else 0
    controls = []
    for name, value in (("lengthen", lengthen), ("shorten", shorten)):
        for bit in range(6):
            controls.append(f"V{name}{bit} {name}{bit}_src 0 {{vdd*{(value >> bit) & 1}}}\nR{name}{bit} {name}{bit}_src {name}{bit} 2k")
    body = "\n".join([
        spicerun.includes(),
        "Vdd vdd 0 {vdd}",
        f"Vref ref_src 0 PULSE(0 {{vdd}} 2n 300p 300p {T_REF / 2 - 300e-12:.6e} {T_REF:.6e})",
        "Rref ref_src ref_in 500",
        *controls,
        "Xdcc vdd 0 ref_in " + " ".join(bus("lengthen", 6) + bus("shorten", 6)) + " ref_dc dcc",
        "Xs2d vdd 0 ref_dc inj injb clk_logic s2d",
        "Xw_inj inj 0 cparasitic c=150f", "Xw_injb injb 0 cparasitic c=150f", "Xw_logic clk_logic 0 cparasitic c=10f",
        ".tran 10p 45n",
        ".control", "run",
        "meas tran rise_at when v(inj)=v(injb) rise=2",
        "meas tran fall_at when v(inj)=v(injb) fall=2",
        "meas tran ref_at when v(ref_in)={vdd/2} rise=2",
        ".endc"])
    values = spicerun.run(f"dcc_{code}", body)
    return values["fall_at"] - values["rise_at"], values["rise_at"] - values["ref_at"]


def find_dcc():
    """The DCC code that brings the injection clock's high time to half the reference period."""
    centre, delay = inj_duty(64)
    upper, _ = inj_duty(80)
    lower, _ = inj_duty(48)
    slope = (upper - lower) / 32
    if slope <= 0:
        raise spicerun.SimulationError(f"the DCC moves the high time by {slope * 1e12:.2f} ps a code, the wrong way")
    code = int(round(64 + (T_REF / 2 - centre) / slope))
    return min(127, max(0, code)), centre - T_REF / 2


def free_running(codes, band, fine):
    """Free-running frequency of the ring inside the IP, with the reference held low, at one band and fine code."""
    record = spicerun.folder() / f"free_b{band}_f{fine}.txt"
    spicerun.run(record.stem, deck(dict(codes, band=band, fine=fine), 1.0, FREE_STOP, record.name))
    data = read_wrdata(record)
    edges = ring_crossings(data)
    edges = edges[edges > FREE_SETTLE]
    if len(edges) < 3:
        raise spicerun.SimulationError(f"{record.stem}: the ring made {len(edges)} cycles")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def find_ring_code(codes):
    """Band by 1/f interpolation between the end bands, then fine by interpolation and a check run."""
    ends = {band: free_running(codes, band, 512) for band in (0, 31)}
    slope = (1 / ends[31] - 1 / ends[0]) / 31
    band = min(31, max(0, round((1 / TARGET - 1 / ends[0]) / slope)))
    tried = {}
    for _ in range(3):
        tried[band] = free_running(codes, band, 512)
        if abs(tried[band] / TARGET - 1) < 0.035:
            break
        band = min(31, max(0, band + (1 if tried[band] > TARGET else -1)))
        if band in tried:
            break
    band = min(tried, key=lambda key: abs(tried[key] - TARGET))
    low, high = free_running(codes, band, 256), free_running(codes, band, 768)
    fine = round(256 + 512 * (TARGET - low) / (high - low))
    fine = min(1023, max(0, fine))
    for _ in range(2):
        measured = free_running(codes, band, fine)
        step = round((TARGET - measured) / ((high - low) / 512))
        if step == 0:
            break
        fine = min(1023, max(0, fine + step))
    return band, fine, measured, (high - low) / 512


def find_codes():
    dcc, duty_error = find_dcc()
    trim = find_trim()
    codes = {"band": 0, "fine": 512, "trim_a": trim, "trim_b": trim, "dcc": dcc}
    band, fine, measured, kdco = find_ring_code(codes)
    codes.update(band=band, fine=fine)
    print(f"free_running_found_mhz = {measured / 1e6:.4f}")
    print(f"kdco_khz_per_code = {kdco / 1e3:.3f}")
    return codes, duty_error


def ring_crossings(data):
    return differential_crossings(data["time"], data[f"v({P1})"], data[f"v({N1})"], "rise")


def plan_reference(codes):
    """Time the first reference edge so that the first injection finds the ring PHASE_ERROR early.

    The loop deck runs with the reference held low until a probe edge late in the run: up to that
    edge it is the loop run itself, so its free-running ring crossings are those of the loop run.
    """
    probe = 24e-9
    record = spicerun.folder() / "plan.txt"
    spicerun.run("plan", deck(codes, probe, probe + 8e-9, record.name))
    data = read_wrdata(record)
    ring = ring_crossings(data)
    inj = differential_crossings(data["time"], data[f"v({INJ})"], data[f"v({INJB})"], "rise")
    injections = inj[inj > probe]
    if not len(injections):
        raise spicerun.SimulationError("the probe edge of the reference never reached the injector")
    delay = injections[0] - (probe + 150e-12)
    free = ring[(ring > 8e-9) & (ring < probe)]
    if len(free) < 4:
        raise spicerun.SimulationError(f"the ring made {len(free)} crossings before the probe edge")
    period = float(np.median(np.diff(free)))
    crossing = free[np.argmin(abs(free - 14e-9))]
    start = crossing + PHASE_ERROR - delay - 150e-12
    return start, delay, period


def phase_errors(data):
    """Ring crossing minus injection crossing at each rising injection edge, in seconds."""
    ring = ring_crossings(data)
    inj = differential_crossings(data["time"], data[f"v({INJ})"], data[f"v({INJB})"], "rise")
    times, errors = [], []
    for edge in inj:
        nearest = ring[np.argmin(abs(ring - edge))] if len(ring) else math.nan
        times.append(edge)
        errors.append(nearest - edge)
    return np.array(times), np.array(errors), inj


def analyse(data, supply_amps, vdd):
    time = data["time"]
    figures = {}
    times, errors, inj_rise = phase_errors(data)
    inj_fall = differential_crossings(time, data[f"v({INJ})"], data[f"v({INJB})"], "fall")
    out_rise = crossings(time, data["v(clk_out)"], vdd / 2, "rise", hysteresis=0.1 * vdd)

    figures["initial_phase_error_ps"] = -errors[0] * 1e12
    period = float(np.median(np.diff(out_rise[-4 * N:])))
    phase = np.median([(edge - inj_rise[np.searchsorted(inj_rise, edge) - 1]) % period for edge in out_rise[-4 * N:]])
    lock = lock_held(inj_rise, out_rise, time, data["v(l_locked)"], N, cycles=HELD_CYCLES, level=vdd / 2,
                     offset=float(phase - period / 2))
    figures["lock_held"] = lock.held
    figures["lock_time_us"] = lock.rise_time * 1e6 if lock.rise_time is not None else math.nan
    figures["held_cycles"] = lock.held_cycles
    if not lock.held:
        print(f"loop: not locked: {lock.reason}; ring cycles a reference period {lock.counts}")

    settled = errors[-HELD_CYCLES:]
    figures["lock_offset_ps"] = float(np.mean(settled)) * 1e12
    figures["phase_wander_ps"] = float(np.ptp(settled)) * 1e12

    # sampler clock pins against the injector's crossing
    at_a = crossings(time, data[f"v({INJ_A})"], vdd / 2, "rise")
    at_b = crossings(time, data[f"v({INJB_B})"], vdd / 2, "rise")
    skew_rise = [at_a[np.argmin(abs(at_a - edge))] - edge for edge in inj_rise[-HELD_CYCLES:]]
    skew_fall = [at_b[np.argmin(abs(at_b - edge))] - edge for edge in inj_fall[-HELD_CYCLES:]]
    figures["skew_rise_ps"] = float(np.mean(skew_rise)) * 1e12
    figures["skew_fall_ps"] = float(np.mean(skew_fall)) * 1e12
    figures["skew_ps"] = max(abs(figures["skew_rise_ps"]), abs(figures["skew_fall_ps"]))

    try:
        spur = reference_spur(out_rise[out_rise > inj_rise[-HELD_CYCLES - 1]], F_REF)
        figures["spur_dbc"] = spur.worst_dbc
        figures["spur_multiple"] = spur.worst_multiple
    except ValueError as error:
        print(f"loop: no spur: {error}")
        figures["spur_dbc"] = math.nan

    figures["power_mw"] = -supply_amps * vdd * 1e3
    return figures, (times, errors)


def main():
    codes, duty_error = find_codes()
    for name, value in codes.items():
        print(f"{name}_code = {value}")
    print(f"duty_error_uncorrected_ps = {duty_error * 1e12:.2f}")

    start, delay, period = plan_reference(codes)
    print(f"frontend_delay_ps = {delay * 1e12:.1f}")
    print(f"free_running_mhz = {1e-6 / period:.3f}")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    record = spicerun.folder() / "loop.txt"
    values = spicerun.run("loop", deck(codes, start, STOP, record.name))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60

    vdd = spicerun.corner()["vdd"]
    data = read_wrdata(record)
    figures, (times, errors) = analyse(data, values["supply"], vdd)
    figures["cpu_minutes"] = cpu
    flag = np.interp(times, data["time"], data["v(l_locked)"]) > vdd / 2
    fine = np.interp(times, data["time"], data["v(fine_code)"])
    np.savetxt(spicerun.folder() / "phase.csv", np.column_stack([times, errors, flag, fine]), delimiter=",",
               header="time_s,phase_error_s,locked,fine", comments="", fmt="%.6e")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
