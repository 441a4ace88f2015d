import numpy as np
import pytest

from measure.pdr import edge_response, furthest, lock_range, ring_period, settling_time, slope

PERIOD = 1.6e-9
DUTY_SHIFT = 7e-12


def ring(injection, offset, correction, crossing="rise", after_period=PERIOD, count=14):
    """Crossings whose nearest `crossing` edge lies `offset` after the injection, all shifted by `correction` after it."""
    first_rise = injection + offset - (0.0 if crossing == "rise" else PERIOD / 2 + DUTY_SHIFT)
    index = np.arange(-6, count - 6)
    rises = first_rise + PERIOD * index
    moved = first_rise + correction + after_period * index
    rises, falls = np.where(rises > injection, moved, rises), rises + PERIOD / 2 + DUTY_SHIFT
    falls = np.where(falls > injection, moved + PERIOD / 2 + DUTY_SHIFT, falls)
    return rises, falls


# edge response

def test_late_rise_pulled_earlier():
    rises, falls = ring(20e-9, 40e-12, -20e-12)
    result = edge_response(rises, falls, 20e-9)
    assert result.crossing == "rise"
    assert result.offset == pytest.approx(40e-12, abs=1e-16)
    assert result.correction == pytest.approx(-20e-12, abs=1e-16)
    assert result.period == pytest.approx(PERIOD, rel=1e-12)


def test_early_fall_pushed_later():
    rises, falls = ring(20e-9, -30e-12, 12e-12, crossing="fall")
    result = edge_response(rises, falls, 20e-9)
    assert result.crossing == "fall"
    assert result.offset == pytest.approx(-30e-12, abs=1e-16)
    assert result.correction == pytest.approx(12e-12, abs=1e-16)


def test_correction_taken_at_the_crossing_when_the_period_changes():
    # after the edge the ring runs 1 ps a period slower, which must not read as a correction
    rises, falls = ring(20e-9, 25e-12, -10e-12, after_period=PERIOD + 1e-12)
    result = edge_response(rises, falls, 20e-9)
    assert result.offset == pytest.approx(25e-12, abs=1e-16)
    assert result.correction == pytest.approx(-10e-12, abs=1e-16)


def test_disturbed_crossings_right_after_the_edge_are_ignored():
    rises, falls = ring(20e-9, 40e-12, -20e-12)
    during = (rises > 20e-9) & (rises < 20e-9 + 1.4 * PERIOD)
    rises[during] += 35e-12
    result = edge_response(rises, falls, 20e-9)
    assert result.correction == pytest.approx(-20e-12, abs=1e-16)


def test_too_few_crossings_after():
    rises, falls = ring(20e-9, 40e-12, -20e-12, count=8)
    with pytest.raises(ValueError, match="after the injection"):
        edge_response(rises, falls, 20e-9)


def test_too_few_crossings_before():
    rises, falls = ring(20e-9, 40e-12, -20e-12)
    with pytest.raises(ValueError, match="before the injection"):
        edge_response(rises[rises > 19e-9], falls[falls > 19e-9], 20e-9)


def test_garbled_crossings():
    rises, falls = ring(20e-9, 40e-12, -20e-12)
    with pytest.raises(ValueError, match="increasing"):
        edge_response(rises[::-1], falls, 20e-9)
    broken = rises.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError, match="rises"):
        edge_response(broken, falls, 20e-9)
    with pytest.raises(ValueError, match="non-empty"):
        edge_response([], falls, 20e-9)
    with pytest.raises(ValueError, match="injection"):
        edge_response(rises, falls, float("nan"))
    with pytest.raises(ValueError, match="skip"):
        edge_response(rises, falls, 20e-9, skip=0)
    with pytest.raises(ValueError, match="crossing"):
        edge_response(rises, falls, 20e-9, crossing="both")


