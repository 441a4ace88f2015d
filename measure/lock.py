from dataclasses import dataclass

import numpy as np

from measure.edges import check_edges, check_samples, crossings


@dataclass(frozen=True)
class Lock:
    held: int
    reason: str
    rise_time: float | None
    held_cycles: int
    counts: tuple[int, ...]


def lock_held(ref_edges, ring_edges, flag_times, flag_values, n, cycles=20, level=0.6, offset=0.0):
    """Judge whether the loop locked and held lock to the end of the run.

    held is 1 when the lock flag rose for the last time at least `cycles`
    reference cycles before the end and never fell again, and the ring made
    exactly n rising edges in each of the last `cycles` reference periods.  A
    period runs from ref_k + offset up to ref_k+1 + offset.  counts holds those
    edge counts, oldest first.  The flag is read at `level` volts, half of the
    1.2 V nominal supply by default.
    """
    ref = check_edges(ref_edges, "ref_edges")
    ring = check_edges(ring_edges, "ring_edges")
    if isinstance(n, bool) or int(n) != n or n < 1:
        raise ValueError(f"n = {n} must be a whole number of at least 1")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles = {cycles} must be a whole number of at least 1")
    n = int(n)
    cycles = int(cycles)
    offset = float(offset)
    if not np.isfinite(offset):
        raise ValueError(f"offset {offset} must be finite")

    flag_times = check_samples(flag_times, "flag_times")
    flag_values = check_samples(flag_values, "flag_values")
    if len(flag_values) != len(flag_times):
        raise ValueError(f"{len(flag_values)} flag_values for {len(flag_times)} flag_times")

    rises = crossings(flag_times, flag_values, level, "rise")
    falls = crossings(flag_times, flag_values, level, "fall")

    counts = cycle_counts(ref, ring, min(cycles, len(ref) - 1), offset) if len(ref) > 1 else ()
    window = ref[-len(counts) - 1:] + offset

    if len(rises) == 0:
        return Lock(0, "the lock flag never rose", None, 0, counts)
    rise_time = float(rises[-1])
    held_cycles = max(0, len(ref) - int(np.searchsorted(ref, rise_time)) - 1)
    late_falls = falls[falls > rise_time]
    if len(late_falls):
        reason = f"the lock flag rose at {rise_time:.6g} s and fell at {late_falls[0]:.6g} s"
        return Lock(0, reason, rise_time, held_cycles, counts)
    if held_cycles < cycles:
        reason = f"{held_cycles} reference cycles after the lock flag rose, {cycles} needed"
        return Lock(0, reason, rise_time, held_cycles, counts)

    for index, count in enumerate(counts):
        if count != n:
            reason = f"{count} ring cycles in the reference cycle from {window[index]:.6g} s, {n} expected"
            return Lock(0, reason, rise_time, held_cycles, counts)
    return Lock(1, f"locked for {held_cycles} reference cycles", rise_time, held_cycles, counts)


def cycle_counts(ref_edges, ring_edges, cycles, offset=0.0):
    """Ring edges in each of the last `cycles` reference periods, oldest first.

    A period runs from ref_k + offset up to ref_k+1 + offset, so an offset of
    minus half a ring period keeps ring edges that sit on the reference edges
    away from the boundaries.
    """
    ref = check_edges(ref_edges, "ref_edges")
    ring = check_edges(ring_edges, "ring_edges")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles = {cycles} must be a whole number of at least 1")
    if len(ref) < int(cycles) + 1:
        raise ValueError(f"{len(ref)} reference edges hold fewer than {int(cycles)} periods")
    offset = float(offset)
    if not np.isfinite(offset):
        raise ValueError(f"offset {offset} must be finite")
    boundaries = ref[-int(cycles) - 1:] + offset
    return tuple(int(count) for count in np.diff(np.searchsorted(ring, boundaries)))


