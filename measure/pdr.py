from dataclasses import dataclass

import numpy as np

from measure.edges import check_edges


@dataclass(frozen=True)
class EdgeResponse:
    offset: float
    correction: float
    period: float
    crossing: str


@dataclass(frozen=True)
class Slope:
    beta: float
    lock_offset: float
    points: int


def ring_period(edges):
    """Mean spacing of a train of same-direction crossings, in seconds."""
    edges = check_edges(edges, "edges")
    if len(edges) < 2:
        raise ValueError("a period needs at least 2 crossings")
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def edge_response(rises, falls, injection, before=3, skip=1.5, after=3, crossing=None):
    """Phase response of a ring to one injection edge, from its crossing times.

    rises and falls are the times at which the ring's differential pair crosses
    zero upwards and downwards.  Lines of common slope, with one intercept for
    rises and one for falls, are fitted to the crossings of `before` periods
    ending a quarter period before the injection, and of `after` periods
    starting `skip` periods after it.  The crossing that the first line puts
    nearest the injection gives the offset (its time minus the injection's,
    positive when the ring is late) and the correction (the second line's time
    for the same crossing minus the first's, negative when the ring is pulled
    earlier).  With crossing set to "rise" or "fall", that crossing is taken
    whichever is nearer, and the offset then lies within half a period.
    """
    rises = check_edges(rises, "rises")
    falls = check_edges(falls, "falls")
    injection = float(injection)
    if not np.isfinite(injection):
        raise ValueError(f"injection time {injection} is not finite")
    for name, value in (("before", before), ("skip", skip), ("after", after)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value} must be a positive number of periods")
    if crossing not in (None, "rise", "fall"):
        raise ValueError(f"crossing {crossing!r} must be rise, fall or None")

    early = rises[rises < injection]
    if len(early) < 2:
        raise ValueError("fewer than 2 rising crossings before the injection")
    guess = float(np.median(np.diff(early[-int(np.ceil(before)) - 1:])))

    window = (injection - (before + 0.25) * guess, injection - 0.25 * guess)
    first = _fit(rises, falls, window, guess, "before the injection")
    window = (injection + skip * guess, injection + (skip + after) * guess)
    second = _fit(rises, falls, window, guess, "after the injection")

    # nearest crossing on the first line, of the kind asked for if any
    candidates = []
    for kind in ("rise", "fall") if crossing is None else (crossing,):
        origin = first[kind]
        index = round((injection - origin) / first["period"])
        candidates.append((abs(origin + index * first["period"] - injection), kind, index))
    _, crossing, index = min(candidates)
    predicted = first[crossing] + index * first["period"]

    # same crossing on the second line, found by its distance in whole periods
    shift = round((second[crossing] - first[crossing]) / first["period"])
    moved = second[crossing] + (index - shift) * second["period"]
    return EdgeResponse(float(predicted - injection), float(moved - predicted), first["period"], crossing)


def _fit(rises, falls, window, guess, where):
    low, high = window
    picked = {name: edges[(edges >= low) & (edges <= high)] for name, edges in (("rise", rises), ("fall", falls))}
    if min(len(edges) for edges in picked.values()) < 2:
        raise ValueError(f"fewer than 2 rising or falling crossings {where} ({low:.6g} s to {high:.6g} s)")

    # t = origin + period * k, with an origin for each direction
    rows, times = [], []
    for column, name in enumerate(("rise", "fall")):
        edges = picked[name]
        for edge in edges:
            row = [0.0, 0.0, round((edge - edges[0]) / guess)]
            row[column] = 1.0
            rows.append(row)
            times.append(edge)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(times), rcond=None)
    if not solution[2] > 0:
        raise ValueError(f"crossings {where} give a period of {solution[2]:.6g} s")
    return {"rise": solution[0], "fall": solution[1], "period": solution[2]}


