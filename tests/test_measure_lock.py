import numpy as np
import pytest

from measure import (correction_sign, cycle_counts, equilibrium_frequency, free_periods, held_drift, lock_held, lock_offset,
                     offset_from_null, period_pattern, phase_offsets)

T_REF = 20e-9
N = 12


def reference():
    return 1e-9 + T_REF * np.arange(150)


def ring(n=N, extra=(), missing=()):
    edges = (reference()[:, None] + 0.4e-9 + np.arange(n) * T_REF / n).ravel()
    edges = np.delete(edges, list(missing))
    return np.sort(np.concatenate([edges, extra]))


def flag(*changes):
    # 1 ns ramps between 0 and 1.2 V, starting low, toggled at each of the times in changes
    times = [0.0]
    values = [0.0]
    high = False
    for start in changes:
        times += [start, start + 1e-9]
        values += [values[-1], 0.0 if high else 1.2]
        high = not high
    times.append(3.1e-6)
    values.append(values[-1])
    return np.array(times), np.array(values)


def test_locked():
    result = lock_held(reference(), ring(), *flag(1000e-9), N)
    assert result.held == 1
    assert result.rise_time == pytest.approx(1000.5e-9, abs=1e-15)
    assert result.held_cycles == 99
    assert result.counts == (N,) * 20


@pytest.mark.parametrize("n", [8, 10])
def test_locked_other_ratios(n):
    result = lock_held(reference(), ring(n), *flag(1000e-9), n)
    assert result.held == 1
    assert result.counts == (n,) * 20