def phase_offsets(injection_edges, ring_edges, ring_period=None):
    """Ring crossing minus injection crossing at each injection edge, in seconds.

    Each injection edge is paired with the nearest ring crossing, so a positive
    offset means that the ring crossed after the injection.  Pass the ring's
    crossings of both directions where either may be the one held, and then
    the ring period too, since it defaults to the median spacing of ring_edges.
    An edge with no ring crossing within a quarter of the ring period raises,
    because its pairing would be a guess.
    """
    injection = check_edges(injection_edges, "injection_edges")
    ring = check_edges(ring_edges, "ring_edges")
    if ring_period is None:
        if len(ring) < 2:
            raise ValueError("the ring period cannot be taken from fewer than 2 ring edges")
        ring_period = float(np.median(np.diff(ring)))
    ring_period = float(ring_period)
    if not np.isfinite(ring_period) or ring_period <= 0:
        raise ValueError(f"ring period {ring_period} must be positive")

    after = np.clip(np.searchsorted(ring, injection), 0, len(ring) - 1)
    before = np.clip(after - 1, 0, len(ring) - 1)
    nearest = np.where(np.abs(ring[before] - injection) <= np.abs(ring[after] - injection), before, after)
    offsets = ring[nearest] - injection
    far = np.flatnonzero(np.abs(offsets) > ring_period / 4)
    if len(far):
        raise ValueError(f"no ring crossing within a quarter period of the injection edge at {injection[far[0]]:.6g} s")
    return offsets


def lock_offset(injection_edges, ring_edges, edges=None, ring_period=None):
    """Mean of phase_offsets over the last `edges` injection edges (all by default), in seconds."""
    offsets = phase_offsets(injection_edges, ring_edges, ring_period)
    if edges is not None:
        if isinstance(edges, bool) or int(edges) != edges or edges < 1:
            raise ValueError(f"edges = {edges} must be a whole number of at least 1")
        if edges > len(offsets):
            raise ValueError(f"{edges} injection edges asked for, {len(offsets)} given")
        offsets = offsets[-int(edges):]
    return float(np.mean(offsets))


def period_pattern(ref_edges, ring_edges, n, cycles):
    """The ring's n periods within a reference cycle, averaged over the last `cycles` reference cycles.

    Each cycle starts at the ring edge nearest its reference edge, so element 0
    is the period that begins at the injection.  A cycle that does not hold
    exactly n ring periods raises, since a slipping ring has no pattern.
    """
    ref = check_edges(ref_edges, "ref_edges")
    ring = check_edges(ring_edges, "ring_edges")
    if isinstance(n, bool) or int(n) != n or n < 1:
        raise ValueError(f"n = {n} must be a whole number of at least 1")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles = {cycles} must be a whole number of at least 1")
    n, cycles = int(n), int(cycles)
    if len(ref) < cycles + 1:
        raise ValueError(f"{len(ref)} reference edges hold fewer than {cycles} cycles")
    if len(ring) < 2:
        raise ValueError("fewer than 2 ring edges")

    # ring edge nearest each reference edge
    ref = ref[-cycles - 1:]
    half = float(np.median(np.diff(ring))) / 2
    if ref[0] < ring[0] - half or ref[-1] > ring[-1] + half:
        raise ValueError("the ring edges do not span the last reference cycles")
    after = np.clip(np.searchsorted(ring, ref), 0, len(ring) - 1)
    before = np.clip(after - 1, 0, len(ring) - 1)
    nearest = np.where(np.abs(ring[before] - ref) <= np.abs(ring[after] - ref), before, after)

    periods = []
    for cycle in range(cycles):
        held = nearest[cycle + 1] - nearest[cycle]
        if held != n:
            raise ValueError(f"{held} ring periods in the reference cycle from {ref[cycle]:.6g} s, {n} expected")
        periods.append(np.diff(ring[nearest[cycle]:nearest[cycle + 1] + 1]))
    return np.mean(periods, axis=0)


def free_periods(ring_edges, injection_edges, guard):
    """The ring's periods that hold no injection edge within guard of either end, as (midpoints, periods).

    These are the periods that the injection does not pull, so their mean gives the
    ring's own frequency while it is injected.
    """
    ring = check_edges(ring_edges, "ring_edges")
    injections = check_edges(injection_edges, "injection_edges")
    guard = float(guard)
    if not np.isfinite(guard) or guard < 0:
        raise ValueError(f"guard {guard} must be zero or positive")
    if len(ring) < 2:
        raise ValueError("fewer than 2 ring edges")
    starts, ends = ring[:-1], ring[1:]
    first = np.searchsorted(injections, starts - guard)
    last = np.searchsorted(injections, ends + guard, side="right")
    free = first == last
    if not np.any(free):
        raise ValueError("every ring period holds an injection edge")
    return (starts[free] + ends[free]) / 2, ends[free] - starts[free]


