import numpy as np
import pytest

from measure import lock_held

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
