import math
import random

import numpy as np
import pytest

from measure.offset import flip_point, null_point, offset_from_null, read_charges, read_trials, ring_crossing, worst


def ladder(flip, before, times):
    """Trials of an ideal sampler that flips at `flip`."""
    return [(time, before if time < flip else 1 - before) for time in times]


# flip from trials

def test_flip_of_a_rising_search():
    trials = ladder(3.3, 1, [-32, -16, -8, 0, 4, 2, 3, 3.5])
    flip = flip_point(trials, before=1)
    assert flip.time == pytest.approx(3.25)
    assert (flip.before, flip.after) == (3, 3.5)
    assert flip.width == pytest.approx(0.5)


def test_flip_of_a_falling_search():
    trials = ladder(-7.2, 0, [0, -16, -8, -4, -6, -7, -7.5])
    flip = flip_point(trials, before=0)
    assert flip.time == pytest.approx(-7.25)


def test_flip_is_independent_of_trial_order():
    trials = ladder(11.0, 1, [-20, 5, 10.5, 11.5, 30, 12])
    shuffled = trials[:]
    random.Random(3).shuffle(shuffled)
    assert flip_point(shuffled, 1).time == flip_point(trials, 1).time == pytest.approx(11.0)


def test_wrong_sense_is_not_a_flip():
    # a sampler whose sign is swapped gives decisions the other way round
    trials = ladder(2.0, 0, [-8, 0, 1, 3, 8])
    with pytest.raises(ValueError, match="not monotonic"):
        flip_point(trials, before=1)


def test_not_bracketed():
    with pytest.raises(ValueError, match="not bracketed"):
        flip_point([(-5.0, 1), (5.0, 1)], before=1)
    with pytest.raises(ValueError, match="not bracketed"):
        flip_point([(-5.0, 0), (5.0, 0)], before=1)


def test_contradicting_trials():
    with pytest.raises(ValueError, match="not monotonic"):
        flip_point([(-4.0, 1), (0.0, 0), (2.0, 1), (6.0, 0)], before=1)


def test_missing_and_garbled_trials():
    with pytest.raises(ValueError, match="no trials"):
        flip_point([], before=1)
    with pytest.raises(ValueError, match="not 0, 1 or 2"):
        flip_point([(-1.0, 1), (1.0, 3)], before=1)
    with pytest.raises(ValueError, match="finite"):
        flip_point([(-1.0, 1), (math.nan, 0)], before=1)
    with pytest.raises(ValueError, match="pair"):
        flip_point([(-1.0, 1), (1.0,)], before=1)
    with pytest.raises(ValueError, match="0 or 1"):
        flip_point([(-1.0, 1), (1.0, 0)], before=2)


def test_unresolved_trial_gives_the_flip():
    trials = [(-16.0, 1), (8.0, 0), (-4.0, 1), (2.0, 0), (-1.0, 1), (0.5, 2), (-0.25, 1)]
    flip = flip_point(trials, before=1)
    assert flip.time == pytest.approx(0.5)
    assert (flip.before, flip.after) == (-0.25, 2.0)


def test_unresolved_trials_in_both_orders_and_senses():
    trials = [(5.0, 0), (-3.0, 1), (1.2, 2), (1.4, 2), (2.0, 0)]
    assert flip_point(trials, before=1).time == pytest.approx(1.3)
    assert flip_point(list(reversed(trials)), before=1).time == pytest.approx(1.3)
    mirrored = [(time, decision if decision == 2 else 1 - decision) for time, decision in trials]
    assert flip_point(mirrored, before=0).time == pytest.approx(1.3)


def test_unresolved_trial_outside_the_bracket():
    with pytest.raises(ValueError, match="unresolved"):
        flip_point([(-3.0, 1), (2.0, 0), (4.0, 2)], before=1)
    with pytest.raises(ValueError, match="unresolved"):
        flip_point([(-3.0, 1), (2.0, 0), (-5.0, 2)], before=1)


# bench output

