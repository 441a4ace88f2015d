import math
import pathlib
from dataclasses import dataclass

from model import fit

SCALARS = ("ref_hz", "inj_off_shift", "beta_rise", "beta_fall", "lock_range_hz", "temp_coeff", "ring_jitter_ps",
           "offset_a_ps", "offset_b_ps", "offset_c_ps", "trim_step_ps", "aperture_ps", "sampler_noise_ps",
           "sampler_skew_ps", "sampler_delay_ps", "cross_lead_ui", "prescaler_delay_ps", "dcc_step_ps",
           "tune_tau_ns", "clk_logic_delay_ps")
TABLES = ("band_low_hz", "band_high_hz", "fine_codes", "fine_shape")


@dataclass
class Fitted:
    code: fit.Code
    response: fit.Realignment
    table: fit.Table
    sampler: fit.Sampler
    values: dict
    notes: list


def fitted(hz):
    """Every fit that the real-number model takes, at the code for hz, and the model's parameters from them."""
    code = fit.find_code(hz)
    response = fit.realignment(code.band, code.fine, code.hz)
    table = fit.band_table(hz)
    sampler = fit.sampler(hz)
    notes = []

    injection = injection_values(response, sampler, notes)
    tau = table.tune_tau * 1e9
    if tau < 0:
        notes.append(f"the ring's phase after a fine step leads a first-order response ({tau:.2f} ns fitted); "
                     "the model takes 0")
        tau = 0.0
    notes.append("ring_jitter_ps and sampler_noise_ps are 0: the transistors are noiseless in transient, "
                 "and random jitter is estimated by model/noise.py")

    values = {
        "ref_hz": fit.REF_HZ,
        "band_low_hz": list(table.low_hz),
        "band_high_hz": list(table.high_hz),
        "fine_codes": list(table.fine_codes),
        "fine_shape": list(table.fine_shape),
        "inj_off_shift": fit.injection_enable_shift(hz),
        "temp_coeff": fit.temperature_coefficient(hz),
        "ring_jitter_ps": 0.0,
        "sampler_noise_ps": 0.0,
        **injection,
        "prescaler_delay_ps": fit.prescaler_delay(hz) * 1e12,
        "dcc_step_ps": fit.dcc_step(hz) * 1e12,
        "tune_tau_ns": tau,
    }
    return Fitted(code, response, table, sampler, values, notes)


def injection_values(response, sampler, notes):
    """Parameters taken from the realignment and sampler fits at one code."""
    # the model's injection instant is the lock point of the response, not the inj and injb crossing
    skew = response.sampler_clock_skew * 1e12 + sampler.instant_ps - response.lock_offset_rise * 1e12
    clk_logic = response.clk_logic_delay * 1e12 - response.lock_offset_rise * 1e12
    if clk_logic < 0:
        notes.append(f"clk_logic falls {-clk_logic:.1f} ps before the injection instant; the model takes 0")
        clk_logic = 0.0
    return {
        "beta_rise": response.beta_rise,
        "beta_fall": response.beta_fall,
        "lock_range_hz": response.lock_range_hz,
        "offset_a_ps": sampler.offset_ps,
        "offset_b_ps": sampler.offset_ps,
        "offset_c_ps": sampler.offset_ps,
        "trim_step_ps": sampler.trim_step_ps,
        "aperture_ps": sampler.aperture_ps,
        "sampler_skew_ps": skew,
        "sampler_delay_ps": sampler.output_delay_ps,
        "cross_lead_ui": response.cross_lead_ui,
        "clk_logic_delay_ps": clk_logic,
    }


def write(path, values, notes=()):
    """The parameter file of model/README.md."""
    missing = [name for name in SCALARS + TABLES if name not in values]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    lines = [f"# {note}" for note in notes]
    for name in TABLES:
        numbers = [f"{value:.8g}" for value in values[name]]
        rows = [", ".join(numbers[start:start + 8]) for start in range(0, len(numbers), 8)]
        lines.append(f"{name} = [" + ",\n    ".join(rows) + "]")
    for name in SCALARS:
        value = float(values[name])
        if not math.isfinite(value):
            raise ValueError(f"{name} = {value} is not a finite number")
        lines.append(f"{name} = {value:.8g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
