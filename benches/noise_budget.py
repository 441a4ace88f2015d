#!/usr/bin/env python3
"""Jitter budget at the corner that signoff gives, with its phase noise by source in phase_noise.csv."""

import argparse
import dataclasses
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
# the model package must come before benches/model.py
sys.path.insert(0, str(ROOT))

import spicerun  # noqa: E402
from model import noise  # noqa: E402
from model.noise_decks import NoiseRunError  # noqa: E402

N = 12
REFERENCE_HZ = 50e6


def fitted():
    from model import fit

    code = fit.find_code(N * REFERENCE_HZ)
    response = fit.realignment(code.band, code.fine, code.hz)
    return noise.Fits(band=code.band, fine=code.fine, beta=response.beta,
                      kdco_hz_per_code=code.kdco_hz_per_code, n=N, ref_hz=REFERENCE_HZ)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", nargs="*", type=float, metavar="BAND FINE BETA KDCO",
                        help="code, realignment factor and DCO gain (Hz a code) in place of model/fit.py's")
    arguments = parser.parse_args()
    if arguments.codes and len(arguments.codes) != 4:
        parser.error("give all of BAND FINE BETA KDCO_HZ_PER_CODE, or none")
    if arguments.codes:
        band, fine, beta, kdco = arguments.codes
        fits = noise.Fits(band=int(band), fine=int(fine), beta=beta, kdco_hz_per_code=kdco, n=N, ref_hz=REFERENCE_HZ)
    else:
        fits = fitted()

    result = noise.budget(fits)
    print(f"# corner {spicerun.corner()['name']}, band {fits.band}, fine {fits.fine}, beta {fits.beta:.3f}, "
          f"kdco {fits.kdco_hz_per_code / 1e3:.1f} kHz a code")
    print(result.table())
    for name in ("ring_mhz", "vring_v", "dac_step_na", "kick_spread_ps", "isf_fit_error", "front_end_repeat_ps",
                 "sampler_level_v", "sampler_clock_edge_ps", "sampler_hold_mv", "sampler_hold_left_out",
                 "sampler_latch_mv", "sampler_integration_ps", "crossing_slope_v_per_ns", "sampler_noise_ps",
                 "outbuf_repeat_ps", "outbuf_white_ps", "cpu_minutes"):
        print(f"{name} = {result.details[name]:.4g}")
    print(f"detector_rms_ps = {result.detector_rms_ps:.4g}")

    # the same sources under other integral gains of the loop
    for shift in (1, 2, 4, 5):
        other = noise.assemble(dataclasses.replace(fits, ki_shift=shift), result.offset_hz,
                               result.details["oscillator_phase"], result.details["edge_timing"],
                               detector_timing=result.details["detector_timing"],
                               output_timing=result.details["output_timing"])
        print(f"jitter_ki_shift{shift}_ps = {other.total_ps:.4g}")

    table = np.column_stack([result.offset_hz] + [noise.ssb_dbc(result.phase_psd[source]) for source in noise.SOURCES])
    header = "offset_hz," + ",".join(f"{source}_dbc_hz" for source in noise.SOURCES)
    np.savetxt(spicerun.folder() / "phase_noise.csv", table, delimiter=",", header=header, comments="", fmt="%.6g")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, NoiseRunError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