def correction_sign(offsets, decisions, lock_offset, threshold):
    """Whether the loop corrected a phase error the right way: +1 right, -1 wrong, 0 not shown.

    offsets holds the ring-minus-injection offset at successive injection edges
    and decisions the detector's output after each (1: early).  The error is
    the offset less lock_offset, where the locked loop holds the ring, so a
    negative error means that the ring led.  The detector is judged only where
    the error exceeds threshold in magnitude, so its own offset and the noise
    near lock are left out, and it must call the ring early there exactly when
    it led.  The error at the last edge must then be smaller than at the first
    judged edge.  Without a judged edge nothing is shown.
    """
    offsets = check_samples(offsets, "offsets")
    decisions = check_samples(decisions, "decisions")
    if len(decisions) != len(offsets):
        raise ValueError(f"{len(decisions)} decisions for {len(offsets)} offsets")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 or 1")
    lock_offset = float(lock_offset)
    if not np.isfinite(lock_offset):
        raise ValueError(f"lock offset {lock_offset} must be finite")
    threshold = float(threshold)
    if not np.isfinite(threshold) or threshold <= 0:
        raise ValueError(f"threshold {threshold} must be positive")

    errors = offsets - lock_offset
    judged = np.flatnonzero(np.abs(errors) > threshold)
    if len(judged) == 0:
        return 0
    if np.any(decisions[judged] != (errors[judged] < 0)):
        return -1
    return 1 if abs(errors[-1]) < abs(errors[judged[0]]) else -1


def equilibrium_frequency(n, ref_period, betas, offsets, nulls):
    """Free ring frequency at which injection alone holds the ring at the given offsets, in hertz.

    Each injection edge k of a reference period pulls the ring by
    betas[k] * (offsets[k] - nulls[k]) towards its null, and the ring's n free
    periods must lose exactly that much against the reference period, so
    n / f = ref_period + sum(pulls).  Offsets and nulls are ring crossing minus
    injection crossing, as phase_offsets gives them.
    """
    betas, offsets, nulls = (check_samples(values, name) for values, name in
                             ((betas, "betas"), (offsets, "offsets"), (nulls, "nulls")))
    if not len(betas) == len(offsets) == len(nulls):
        raise ValueError(f"{len(betas)} betas, {len(offsets)} offsets and {len(nulls)} nulls")
    if np.any((betas <= 0) | (betas >= 1)):
        raise ValueError(f"realignment factors {betas.tolist()} must lie between 0 and 1")
    if isinstance(n, bool) or int(n) != n or n < 1:
        raise ValueError(f"n = {n} must be a whole number of at least 1")
    ref_period = float(ref_period)
    if not np.isfinite(ref_period) or ref_period <= 0:
        raise ValueError(f"reference period {ref_period} must be positive")
    lost = float(np.sum(betas * (offsets - nulls)))
    if abs(lost) >= ref_period / 2:
        raise ValueError(f"the injection would pull {lost:.6g} s a reference period, beyond any ring")
    return int(n) / (ref_period + lost)


def offset_from_null(offsets, nulls):
    """The held offset furthest from its null, as (index, signed offset from the null)."""
    offsets = check_samples(offsets, "offsets")
    nulls = check_samples(nulls, "nulls")
    if len(offsets) != len(nulls):
        raise ValueError(f"{len(offsets)} offsets for {len(nulls)} nulls")
    distances = offsets - nulls
    worst = int(np.argmax(np.abs(distances)))
    return worst, float(distances[worst])


def held_drift(offsets, edges):
    """Mean of the last half of the last `edges` offsets less the mean of the first half, in seconds."""
    offsets = check_samples(offsets, "offsets")
    if isinstance(edges, bool) or int(edges) != edges or edges < 2:
        raise ValueError(f"edges = {edges} must be a whole number of at least 2")
    edges = int(edges)
    if edges > len(offsets):
        raise ValueError(f"{edges} edges asked for, {len(offsets)} given")
    window = offsets[-edges:]
    half = edges // 2
    return float(np.mean(window[-half:]) - np.mean(window[:half]))
