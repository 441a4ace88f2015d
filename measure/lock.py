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

    # ring edges per reference period
    boundaries = ref + offset
    window = boundaries[-min(cycles, len(ref) - 1) - 1:]
    starts = np.searchsorted(ring, window)
    counts = tuple(int(count) for count in np.diff(starts))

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