def test_wrong_ratio():
    assert lock_held(reference(), ring(), *flag(1000e-9), N // 2).held == 0
    doubled = lock_held(reference(), ring(), *flag(1000e-9), 2 * N)
    assert doubled.held == 0
    assert doubled.reason == f"{N} ring cycles in the reference cycle from 2.581e-06 s, {2 * N} expected"


def test_flag_falls_near_end():
    result = lock_held(reference(), ring(), *flag(1000e-9, 2950e-9), N)
    assert result.held == 0
    assert result.rise_time == pytest.approx(1000.5e-9, abs=1e-15)
    assert result.reason == "the lock flag rose at 1.0005e-06 s and fell at 2.9505e-06 s"


def test_last_rise_counts():
    result = lock_held(reference(), ring(), *flag(1000e-9, 1500e-9, 2000e-9), N)
    assert result.held == 1
    assert result.rise_time == pytest.approx(2000.5e-9, abs=1e-15)
    assert result.held_cycles == 49


def test_extra_ring_edge():
    result = lock_held(reference(), ring(extra=[2807e-9]), *flag(1000e-9), N)
    assert result.held == 0
    assert result.counts == (N,) * 11 + (N + 1,) + (N,) * 8
    assert result.reason == f"{N + 1} ring cycles in the reference cycle from 2.801e-06 s, {N} expected"


def test_missing_ring_edge():
    result = lock_held(reference(), ring(missing=[140 * N + 3]), *flag(1000e-9), N)
    assert result.held == 0
    assert result.counts == (N,) * 11 + (N - 1,) + (N,) * 8


def test_extra_ring_edge_before_window():
    result = lock_held(reference(), ring(extra=[2000.2e-9]), *flag(1000e-9), N)
    assert result.held == 1


def test_flag_never_rises():
    result = lock_held(reference(), ring(), [0, 3e-6], [0, 0], N)
    assert result.held == 0
    assert result.rise_time is None
    assert result.held_cycles == 0
    assert result.reason == "the lock flag never rose"
    assert result.counts == (N,) * 20


def test_flag_high_from_start():
    assert lock_held(reference(), ring(), [0, 3e-6], [1.2, 1.2], N).reason == "the lock flag never rose"


def test_too_few_cycles_after_rise():
    short = lock_held(reference(), ring(), *flag(2589.5e-9), N)
    assert short.held == 0
    assert short.held_cycles == 19
    assert short.reason == "19 reference cycles after the lock flag rose, 20 needed"
    enough = lock_held(reference(), ring(), *flag(2569.5e-9), N)
    assert enough.held == 1
    assert enough.held_cycles == 20


def test_cycles_and_level():
    assert lock_held(reference(), ring(), *flag(2589.5e-9), N, cycles=19).held == 1
    assert lock_held(reference(), ring(), *flag(1000e-9), N, level=1.5).held == 0


def test_ring_edges_on_reference_edges():
    # the injected ring edge lands 1 ps either side of the reference edge in turn
    ref = reference()
    jitter = np.where(np.arange(len(ref)) % 2, 1e-12, -1e-12)
    edges = (ref[:, None] + np.arange(N) * T_REF / N).ravel()
    edges[::N] += jitter
    assert lock_held(ref, edges, *flag(1000e-9), N).held == 0
    assert lock_held(ref, edges, *flag(1000e-9), N, offset=-T_REF / N / 2).held == 1


def test_bad_inputs():
    times, values = flag(1000e-9)
    with pytest.raises(ValueError, match="ref_edges must be a non-empty list of numbers"):
        lock_held([], ring(), times, values, N)
    with pytest.raises(ValueError, match="ring_edges must be a non-empty list of numbers"):
        lock_held(reference(), [], times, values, N)
    with pytest.raises(ValueError, match="ring_edges edge times must be strictly increasing"):
        lock_held(reference(), ring()[::-1], times, values, N)
    with pytest.raises(ValueError, match="ref_edges holds nan at sample 3"):
        lock_held(np.r_[reference()[:3], np.nan, reference()[4:]], ring(), times, values, N)
    with pytest.raises(ValueError, match="n = 0 must be a whole number of at least 1"):
        lock_held(reference(), ring(), times, values, 0)
    with pytest.raises(ValueError, match="n = 2.5 must be a whole number"):
        lock_held(reference(), ring(), times, values, 2.5)
    with pytest.raises(ValueError, match="cycles = 0 must be a whole number"):
        lock_held(reference(), ring(), times, values, N, cycles=0)
    with pytest.raises(ValueError, match="flag_times must be a non-empty list of numbers"):
        lock_held(reference(), ring(), [], [], N)
    with pytest.raises(ValueError, match="flag_values holds nan at sample 2"):
        lock_held(reference(), ring(), times, np.where(np.arange(len(values)) == 2, np.nan, values), N)
    with pytest.raises(ValueError, match=r"time axis runs backwards after sample 0 \(3.1e-06 s\)"):
        lock_held(reference(), ring(), times[::-1], values, N)
    with pytest.raises(ValueError, match=f"{len(values) - 1} flag_values for {len(times)} flag_times"):
        lock_held(reference(), ring(), times, values[:-1], N)


# phase offsets of the ring from the injection

def injection_edges():
    return 1e-9 + T_REF / 2 * np.arange(40)


def ring_edges(offset, ring_period=T_REF / N):
    # rising and falling ring crossings, the held one offset from every injection edge
    return np.sort(injection_edges()[0] + offset + ring_period / 2 * np.arange(-2, 40 * N + 2))


@pytest.mark.parametrize("offset", [7e-12, -7e-12, 31e-12, -0.4e-12])
def test_offset_sign(offset):
    offsets = phase_offsets(injection_edges(), ring_edges(offset))
    assert len(offsets) == 40
    assert offsets == pytest.approx(np.full(40, offset), abs=1e-18)
    assert lock_offset(injection_edges(), ring_edges(offset)) == pytest.approx(offset, abs=1e-18)


def test_offset_ring_late_is_positive():
    injection = injection_edges()
    late = phase_offsets(injection, np.sort(np.r_[injection + 12e-12, injection + 0.4e-9]))
    assert np.all(late > 0)
    assert late == pytest.approx(np.full(40, 12e-12), abs=1e-18)


@pytest.mark.parametrize("order", [1, -1])
def test_offset_of_last_edges(order):
    # the offset settles from 40 ps to 5 ps or from 5 ps to 40 ps
    injection = injection_edges()
    settling = np.where(np.arange(40) < 30, 40e-12, 5e-12)[::order]
    ring = injection + settling
    assert lock_offset(injection, ring, edges=10) == pytest.approx(settling[-1], abs=1e-18)
    assert lock_offset(injection, ring) == pytest.approx(np.mean(settling), abs=1e-18)


def test_offset_nearest_crossing_either_side():
    injection = injection_edges()
    ring = np.sort(np.r_[injection - 20e-12, injection + 300e-12])
    assert phase_offsets(injection, ring, ring_period=T_REF / N) == pytest.approx(np.full(40, -20e-12), abs=1e-18)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_guard_of_a_quarter_period(sign):
    # rising crossings only, so the nearest one may lie up to half a period away
    injection = injection_edges()
    period = T_REF / N

    def rising(offset):
        return injection[0] + offset + period * np.arange(-2, 20 * N + 2)

    inside = sign * 0.24 * period
    assert phase_offsets(injection, rising(inside)) == pytest.approx(np.full(40, inside), abs=1e-18)
    with pytest.raises(ValueError, match="no ring crossing within a quarter period of the injection edge at 1e-09 s"):
        phase_offsets(injection, rising(sign * 0.3 * period))
    with pytest.raises(ValueError, match="no ring crossing within a quarter period"):
        phase_offsets(injection, rising(sign * 0.45 * period), ring_period=period)


def test_offset_bad_inputs():
    injection = injection_edges()
    with pytest.raises(ValueError, match="injection_edges must be a non-empty list of numbers"):
        phase_offsets([], ring_edges(0))
    with pytest.raises(ValueError, match="ring_edges holds nan at sample 1"):
        phase_offsets(injection, [0, np.nan, 1])
    with pytest.raises(ValueError, match="ring_edges edge times must be strictly increasing"):
        phase_offsets(injection, ring_edges(0)[::-1])
    with pytest.raises(ValueError, match="no ring crossing within a quarter period of the injection edge at 1.1e-08 s"):
        phase_offsets(injection, ring_edges(0)[ring_edges(0) < 10.5e-9], ring_period=T_REF / N)
    with pytest.raises(ValueError, match="fewer than 2 ring edges"):
        phase_offsets(injection, [1e-9])
    with pytest.raises(ValueError, match="41 injection edges asked for, 40 given"):
        lock_offset(injection, ring_edges(0), edges=41)
    with pytest.raises(ValueError, match="edges = 0 must be a whole number"):
        lock_offset(injection, ring_edges(0), edges=0)


# period pattern within a reference cycle

def patterned_ring(pattern, cycles=30, start=1e-9):
    edges = start + np.r_[0, np.cumsum(np.tile(pattern, cycles))]
    return edges, start + np.sum(pattern) * np.arange(cycles + 1)


def test_pattern_of_cut_first_period():
    # the injection cuts 57 ps from the period that begins at it, the rest run long
    pattern = np.r_[T_REF / N - 57e-12, np.full(N - 1, T_REF / N + 57e-12 / (N - 1))]
    ring, ref = patterned_ring(pattern)
    found = period_pattern(ref + 3e-12, ring, N, cycles=10)
    assert found == pytest.approx(pattern, abs=1e-18)
    assert np.argmin(found) == 0


@pytest.mark.parametrize("position", [1, N - 1])
def test_pattern_position(position):
    pattern = np.full(N, T_REF / N)
    pattern[position] += 20e-12
    pattern[(position + 1) % N] -= 20e-12
    ring, ref = patterned_ring(pattern)
    found = period_pattern(ref, ring, N, cycles=20)
    assert np.argmax(found) == position
    assert found[position] - T_REF / N == pytest.approx(20e-12, abs=1e-18)


def test_pattern_averages_cycles():
    pattern = np.full(N, T_REF / N)
    ring, ref = patterned_ring(pattern, cycles=20)
    # alternate cycles carry +-4 ps on the first period
    for cycle in range(20):
        shift = 4e-12 if cycle % 2 else -4e-12
        ring[cycle * N + 1:] += shift
        ring[cycle * N + 2:] -= shift
    found = period_pattern(ref, ring, N, cycles=10)
    assert found == pytest.approx(pattern, abs=1e-18)


def test_pattern_slip_raises():
    pattern = np.full(N, T_REF / N)
    ring, ref = patterned_ring(pattern)
    ring = np.sort(np.r_[ring, ring[-20] + 1e-12])
    with pytest.raises(ValueError, match=f"{N + 1} ring periods in the reference cycle from"):
        period_pattern(ref, ring, N, cycles=10)


def test_pattern_bad_inputs():
    ring, ref = patterned_ring(np.full(N, T_REF / N))
    with pytest.raises(ValueError, match="ref_edges must be a non-empty list of numbers"):
        period_pattern([], ring, N, 10)
    with pytest.raises(ValueError, match="31 reference edges hold fewer than 40 cycles"):
        period_pattern(ref, ring, N, 40)
    with pytest.raises(ValueError, match="the ring edges do not span the last reference cycles"):
        period_pattern(ref, ring[:-30], N, 10)
    with pytest.raises(ValueError, match="n = 0 must be a whole number"):
        period_pattern(ref, ring, 0, 10)
    with pytest.raises(ValueError, match="cycles = 1.5 must be a whole number"):
        period_pattern(ref, ring, N, 1.5)
    with pytest.raises(ValueError, match="ring_edges holds inf at sample 0"):
        period_pattern(ref, np.r_[np.inf, ring[1:]], N, 10)


# sign of the loop's correction

SETTLING = np.array([-50e-12, -25e-12, -12e-12, -4e-12, 2e-12])


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_right(sign):
    errors = sign * SETTLING
    assert correction_sign(errors, (errors < 0).astype(int), 0.0, threshold=10e-12) == 1


@pytest.mark.parametrize("lock", [13e-12, -55e-12])
def test_correction_about_the_lock_offset(lock):
    # the ring starts 50 ps early of where the loop holds it
    offsets = lock + SETTLING
    decisions = [1, 1, 1, 0, 1]
    assert correction_sign(offsets, decisions, lock, threshold=10e-12) == 1
    assert correction_sign(offsets, decisions, lock - 60e-12, threshold=10e-12) == -1


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_detector_swapped(sign):
    errors = sign * SETTLING
    right = (errors < 0).astype(int)
    assert correction_sign(errors, 1 - right, 0.0, threshold=10e-12) == -1


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_error_grows(sign):
    errors = sign * SETTLING[::-1]
    assert correction_sign(errors, (errors < 0).astype(int), 0.0, threshold=10e-12) == -1


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_from_first_judged_edge(sign):
    # the ring passes 3 ps from lock at the first edge, is then 50 ps off and is pulled back to 6 ps
    errors = sign * np.array([3e-12, -50e-12, -25e-12, -12e-12, -6e-12])
    assert correction_sign(errors, (errors < 0).astype(int), 0.0, threshold=10e-12) == 1


def test_correction_decisions_near_lock_not_judged():
    # the detector's own offset may call a ring 4 ps early late
    offsets = np.array([-40e-12, -20e-12, -4e-12, -4e-12, -4e-12])
    assert correction_sign(offsets, [1, 1, 0, 0, 1], 0.0, threshold=10e-12) == 1
    assert correction_sign(offsets, [1, 0, 0, 0, 1], 0.0, threshold=10e-12) == -1


def test_correction_not_shown():
    assert correction_sign([-4e-12, 3e-12, -2e-12], [1, 0, 1], 0.0, threshold=10e-12) == 0


def test_correction_bad_inputs():
    with pytest.raises(ValueError, match="offsets must be a non-empty list of numbers"):
        correction_sign([], [], 0.0, 10e-12)
    with pytest.raises(ValueError, match="2 decisions for 3 offsets"):
        correction_sign([1e-12, 2e-12, 3e-12], [1, 0], 0.0, 10e-12)
    with pytest.raises(ValueError, match="decisions must be 0 or 1"):
        correction_sign([1e-12, 2e-12], [1, 0.5], 0.0, 10e-12)
    with pytest.raises(ValueError, match="threshold 0.0 must be positive"):
        correction_sign([1e-12, 2e-12], [1, 0], 0.0, 0)
    with pytest.raises(ValueError, match="lock offset nan must be finite"):
        correction_sign([1e-12, 2e-12], [1, 0], np.nan, 10e-12)
    with pytest.raises(ValueError, match="decisions holds nan at sample 1"):
        correction_sign([1e-12, 2e-12], [1, np.nan], 0.0, 10e-12)


# ring edges per reference period

def test_counts_of_last_periods():
    assert cycle_counts(reference(), ring(), 10) == (N,) * 10
    assert cycle_counts(reference(), ring(extra=[2807e-9]), 3, offset=-0.1e-9) == (N, N, N)
    assert cycle_counts(reference(), ring(extra=[2947e-9]), 3) == (N, N + 1, N)


@pytest.mark.parametrize("index, counts", [(149 * N - 1, (N, N - 1)), (148 * N - 1, (N - 1, N))])
def test_counts_missing_edge_either_period(index, counts):
    assert cycle_counts(reference(), ring(missing=[index]), 2) == counts


def test_counts_bad_inputs():
    with pytest.raises(ValueError, match="ref_edges must be a non-empty list of numbers"):
        cycle_counts([], ring(), 10)
    with pytest.raises(ValueError, match="150 reference edges hold fewer than 150 periods"):
        cycle_counts(reference(), ring(), 150)
    with pytest.raises(ValueError, match="cycles = 0 must be a whole number"):
        cycle_counts(reference(), ring(), 0)
    with pytest.raises(ValueError, match="offset nan must be finite"):
        cycle_counts(reference(), ring(), 10, offset=np.nan)


# free periods: a 1675 ps ring whose two periods around each injection edge are pulled by 22 ps each

def pulled_ring():
    injections = 2e-9 + 10e-9 * np.arange(8)
    edges = [0.0]
    while edges[-1] < 82e-9:
        period = 1675e-12
        if np.any((injections > edges[-1]) & (injections <= edges[-1] + period)):
            period -= 44e-12
        edges.append(edges[-1] + period)
    return np.array(edges), injections


def test_free_periods_leave_out_pulled():
    edges, injections = pulled_ring()
    middles, periods = free_periods(edges, injections, 0.2e-9)
    assert np.allclose(periods, 1675e-12)
    assert len(periods) >= len(edges) - 1 - 3 * len(injections)
    assert np.all(np.diff(middles) > 0)


def test_free_periods_guard_widens():
    edges, injections = pulled_ring()
    narrow = free_periods(edges, injections, 0.0)[1]
    wide = free_periods(edges, injections, 1.0e-9)[1]
    assert len(wide) < len(narrow)


def test_free_periods_every_period_pulled():
    edges = 1e-9 * np.arange(5)
    with pytest.raises(ValueError, match="every ring period"):
        free_periods(edges, edges + 0.5e-9, 0.1e-9)


def test_free_periods_garbled():
    with pytest.raises(ValueError):
        free_periods([], [1e-9], 0.1e-9)
    with pytest.raises(ValueError):
        free_periods([2e-9, 1e-9], [1e-9], 0.1e-9)
    with pytest.raises(ValueError, match="guard"):
        free_periods([1e-9, 2e-9], [1e-9], -1e-12)


# equilibrium of injection alone

def test_equilibrium_pulls_a_slow_ring():
    # 20 ps and 10 ps pulled at the two edges: twelve periods of 20.03 ns / 12
    frequency = equilibrium_frequency(N, T_REF, [0.5, 0.25], [2e-12, 2e-12], [-38e-12, -38e-12])
    assert frequency == pytest.approx(N / 20.03e-9, rel=1e-12)
    assert frequency < N / T_REF


def test_equilibrium_ring_before_its_null_runs_fast():
    frequency = equilibrium_frequency(N, T_REF, [0.5, 0.5], [-60e-12, -60e-12], [-40e-12, -40e-12])
    assert frequency == pytest.approx(N / (T_REF - 20e-12), rel=1e-12)


def test_equilibrium_at_the_null_is_the_target():
    assert equilibrium_frequency(N, T_REF, [0.5, 0.4], [-45e-12, -40e-12], [-45e-12, -40e-12]) == pytest.approx(N / T_REF)


def test_equilibrium_edges_weighted_by_their_own_beta():
    first = equilibrium_frequency(N, T_REF, [0.6, 0.2], [10e-12, -40e-12], [-40e-12, -40e-12])
    second = equilibrium_frequency(N, T_REF, [0.2, 0.6], [10e-12, -40e-12], [-40e-12, -40e-12])
    assert first == pytest.approx(N / (T_REF + 30e-12), rel=1e-12)
    assert second == pytest.approx(N / (T_REF + 10e-12), rel=1e-12)


def test_equilibrium_bad_inputs():
    with pytest.raises(ValueError, match="2 betas, 1 offsets and 2 nulls"):
        equilibrium_frequency(N, T_REF, [0.5, 0.5], [0.0], [0.0, 0.0])
    with pytest.raises(ValueError, match="must lie between 0 and 1"):
        equilibrium_frequency(N, T_REF, [0.5, 1.2], [0.0, 0.0], [0.0, 0.0])
    with pytest.raises(ValueError, match="offsets holds nan at sample 1"):
        equilibrium_frequency(N, T_REF, [0.5, 0.5], [0.0, np.nan], [0.0, 0.0])
    with pytest.raises(ValueError, match="n = 0"):
        equilibrium_frequency(0, T_REF, [0.5], [0.0], [0.0])
    with pytest.raises(ValueError, match="reference period"):
        equilibrium_frequency(N, -T_REF, [0.5], [0.0], [0.0])
    with pytest.raises(ValueError, match="beyond any ring"):
        equilibrium_frequency(N, T_REF, [0.5], [25e-9], [0.0])


# held offset from the null

@pytest.mark.parametrize("offsets, nulls, expected", [
    ((2e-12, -8e-12), (-48e-12, -45e-12), (0, 50e-12)),
    ((-8e-12, 2e-12), (-45e-12, -48e-12), (1, 50e-12)),
    ((-60e-12, -44e-12), (-48e-12, -45e-12), (0, -12e-12)),
])
def test_offset_from_null_worst_edge(offsets, nulls, expected):
    index, distance = offset_from_null(offsets, nulls)
    assert index == expected[0]
    assert distance == pytest.approx(expected[1], abs=1e-18)


def test_offset_from_null_bad_inputs():
    with pytest.raises(ValueError, match="2 offsets for 1 nulls"):
        offset_from_null([0.0, 1e-12], [0.0])
    with pytest.raises(ValueError, match="nulls holds nan at sample 0"):
        offset_from_null([0.0], [np.nan])
    with pytest.raises(ValueError, match="offsets must be a non-empty list"):
        offset_from_null([], [])


# drift over the judged edges

def test_held_drift_of_a_ramp():
    # 1 ps an edge over ten edges: the last five sit 5 ps after the first five
    offsets = np.r_[np.full(6, -40e-12), 1e-12 * np.arange(10)]
    assert held_drift(offsets, 10) == pytest.approx(5e-12, rel=1e-9)
    falling = np.r_[np.full(6, -40e-12), 1e-12 * np.arange(10)[::-1]]
    assert held_drift(falling, 10) == pytest.approx(-5e-12, rel=1e-9)


def test_held_drift_at_rest():
    offsets = np.r_[-40e-12, -10e-12, np.tile([1e-12, -1e-12], 5)]
    assert held_drift(offsets, 10) == pytest.approx(0.0, abs=0.5e-12)


def test_held_drift_bad_inputs():
    with pytest.raises(ValueError, match="12 edges asked for, 10 given"):
        held_drift(np.zeros(10), 12)
    with pytest.raises(ValueError, match="at least 2"):
        held_drift(np.zeros(10), 1)
    with pytest.raises(ValueError, match="offsets holds inf at sample 2"):
        held_drift([0.0, 0.0, np.inf], 2)