def test_read_trials():
    text = "\n".join([
        "tcross = 3.6e-09",
        "trial_rise = -16.2 1",
        "trial_fall = 4.0 0",
        "trial_rise = 15.9 0",
        "  trial_rise =  -0.3  1",
        "trial_rise = 0.1 2",
    ])
    assert read_trials(text, "trial_rise") == [(-16.2, 1), (15.9, 0), (-0.3, 1), (0.1, 2)]
    assert read_trials(text, "trial_fall") == [(4.0, 0)]


def test_read_trials_garbled():
    with pytest.raises(ValueError, match="garbled"):
        read_trials("trial_rise = 3.0\n", "trial_rise")
    with pytest.raises(ValueError, match="garbled"):
        read_trials("trial_rise = 3.0 0.5\n", "trial_rise")
    with pytest.raises(ValueError, match="garbled"):
        read_trials("trial_rise = 3.0 3\n", "trial_rise")
    with pytest.raises(ValueError, match="garbled"):
        read_trials("trial_rise = fast 1\n", "trial_rise")
    with pytest.raises(ValueError, match="no trials"):
        read_trials("", "trial_rise")
    with pytest.raises(ValueError, match="no trials"):
        read_trials("trial_fall = 1.0 1\n", "trial_rise")


# worst of several flips

def test_worst_keeps_sign_in_both_orders():
    assert worst([2.0, -7.5, 3.1]) == -7.5
    assert worst([3.1, -7.5, 2.0]) == -7.5
    assert worst([-1.0, 4.0]) == 4.0
    assert worst([4.0, -1.0]) == 4.0


def test_worst_of_nothing_or_garbage():
    with pytest.raises(ValueError, match="no values"):
        worst([])
    with pytest.raises(ValueError, match="finite"):
        worst([1.0, math.inf])
    with pytest.raises(ValueError, match="finite"):
        worst([1.0, "2"])


# ring crossing

def ring(frequency=600e6, level=0.4, amplitude=0.41, points=20001, cycles=5):
    time = np.linspace(0, cycles / frequency, points)
    wave = amplitude * np.sin(2 * np.pi * frequency * time + 0.3)
    return time, level + wave, level - wave


def test_ring_crossing_of_a_sine():
    time, positive, negative = ring()
    crossing = ring_crossing(time, positive, negative)
    assert crossing.frequency == pytest.approx(600e6, rel=1e-6)
    assert crossing.level == pytest.approx(0.4, abs=1e-9)
    # 2 * amplitude * 2 pi f, in V/s
    assert crossing.slope == pytest.approx(2 * 0.41 * 2 * np.pi * 600e6, rel=1e-4)
    assert crossing.swing == pytest.approx(0.82, rel=1e-4)


def test_ring_crossing_takes_rising_crossings_only():
    # a pair whose rising crossings are steeper than its falling ones
    frequency = 500e6
    time = np.linspace(0, 4 / frequency, 40001)
    phase = (time * frequency) % 1
    steep = np.interp(phase, [0, 0.1, 0.4, 0.9, 1.0], [0, 0.4, 0.4, -0.4, 0])
    crossing = ring_crossing(time, 0.3 + steep / 2, 0.3 - steep / 2)
    assert crossing.slope == pytest.approx(0.4 / (0.1 / frequency), rel=1e-3)
    assert crossing.level == pytest.approx(0.3, abs=1e-9)


def test_ring_crossing_with_swapped_inputs():
    time, positive, negative = ring()
    swapped = ring_crossing(time, negative, positive)
    assert swapped.slope == pytest.approx(ring_crossing(time, positive, negative).slope, rel=1e-4)
    assert swapped.swing == pytest.approx(0.82, rel=1e-4)


@pytest.mark.parametrize("drift", [0.1, -0.1])
def test_ring_crossing_level_on_a_drifting_common_mode(drift):
    # 32 samples a cycle put each crossing near the middle of a sample step,
    # where the common mode moves by 0.62 mV
    time, positive, negative = ring(points=161)
    common = drift * time / time[-1]
    crossing = ring_crossing(time, positive + common, negative + common)

    # rising crossings at 2 pi f t + 0.3 = 2 pi k for k = 1 to 5, and the drift is linear
    middle = (3 - 0.3 / (2 * np.pi)) / 600e6
    assert crossing.level == pytest.approx(0.4 + drift * middle / time[-1], abs=2e-6)


