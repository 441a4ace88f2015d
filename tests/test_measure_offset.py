import math
import random

import numpy as np
import pytest

from measure.offset import flip_point, read_trials, ring_crossing, worst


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
