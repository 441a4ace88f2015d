import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import spicerun  # noqa: E402
from model import fit, parameters  # noqa: E402
from model.noise_decks import NoiseRunError  # noqa: E402

HARNESS = ROOT / "build" / "model" / "harness"
REF_HZ = 50e6
FIT_HZ = 600e6
FALLBACK_HZ = 500e6
RATIOS = (8, 10, 12)
PLACES = ("centre", "between")
JITTER_CORNER = "slow"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelError(RuntimeError):
    pass


def cold_start(params, n, place):
    """One cold start of the model from reset; returns its printed figures and failed checks."""
    if not HARNESS.is_file():
        raise ModelError(f"{HARNESS} is missing: build it with make model")
    done = subprocess.run([str(HARNESS), f"+params={params}", "+scenario=cold_start", f"+n={n}", f"+place={place}",
                           "+seed=1"], capture_output=True, text=True)
    text = done.stdout + done.stderr
    (params.parent / f"model_n{n}_{place}.log").write_text(text)
    result = re.search(r"RESULT checks=(\d+) failures=(\d+)", text)
    if done.returncode != 0 or result is None:
        raise ModelError(f"the model stopped at N = {n}, {place}: {text.strip().splitlines()[-1:] or done.returncode}")
    figures = {key: float(value) for key, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})", text)}
    failed = re.findall(r"(?m)^FAIL\s+(.*)$", text)
    return figures, failed


def main():
    # fits at this corner, on the schematic
    start = spicerun.cpu_minutes()
    fit_hz = FIT_HZ
    try:
        fit.find_code(fit_hz)
    except fit.FitError as error:
        # the other ratios still show the logic's sequence on this corner's blocks
        fit_hz = FALLBACK_HZ
        print(f"model: {error}; the fits are made at {fit_hz / 1e6:.0f} MHz")
    fits = parameters.fitted(fit_hz)
    fit_minutes = spicerun.cpu_minutes() - start
    params = spicerun.folder() / "model_parameters.txt"
    corner = spicerun.corner()
    parameters.write(params, fits.values, [f"fitted at {corner['name']} ({corner['vdd']} V, {corner['temp']} C) "
                                           "by model/fit.py on the schematic", *fits.notes])
    print(f"# fits at {corner['name']}, from the schematic: band {fits.code.band}, fine {fits.code.fine} "
          f"for {fits.code.hz / 1e6:.3f} MHz")
    for name in parameters.SCALARS:
        print(f"fit_{name} = {fits.values[name]:.6g}")
    print(f"fit_f_band0_low_mhz = {fits.values['band_low_hz'][0] / 1e6:.6g}")
    print(f"fit_f_band31_low_mhz = {fits.values['band_low_hz'][-1] / 1e6:.6g}")
    print(f"fit_f_band0_high_mhz = {fits.values['band_high_hz'][0] / 1e6:.6g}")
    print(f"fit_lock_offset_rise_ps = {fits.response.lock_offset_rise * 1e12:.6g}")
    print(f"fit_kdco_khz_per_code = {fits.code.kdco_hz_per_code / 1e3:.6g}")

    # the model from reset, every ratio, target at a band centre and between two bands
    print("# figures below come from the real-number model fitted at this corner")
    times, unlocked, failures = [], [], 0
    for n in RATIOS:
        for place in PLACES:
            figures, failed = cold_start(params, n, place)
            failures += len(failed)
            for line in failed:
                print(f"model N = {n}, {place}: FAIL {line}")
            if "lock_time_us" in figures:
                times.append(figures["lock_time_us"])
                print(f"model N = {n}, {place}: locked at {figures['lock_time_us']:.3f} us, fine residual "
                      f"{figures.get('fine_residual_pct', float('nan')):.3f}% against "
                      f"{figures.get('half_lock_range_pct', float('nan')):.3f}%")
            else:
                unlocked.append(f"N = {n}, {place}")
    if unlocked:
        print(f"model: no lock within the harness's 20 us at {'; '.join(unlocked)}")
        print("lock_time_us = failed")
    else:
        print(f"lock_time_us = {max(times):.4g}")
    print(f"model_failed_checks = {failures}")

    # random jitter, an estimate from device noise and simulated sensitivities
    if corner["name"] == JITTER_CORNER and fit_hz == FIT_HZ:
        from model import noise

        budget = noise.budget(noise.Fits(band=fits.code.band, fine=fits.code.fine, beta=fits.response.beta,
                                         kdco_hz_per_code=fits.code.kdco_hz_per_code, n=12, ref_hz=REF_HZ))
        table = budget.table()
        print(table)
        for name in ("sampler_noise_ps", "sampler_hold_mv", "sampler_latch_mv", "crossing_slope_v_per_ns",
                     "outbuf_repeat_ps", "outbuf_white_ps"):
            print(f"{name} = {budget.details[name]:.4g}")
        print(f"detector_rms_ps = {budget.detector_rms_ps:.4g}")
        print(f"noise_cpu_minutes = {budget.details['cpu_minutes']:.3g}")
        if not re.search(r"(?m)^jitter_ps =", table):
            print(f"jitter_ps = {budget.total_ps:.4g}")

    print(f"fit_cpu_minutes = {fit_minutes:.3g}")
    print(f"cpu_minutes = {spicerun.cpu_minutes():.3g}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, spicerun.SimulationError, NoiseRunError, ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
