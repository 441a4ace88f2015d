import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure.pdr import furthest  # noqa: E402
from model import fit  # noqa: E402

TARGETS = {"600": 600e6, "400": 400e6}
BETA_LOW, BETA_HIGH = 0.3, 0.7


def response_at(target):
    """Code and phase-domain response at a target, or the reason that the target has none."""
    try:
        code = fit.find_code(target)
    except fit.FitError as error:
        return None, None, error
    return code, fit.realignment(code.band, code.fine, code.hz), None


def main():
    # the targets' runs share no deck, so both go at once and only the cached free-ring runs wait
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(TARGETS)) as pool:
        results = {label: pool.submit(response_at, target) for label, target in TARGETS.items()}

    figures = {}
    for label, result in results.items():
        code, response, error = result.result()

        # a target out of the DCO's range leaves its figures unprinted, so their rows fail
        if error is not None:
            print(f"pdr {label}: {error}")
            continue
        for edge, points in (("rise", response.points), ("fall", response.points_fall)):
            for offset, correction in sorted(points):
                print(f"pdr {label} {edge}: offset {offset * 1e12:8.2f} ps, correction {correction * 1e12:8.2f} ps")

        # the row holds each edge, so the one nearer a bound is printed
        figures[f"beta_{label}"] = furthest([response.beta_rise, response.beta_fall], BETA_LOW, BETA_HIGH)
        figures[f"beta_{label}_rise"] = response.beta_rise
        figures[f"beta_{label}_fall"] = response.beta_fall
        figures[f"lock_range_{label}_pct"] = 100 * response.lock_range_hz / response.hz
        figures[f"lock_offset_{label}_rise_ps"] = response.lock_offset_rise * 1e12
        figures[f"lock_offset_{label}_fall_ps"] = response.lock_offset_fall * 1e12
        figures[f"band_{label}"] = code.band
        figures[f"fine_{label}"] = code.fine
        figures[f"f_{label}_mhz"] = code.hz / 1e6
        figures[f"kdco_{label}_khz_per_code"] = code.kdco_hz_per_code / 1e3

    figures["cpu_minutes"] = fit.spicerun.cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, fit.spicerun.SimulationError, ValueError) as error:
        print(f"pdr: {error}", file=sys.stderr)
        sys.exit(1)