def test_named_rise_taken_when_a_fall_is_nearer():
    # an edge placed on a rising crossing but landed 0.3 period early must not be read from the falling one
    rises, falls = ring(20e-9, 0.3 * PERIOD, -20e-12)
    result = edge_response(rises, falls, 20e-9, crossing="rise")
    assert result.crossing == "rise"
    assert result.offset == pytest.approx(0.3 * PERIOD, abs=1e-16)
    assert result.correction == pytest.approx(-20e-12, abs=1e-16)
    nearest = edge_response(rises, falls, 20e-9)
    assert nearest.crossing == "fall"
    assert nearest.offset == pytest.approx(-0.2 * PERIOD + DUTY_SHIFT, abs=1e-16)


def test_named_fall_taken_when_a_rise_is_nearer():
    rises, falls = ring(20e-9, -0.35 * PERIOD, 15e-12, crossing="fall")
    result = edge_response(rises, falls, 20e-9, crossing="fall")
    assert result.crossing == "fall"
    assert result.offset == pytest.approx(-0.35 * PERIOD, abs=1e-16)
    assert result.correction == pytest.approx(15e-12, abs=1e-16)
    assert edge_response(rises, falls, 20e-9).crossing == "rise"


# slope

def line(beta, offsets, root=0.0):
    return [(offset, -beta * (offset - root)) for offset in offsets]


OFFSETS = np.array([-300, -150, -80, -30, 20, 70, 160, 290]) * 1e-12


def test_known_slope():
    result = slope(line(0.45, OFFSETS), 100e-12)
    assert result.beta == pytest.approx(0.45, abs=1e-9)
    assert result.points == 4
    assert result.lock_offset == pytest.approx(0, abs=1e-18)


def test_slope_catches_a_factor_of_two():
    assert slope(line(0.3, OFFSETS), 200e-12).beta == pytest.approx(0.3, abs=1e-9)
    assert slope(line(0.6, OFFSETS), 200e-12).beta == pytest.approx(0.6, abs=1e-9)


def test_slope_around_a_lock_point_off_zero():
    result = slope(line(0.52, OFFSETS, root=-25e-12), 60e-12)
    assert result.lock_offset == pytest.approx(-25e-12, abs=1e-18)
    assert result.beta == pytest.approx(0.52, abs=1e-9)
    assert result.points == 3


def test_slope_in_both_orders():
    points = line(0.52, OFFSETS, root=12e-12)
    assert slope(points[::-1], 200e-12).beta == pytest.approx(0.52, abs=1e-9)
    assert slope(points[::-1], 200e-12).lock_offset == pytest.approx(12e-12, abs=1e-18)
    shuffled = [points[index] for index in (3, 0, 7, 5, 1, 6, 2, 4)]
    assert slope(shuffled, 200e-12).beta == pytest.approx(0.52, abs=1e-9)


def test_slope_is_local_to_the_lock_point():
    # a saturating response: steep in the middle, flat further out
    offsets = np.linspace(-300e-12, 300e-12, 13)
    points = [(offset, -60e-12 * np.tanh(offset / 80e-12)) for offset in offsets]
    near = slope(points, 60e-12).beta
    assert near == pytest.approx(60 * np.tanh(50 / 80) / 50, abs=1e-9)
    assert slope(points, 300e-12).beta < 0.8 * near


def test_slope_with_the_wrong_sign_has_no_lock_point():
    # corrections in the direction of the offset push the ring away
    with pytest.raises(ValueError, match="no lock point"):
        slope(line(-0.4, OFFSETS), 200e-12)


def test_slope_garbled():
    with pytest.raises(ValueError, match="non-empty"):
        slope([], 200e-12)
    with pytest.raises(ValueError, match="pairs"):
        slope([(1e-12, 2e-12, 3e-12)], 200e-12)
    with pytest.raises(ValueError, match="finite"):
        slope([(1e-12, float("nan")), (2e-12, 1e-12), (-3e-12, 1e-12)], 200e-12)
    with pytest.raises(ValueError, match="share"):
        slope([(-10e-12, 5e-12), (-10e-12, 4e-12), (20e-12, -10e-12)], 200e-12)
    with pytest.raises(ValueError, match="3 needed"):
        slope(line(0.5, [-10e-12, 20e-12, 300e-12]), 200e-12)
    with pytest.raises(ValueError, match="window"):
        slope(line(0.5, OFFSETS), -1)


