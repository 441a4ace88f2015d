from dataclasses import dataclass

import numpy as np

from measure.edges import check_edges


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


def reference_spur(edges, f_ref, periods=None):
    """Reference spurs of a clock from the times of its rising edges.

    The carrier must make a whole number n of cycles per reference period.  The
    last `periods` reference periods are used, all whole ones by default.  Every
    multiple m of f_ref below half the carrier frequency f0 gives a Spur, whose
    amplitude is the peak time error in seconds at m * f_ref and whose dbc is the
    level of one sideband, 20 log10(pi * f0 * amplitude).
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
    # absorbs part of a slow sinusoid over a short window.
    index = np.arange(count)
    multiples = np.arange(1, (n + 1) // 2)
    phase = 2 * np.pi * np.outer(index, multiples) / n
    basis = np.column_stack([np.ones(count), index, np.cos(phase), np.sin(phase)])
    solution = np.linalg.lstsq(basis, window / rough, rcond=None)[0]
    start, period = solution[0] * rough, solution[1] * rough
    carrier = 1 / period

    # A carrier more than 0.1% off n * f_ref is not locked, and its spurs would
    # not fall on the reference multiples.
    if abs(carrier / f_ref - n) > 1e-3 * n:
        raise ValueError(f"fitted carrier {carrier * 1e-6:.6g} MHz is not {n} times the {f_ref * 1e-6:.6g} MHz reference")

    # time error and its DFT at the reference multiples
    error = window - (start + index * period)
    amplitude = 2 * np.abs(np.exp(-1j * phase).T @ error) / count

    # Amplitudes are floored at the rounding of the edge times, so a clean carrier
    # gives a finite level.
    floor = np.finfo(float).eps * float(np.max(np.abs(times)))
    spurs = tuple(
        Spur(int(m), m * f_ref, float(a), float(20 * np.log10(np.pi * carrier * max(a, floor))))
        for m, a in zip(multiples, amplitude)
    )
    worst = max(spurs, key=lambda spur: spur.dbc)
    return SpurResult(worst.dbc, worst.multiple, carrier, periods, spurs)
