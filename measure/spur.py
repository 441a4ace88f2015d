from dataclasses import dataclass

import numpy as np

from measure.edges import check_edges

# the spur is judged on the last ten reference periods of a settled run
SPUR_PERIODS = 10

# a fitted carrier further than this from n * f_ref is not locked
CARRIER_TOLERANCE = 1e-3


@dataclass(frozen=True)
class Spur:
    multiple: int
    frequency: float
    amplitude: float
    dbc: float


@dataclass(frozen=True)
class SpurResult:
    worst_dbc: float
    worst_multiple: int
    carrier: float
    periods: int
    spurs: tuple[Spur, ...]


def reference_spur(edges, f_ref, periods=SPUR_PERIODS):
    """Reference spurs of a clock from the times of its rising edges.

    The carrier must make a whole number n of cycles per reference period.  The
    last `periods` reference periods are used (None takes every whole one).
    Every multiple m of f_ref up to half the carrier frequency f0 gives a Spur,
    whose amplitude is the peak time error in seconds at m * f_ref and whose dbc
    is the level of one sideband, 20 log10(pi * f0 * amplitude).  For even n
    this includes m = n / 2, an edge error that alternates in sign.
    """
    times = check_edges(edges, "edges")
    f_ref = float(f_ref)
    if not np.isfinite(f_ref) or f_ref <= 0:
        raise ValueError(f"reference frequency {f_ref} must be positive")
    if len(times) < 2:
        raise ValueError(f"{len(times)} edge is too few for a carrier period")

    # carrier periods per reference period
    intervals = np.diff(times)
    rough = float(np.median(intervals))
    ratio = 1 / (f_ref * rough)
    n = int(round(ratio))
    if n < 3 or abs(ratio - n) > 0.02 * n:
        raise ValueError(f"carrier near {1e-6 / rough:.6g} MHz is not a whole multiple (3 or more) of the {f_ref * 1e-6:.6g} MHz reference")
    odd = np.flatnonzero((intervals < 0.5 * rough) | (intervals > 1.5 * rough))
    if len(odd):
        raise ValueError(f"edge spacing of {intervals[odd[0]]:.6g} s after {times[odd[0]]:.6g} s, a missing or extra edge")

    # whole reference periods at the end
    available = len(times) // n
    if available < 2:
        raise ValueError(f"{len(times)} edges hold {available} reference period of {n} carrier cycles, at least 2 needed")
    if periods is None:
        periods = available
    if isinstance(periods, bool) or int(periods) != periods or periods < 2:
        raise ValueError(f"periods = {periods} must be a whole number of at least 2")
    periods = int(periods)
    if periods > available:
        raise ValueError(f"{periods} reference periods asked for, the edges hold {available}")
    count = periods * n
    window = times[-count:] - times[-count]

    # The line is fitted together with the harmonics, because a line fitted alone
    # absorbs part of a slow sinusoid over a short window.  At m = n / 2 the sine
    # column is zero on every edge, so only its cosine enters the fit.
    index = np.arange(count)
    multiples = np.arange(1, n // 2 + 1)
    phase = 2 * np.pi * np.outer(index, multiples) / n
    sines = np.sin(phase[:, 2 * multiples < n])
    basis = np.column_stack([np.ones(count), index, np.cos(phase), sines])
    solution = np.linalg.lstsq(basis, window / rough, rcond=None)[0]
    start, period = solution[0] * rough, solution[1] * rough
    carrier = 1 / period

    if abs(carrier / f_ref - n) > CARRIER_TOLERANCE * n:
        raise ValueError(f"fitted carrier {carrier * 1e-6:.6g} MHz is not {n} times the {f_ref * 1e-6:.6g} MHz reference")

    # time error and its DFT at the reference multiples
    # The alternating line at m = n / 2 has no partner at -m, so it takes no factor 2.
    error = window - (start + index * period)
    amplitude = np.abs(np.exp(-1j * phase).T @ error) / count
    amplitude *= np.where(2 * multiples == n, 1.0, 2.0)

    # Amplitudes are floored at the rounding of the edge times, so a clean carrier
    # gives a finite level.
    floor = np.finfo(float).eps * float(np.max(np.abs(times)))
    spurs = tuple(
        Spur(int(m), m * f_ref, float(a), float(20 * np.log10(np.pi * carrier * max(a, floor))))
        for m, a in zip(multiples, amplitude)
    )
    worst = max(spurs, key=lambda spur: spur.dbc)
    return SpurResult(worst.dbc, worst.multiple, carrier, periods, spurs)