# lock range

def test_lock_range_takes_the_weaker_side():
    points = [(-200e-12, 30e-12), (-50e-12, 25e-12), (60e-12, -20e-12), (250e-12, -8e-12)]
    assert lock_range(points, 600e6, 50e6) == pytest.approx(600e6 * 2 * 50e6 * 20e-12, rel=1e-12)
    assert lock_range(points[::-1], 600e6, 50e6) == pytest.approx(1.2e6, rel=1e-12)
    mirrored = [(-offset, -correction) for offset, correction in points]
    assert lock_range(mirrored, 600e6, 50e6) == pytest.approx(1.2e6, rel=1e-12)


def test_lock_range_needs_both_sides():
    with pytest.raises(ValueError, match="open side"):
        lock_range([(-50e-12, 25e-12), (-10e-12, 5e-12)], 600e6, 50e6)
    with pytest.raises(ValueError, match="positive"):
        lock_range([(-50e-12, 25e-12), (60e-12, -20e-12)], 0, 50e6)


# worst of several and period

def test_furthest_from_the_middle():
    assert furthest([0.45, 0.62], 0.3, 0.7) == 0.62
    assert furthest([0.62, 0.45], 0.3, 0.7) == 0.62
    assert furthest([0.33, 0.6], 0.3, 0.7) == 0.33
    assert furthest([0.6, 0.33], 0.3, 0.7) == 0.33
    with pytest.raises(ValueError):
        furthest([], 0.3, 0.7)
    with pytest.raises(ValueError):
        furthest([0.5, float("nan")], 0.3, 0.7)


def test_ring_period():
    assert ring_period(1e-9 + PERIOD * np.arange(7)) == pytest.approx(PERIOD, rel=1e-12)
    with pytest.raises(ValueError):
        ring_period([1e-9])
    with pytest.raises(ValueError):
        ring_period([2e-9, 1e-9])


# settling after a code change

def stepped_ring(tau, old_hz=600e6, new_hz=690e6, switch=10.37e-9):
    # phase in cycles, first order from old_hz to new_hz after the switch, crossings at whole cycles
    time = np.linspace(0, 40e-9, 400001)
    after = np.clip(time - switch, 0, None)
    phase = old_hz * time + (new_hz * after + (old_hz - new_hz) * tau * (1 - np.exp(-after / tau)) - old_hz * after)
    whole = np.arange(1, int(phase[-1]))
    return np.interp(whole, phase, time), switch


def test_settling_time_known():
    rises, switch = stepped_ring(1.2e-9)
    assert settling_time(rises, switch, (2e-9, switch), (22e-9, 30e-9)) == pytest.approx(1.2e-9, rel=2e-3)
    rises, switch = stepped_ring(2.4e-9)
    assert settling_time(rises, switch, (2e-9, switch), (26e-9, 40e-9)) == pytest.approx(2.4e-9, rel=3e-3)


def test_settling_time_either_way():
    rises, switch = stepped_ring(1.5e-9, old_hz=690e6, new_hz=600e6)
    assert settling_time(rises, switch, (2e-9, switch), (22e-9, 30e-9)) == pytest.approx(1.5e-9, rel=2e-3)


def test_settling_time_garbled():
    rises, switch = stepped_ring(1.2e-9)
    with pytest.raises(ValueError, match="between"):
        settling_time(rises, 25e-9, (2e-9, switch), (22e-9, 30e-9))
    with pytest.raises(ValueError, match="fewer than 3"):
        settling_time(rises, switch, (2e-9, 2.5e-9), (22e-9, 30e-9))
    with pytest.raises(ValueError, match="did not change"):
        settling_time(1e-9 + np.arange(40) / 600e6, switch, (2e-9, switch), (22e-9, 30e-9))