def test_ring_crossing_rejects_bad_input():
    time, positive, negative = ring(cycles=1, points=2001)
    with pytest.raises(ValueError, match="rising crossings"):
        ring_crossing(time[:900], positive[:900], negative[:900])
    with pytest.raises(ValueError, match="time points"):
        ring_crossing(time, positive[:-1], negative)
    with pytest.raises(ValueError):
        ring_crossing([], [], [])
    broken = positive.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        ring_crossing(time, broken, negative)


# injector's null from net charge

def charges(null, slope, times):
    return [(time, slope * (time - null)) for time in times]


def test_null_of_a_falling_charge():
    # about 0.55 fC a picosecond, falling as the input crosses later
    points = charges(-48.0, -0.55, [-90, -30, -52, -47])
    assert null_point(points) == pytest.approx(-48.0)


def test_null_of_a_rising_charge_in_both_orders():
    points = charges(-66.3, 0.4, [-110, -20, -70, -60])
    assert null_point(points) == pytest.approx(-66.3)
    assert null_point(list(reversed(points))) == pytest.approx(-66.3)


def test_null_uses_the_points_nearest_the_sign_change():
    # a curved charge; the far points alone would put the null 6 ps off
    points = [(time, (time + 40.0) + 0.01 * (time + 40.0) ** 2) for time in (-100, -42, -39, 10)]
    far = null_point([points[0], points[-1]])
    near = null_point(points)
    assert abs(far + 40.0) > 5
    assert near == pytest.approx(-40.0, abs=0.05)


def test_null_on_a_point():
    assert null_point([(-60.0, 2.0), (-50.0, 0.0), (-40.0, -2.0)]) == -50.0


def test_null_not_bracketed():
    with pytest.raises(ValueError, match="not bracketed"):
        null_point(charges(-48.0, -0.55, [-30, -20, -10]))
    with pytest.raises(ValueError, match="at least 2"):
        null_point([(-48.0, 1.0)])


def test_null_with_two_sign_changes():
    with pytest.raises(ValueError, match="changes sign 2 times"):
        null_point([(-90.0, 1.0), (-60.0, -1.0), (-30.0, 1.0)])


def test_null_garbled_points():
    with pytest.raises(ValueError, match="finite"):
        null_point([(-90.0, 1.0), (-30.0, math.nan)])
    with pytest.raises(ValueError, match="pair"):
        null_point([(-90.0, 1.0), (-30.0,)])
    with pytest.raises(ValueError, match="same input crossing"):
        null_point([(-90.0, 1.0), (-90.0, -1.0)])


def test_charge_lines():
    text = "null_rise = -90.5 12.25\nother = 1\nnull_rise = -30 -3.5e-1\nnull_fall = -80 2\n"
    assert read_charges(text, "null_rise") == [(-90.5, 12.25), (-30.0, -0.35)]
    with pytest.raises(ValueError, match="no runs"):
        read_charges(text, "null_cross")
    with pytest.raises(ValueError, match="garbled"):
        read_charges("null_rise = -90.5\n", "null_rise")
    with pytest.raises(ValueError, match="garbled"):
        read_charges("null_rise = -90.5 nan\n", "null_rise")


def test_offset_from_null_pairs_each_sense():
    flips = {"rise": 2.0, "fall": -1.0}
    nulls = {"rise": -48.0, "fall": -44.0}
    assert offset_from_null(flips, nulls) == pytest.approx(50.0)
    # the nulls swapped between senses would give 46 and 47
    assert offset_from_null(flips, {"rise": -44.0, "fall": -48.0}) == pytest.approx(47.0)
    assert offset_from_null({"rise": -50.0, "fall": -41.0}, nulls) == pytest.approx(3.0)
    assert offset_from_null({"rise": -41.0, "fall": -50.0}, nulls) == pytest.approx(7.0)
    assert offset_from_null({"rise": -50.0, "fall": -50.0}, nulls) == pytest.approx(-6.0)
    with pytest.raises(ValueError, match="flips for"):
        offset_from_null({"rise": 2.0}, nulls)