def slope(points, window):
    """Realignment factor at the lock point of a phase-domain response.

    points are (offset, correction) pairs in seconds.  The lock point is where
    the correction falls through zero, interpolated between the two points
    around it; beta is minus the least-squares slope of correction against
    offset over the points within +-window of it.
    """
    offsets, corrections = _points(points)
    window = float(window)
    if not (np.isfinite(window) and window > 0):
        raise ValueError(f"window {window} must be a positive time")
    order = np.argsort(offsets, kind="stable")
    offsets, corrections = offsets[order], corrections[order]
    if np.any(np.diff(offsets) == 0):
        raise ValueError("two points share one offset")

    # falling zero crossings, the one nearest zero offset
    falling = np.flatnonzero((corrections[:-1] > 0) & (corrections[1:] <= 0))
    if not len(falling):
        raise ValueError("the correction never falls through zero, so the response has no lock point")
    roots = [offsets[index] + corrections[index] * (offsets[index + 1] - offsets[index])
             / (corrections[index] - corrections[index + 1]) for index in falling]
    root = min(roots, key=abs)

    inside = np.abs(offsets - root) <= window
    if inside.sum() < 3:
        raise ValueError(f"only {int(inside.sum())} points lie within +-{window:.6g} s of the lock point, 3 needed")
    gradient, _ = np.polyfit(offsets[inside], corrections[inside], 1)
    return Slope(float(-gradient), float(root), int(inside.sum()))


def lock_range(points, carrier_hz, ref_hz):
    """One-sided injection lock range in Hz from the largest corrections either way.

    Each reference half period the injection must make up the ring's drift, so
    the weaker side's largest correction sets the frequency error that can be
    held: carrier_hz * correction / (half the reference period).  With few
    offsets sampled this is a lower bound.
    """
    offsets, corrections = _points(points)
    for name, value in (("carrier_hz", carrier_hz), ("ref_hz", ref_hz)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value} must be a positive frequency")
    push = corrections[corrections > 0]
    pull = -corrections[corrections < 0]
    if not len(push) or not len(pull):
        raise ValueError("the corrections do not go both ways, so the lock range has an open side")
    return float(carrier_hz * 2 * ref_hz * min(push.max(), pull.max()))


def furthest(values, low, high):
    """The value furthest from the middle of low and high, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not len(values) or not np.all(np.isfinite(values)):
        raise ValueError("values must be a non-empty list of finite numbers")
    if not low < high:
        raise ValueError(f"low {low} must lie below high {high}")
    return float(values[np.argmax(np.abs(values - (low + high) / 2))])


def _points(points):
    array = np.asarray(points, dtype=float)
    if array.ndim != 2 or array.shape[1] != 2 or not len(array):
        raise ValueError("points must be a non-empty list of (offset, correction) pairs")
    if not np.all(np.isfinite(array)):
        raise ValueError("points hold a value that is not a finite number")
    return array[:, 0], array[:, 1]


def settling_time(rises, switch, before, after):
    """Time constant of a ring's frequency after a code change at `switch`, taken as first order.

    rises are the ring's rising crossings; before and after are (start, stop) windows whose
    crossings give the old and the settled new frequency.  Counting crossings, the new line
    carried back to the switch lies (f_old - f_new) * tau cycles ahead of the count there.
    """
    rises = check_edges(rises, "rises")
    switch = float(switch)
    if not np.isfinite(switch):
        raise ValueError(f"switch time {switch} is not finite")
    if not before[1] <= switch <= after[0]:
        raise ValueError("the switch must lie between the two windows")
    lines = []
    for name, (start, stop) in (("before", before), ("after", after)):
        index = np.flatnonzero((rises >= start) & (rises <= stop))
        if len(index) < 3:
            raise ValueError(f"fewer than 3 rising crossings in the window {name} the switch ({start:.6g} s to {stop:.6g} s)")
        lines.append(np.polyfit(index.astype(float), rises[index], 1))
    (old_period, old_origin), (new_period, new_origin) = lines
    change = 1 / old_period - 1 / new_period
    if abs(change) * old_period < 1e-6:
        raise ValueError("the frequency did not change at the switch")

    # crossings counted at the switch on the old line, and the new line's time for that count
    count = (switch - old_origin) / old_period
    carried = new_origin + new_period * count
    return float((switch - carried) / new_period / change)
