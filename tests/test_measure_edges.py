import numpy as np
import pytest

from measure import crossings, differential_crossings, high_time_error, pulse_areas, skew

PERIOD = 1e-6


def sine():
    time = np.linspace(0, 3 * PERIOD, 3001)
    return time, np.sin(2 * np.pi * time / PERIOD)


def trapezoid():
    # 100 ps rise from 1 ns, 200 ps fall from 2 ns, twice, 1.2 V high
    corners = [0, 1.0, 1.1, 2.0, 2.2, 3.0, 3.1, 4.0, 4.2, 5.0]
    levels = [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0]
    time = np.linspace(0, 5e-9, 5001)
    return time, np.interp(time, np.array(corners) * 1e-9, levels)


# sine

def test_sine_rise_and_fall():
    time, wave = sine()
    rises = crossings(time, wave, 0.5, "rise")
    falls = crossings(time, wave, 0.5, "fall")
    assert rises == pytest.approx((np.arange(3) + 1 / 12) * PERIOD, abs=1e-12)
    assert falls == pytest.approx((np.arange(3) + 5 / 12) * PERIOD, abs=1e-12)
    both = crossings(time, wave, 0.5, "both")
    assert both == pytest.approx(np.sort(np.concatenate([rises, falls])), abs=0)


def test_sine_negative_level():
    time, wave = sine()
    assert crossings(time, wave, -0.5, "rise") == pytest.approx((np.arange(3) + 11 / 12) * PERIOD, abs=1e-12)
    assert crossings(time, wave, -0.5, "fall") == pytest.approx((np.arange(3) + 7 / 12) * PERIOD, abs=1e-12)


def test_sine_starting_on_level():
    time, wave = sine()
    assert crossings(time, wave, 0.0, "rise") == pytest.approx([PERIOD, 2 * PERIOD], abs=1e-12)
    assert crossings(time, wave, 0.0, "fall") == pytest.approx((np.arange(3) + 0.5) * PERIOD, abs=1e-12)


# trapezoid

def test_trapezoid_exact():
    time, wave = trapezoid()
    assert crossings(time, wave, 0.3, "rise") == pytest.approx([1.025e-9, 3.025e-9], abs=1e-16)
    assert crossings(time, wave, 0.3, "fall") == pytest.approx([2.15e-9, 4.15e-9], abs=1e-16)
    assert crossings(time, wave, 0.9, "rise") == pytest.approx([1.075e-9, 3.075e-9], abs=1e-16)
    assert crossings(time, wave, 0.9, "fall") == pytest.approx([2.05e-9, 4.05e-9], abs=1e-16)


def test_trapezoid_hysteresis_keeps_times():
    time, wave = trapezoid()
    for direction in ("rise", "fall", "both"):
        plain = crossings(time, wave, 0.6, direction)
        assert crossings(time, wave, 0.6, direction, hysteresis=0.4) == pytest.approx(plain, abs=1e-18)
    assert crossings(time, wave, 0.6, "both") == pytest.approx([1.05e-9, 2.1e-9, 3.05e-9, 4.1e-9], abs=1e-16)


def test_level_outside_swing():
    time, wave = trapezoid()
    assert len(crossings(time, wave, 1.5, "both")) == 0
    assert len(crossings(time, wave, 0.6, "both", hysteresis=1.5)) == 0


# differential pair

def test_differential_pair():
    time = np.linspace(0, 3 * PERIOD, 3001)
    delay = 0.1 * PERIOD
    swing = 0.3 * np.sin(2 * np.pi * (time - delay) / PERIOD)
    positive = 0.6 + swing
    negative = 0.6 - swing
    expected_rises = (np.arange(3) + 0.1) * PERIOD
    expected_falls = (np.arange(3) + 0.6) * PERIOD
    assert differential_crossings(time, positive, negative, "rise") == pytest.approx(expected_rises, abs=1e-12)
    assert differential_crossings(time, positive, negative, "fall") == pytest.approx(expected_falls, abs=1e-12)
    assert differential_crossings(time, negative, positive, "rise") == pytest.approx(expected_falls, abs=1e-12)


def test_differential_pair_common_mode_ignored():
    time = np.linspace(0, 3 * PERIOD, 3001)
    swing = 0.3 * np.sin(2 * np.pi * time / PERIOD)
    common = 0.2 * np.sin(2 * np.pi * 7.3 * time / PERIOD)
    rises = differential_crossings(time, 0.6 + common + swing, 0.6 + common - swing, "rise")
    assert rises == pytest.approx([PERIOD, 2 * PERIOD], abs=1e-12)


# hysteresis

def noisy_edge(rising):
    # ramp of 0.2 V/ns through 0.6 V at 5 ns with a 50 mV ripple at 5 GHz, whose slope is larger
    time = np.linspace(0, 10e-9, 20001)
    ramp = np.clip((time - 2e-9) * 0.2e9, 0, 1.2)
    wave = ramp + 0.05 * np.sin(2 * np.pi * 5e9 * time + 1)
    return time, (wave if rising else 1.2 - wave)


def test_noisy_rise_counted_once():
    time, wave = noisy_edge(rising=True)
    plain = crossings(time, wave, 0.6, "both")
    assert len(plain) >= 3
    rises = crossings(time, wave, 0.6, "rise", hysteresis=0.2)
    assert len(rises) == 1
    assert rises[0] == pytest.approx(5e-9, abs=0.26e-9)
    assert rises[0] == crossings(time, wave, 0.6, "rise")[-1]
    assert len(crossings(time, wave, 0.6, "fall", hysteresis=0.2)) == 0


def test_noisy_fall_counted_once():
    time, wave = noisy_edge(rising=False)
    falls = crossings(time, wave, 0.6, "fall", hysteresis=0.2)
    assert len(falls) == 1
    assert falls[0] == pytest.approx(5e-9, abs=0.26e-9)
    assert falls[0] == crossings(time, wave, 0.6, "fall")[-1]
    assert len(crossings(time, wave, 0.6, "rise", hysteresis=0.2)) == 0


def test_narrow_hysteresis_still_counts_ripple():
    time, wave = noisy_edge(rising=True)
    assert len(crossings(time, wave, 0.6, "rise", hysteresis=0.01)) > 1


def test_ringing_on_the_high_level():
    # 1.2 V with a ringing dip to 0.55 V after the rising edge is rejected by 0.2 V of hysteresis
    time = np.linspace(0, 4e-9, 4001)
    wave = np.interp(time, [0, 1e-9, 1.1e-9, 1.3e-9, 1.4e-9, 1.5e-9, 4e-9], [0, 0, 1.2, 1.2, 0.55, 1.2, 1.2])
    assert len(crossings(time, wave, 0.6, "rise")) == 2
    rises = crossings(time, wave, 0.6, "rise", hysteresis=0.2)
    assert rises == pytest.approx([1.05e-9], abs=1e-16)


def test_hysteresis_is_band_width():
    # a dip to 0.45 V leaves the 0.5 V to 0.7 V band of 0.2 V hysteresis but not the band of 0.4 V
    time = np.linspace(0, 4e-9, 4001)
    wave = np.interp(time, [0, 1e-9, 1.1e-9, 1.3e-9, 1.4e-9, 1.5e-9, 4e-9], [0, 0, 1.2, 1.2, 0.45, 1.2, 1.2])
    assert crossings(time, wave, 0.6, "rise", hysteresis=0.2) == pytest.approx([1.05e-9, 1.42e-9], abs=1e-16)
    assert crossings(time, wave, 0.6, "fall", hysteresis=0.2) == pytest.approx([1.3e-9 + 0.1e-9 * 0.6 / 0.75], abs=1e-16)
    assert crossings(time, wave, 0.6, "rise", hysteresis=0.4) == pytest.approx([1.05e-9], abs=1e-16)


# skew

def test_skew_sign():
    early = np.arange(10) * 1e-9
    assert skew(early, early + 5e-12).mean == pytest.approx(5e-12, abs=1e-18)
    assert skew(early, early - 5e-12).mean == pytest.approx(-5e-12, abs=1e-18)
    result = skew(early, early + 5e-12)
    assert result.worst == pytest.approx(5e-12, abs=1e-18)
    assert result.pairs == 10


@pytest.mark.parametrize("offsets, worst", [((3e-12, -7e-12), -7e-12), ((-7e-12, 3e-12), -7e-12), ((7e-12, -3e-12), 7e-12), ((-3e-12, 7e-12), 7e-12)])
def test_skew_worst_either_order(offsets, worst):
    early = np.arange(10) * 1e-9
    late = early + np.resize(offsets, 10)
    result = skew(early, late)
    assert result.worst == pytest.approx(worst, abs=1e-18)
    assert result.mean == pytest.approx(np.mean(offsets), abs=1e-18)


def test_skew_nearest_edge_and_unpaired():
    early = np.arange(10) * 1e-9
    late = np.concatenate([[-0.8e-9], early[:5] + 0.2e-9, early[5:] - 0.3e-9])
    result = skew(early, late)
    assert result.pairs == 10
    assert result.worst == pytest.approx(-0.3e-9, abs=1e-18)
    assert result.mean == pytest.approx(-0.05e-9, abs=1e-18)
    assert skew(early, late, period=2e-9).pairs == 11


def test_skew_single_early_edge():
    assert skew([1e-9], [1.01e-9], period=1e-9).mean == pytest.approx(10e-12, abs=1e-18)


# bad inputs

def test_empty_inputs():
    with pytest.raises(ValueError, match="time must be a non-empty list of numbers"):
        crossings([], [], 0.5)
    with pytest.raises(ValueError, match="early must be a non-empty list of numbers"):
        skew([], [1e-9])
    with pytest.raises(ValueError, match="negative must be a non-empty list of numbers"):
        differential_crossings([0, 1], [0, 1], [])


def test_garbled_inputs():
    time, wave = trapezoid()
    with pytest.raises(ValueError, match="time axis runs backwards after sample 2"):
        crossings([0, 1, 2, 1.5], [0, 1, 0, 1], 0.5)
    with pytest.raises(ValueError, match="4 values for 5001 time points"):
        crossings(time, wave[:4], 0.5)
    with pytest.raises(ValueError, match="values holds nan at sample 7"):
        crossings(time, np.where(np.arange(len(time)) == 7, np.nan, wave), 0.5)
    with pytest.raises(ValueError, match="time holds inf at sample 0"):
        crossings(np.r_[np.inf, time[1:]], wave, 0.5)
    with pytest.raises(ValueError, match="direction 'up' is none of rise, fall, both"):
        crossings(time, wave, 0.5, "up")
    with pytest.raises(ValueError, match="hysteresis not negative"):
        crossings(time, wave, 0.5, hysteresis=-0.1)
    with pytest.raises(ValueError, match="differential pair has 5001 and 5000 samples"):
        differential_crossings(time, wave, wave[1:])
    with pytest.raises(ValueError, match="late edge times must be strictly increasing"):
        skew([0, 1e-9], [1e-9, 0])
    with pytest.raises(ValueError, match="no late edge lies within half a period"):
        skew(np.arange(4) * 1e-9, [10e-9, 11e-9])


# high time of a clock

def clock(high, period=20e-9, cycles=10, start=3e-9):
    rises = start + period * np.arange(cycles)
    return rises, rises + high


@pytest.mark.parametrize("error", [20e-12, -20e-12, 0.0, 150e-12])
def test_high_time_error(error):
    rises, falls = clock(10e-9 + error)
    assert high_time_error(rises, falls, 20e-9) == pytest.approx(error, abs=1e-18)


def test_high_time_starting_high():
    # the run opens on a falling edge, which has no rising edge before it
    rises, falls = clock(10.03e-9)
    assert high_time_error(rises, np.r_[1e-9, falls], 20e-9) == pytest.approx(30e-12, abs=1e-18)


def test_high_time_last_rise_unpaired():
    rises, falls = clock(9.96e-9)
    assert high_time_error(rises, falls[:-1], 20e-9) == pytest.approx(-40e-12, abs=1e-18)


def test_high_time_swapped_edges():
    # rises and falls given the wrong way round read the low time
    rises, falls = clock(10.05e-9)
    assert high_time_error(falls, rises, 20e-9) == pytest.approx(-50e-12, abs=1e-15)


def test_high_time_mean_of_unequal():
    rises, falls = clock(10e-9)
    falls = falls + np.resize([30e-12, -10e-12], len(falls))
    assert high_time_error(rises, falls, 20e-9) == pytest.approx(10e-12, abs=1e-18)


def test_high_time_bad_inputs():
    rises, falls = clock(10e-9)
    with pytest.raises(ValueError, match="rises must be a non-empty list of numbers"):
        high_time_error([], falls, 20e-9)
    with pytest.raises(ValueError, match="falls holds nan at sample 2"):
        high_time_error(rises, np.where(np.arange(10) == 2, np.nan, falls), 20e-9)
    with pytest.raises(ValueError, match="period -2e-08 must be positive"):
        high_time_error(rises, falls, -20e-9)
    with pytest.raises(ValueError, match="no falling edge follows a rising edge"):
        high_time_error(rises, [1e-9], 20e-9)
    with pytest.raises(ValueError, match="longer than the period"):
        high_time_error(rises, falls, 5e-9)


# areas of pulses

def pulses(heights, width=20e-12, spacing=1e-9, points=2001):
    # triangles of base 2 * width at 1, 2, ... ns
    time = np.linspace(0, spacing * (len(heights) + 1), points)
    values = np.zeros(points)
    for index, height in enumerate(heights, start=1):
        values += height * np.clip(1 - np.abs(time - index * spacing) / width, 0, None)
    return time, values


@pytest.mark.parametrize("heights", [(1.0, 2.0), (2.0, 1.0)])
def test_pulse_areas(heights):
    time = np.sort(np.r_[np.linspace(0, 3e-9, 3001), 1e-9 + np.linspace(-20e-12, 20e-12, 41), 2e-9 + np.linspace(-20e-12, 20e-12, 41)])
    time = np.unique(time)
    values = sum(height * np.clip(1 - np.abs(time - index * 1e-9) / 20e-12, 0, None) for index, height in enumerate(heights, start=1))
    areas = pulse_areas(time, values, [1e-9, 2e-9], 0.1e-9)
    assert areas == pytest.approx(np.array(heights) * 20e-12, rel=1e-9)


def test_pulse_areas_uneven_steps():
    # a 1 ns step of height 1 sampled densely in its first half only
    time = np.r_[np.linspace(0, 0.5e-9, 501), [0.75e-9, 1e-9]]
    area = pulse_areas(time, np.ones(len(time)), [0.5e-9], 0.5e-9)
    assert area == pytest.approx([1e-9], rel=1e-12)


def test_pulse_areas_window_edges_interpolated():
    time = np.array([0, 1e-9, 2e-9])
    values = np.array([0.0, 1.0, 0.0])
    assert pulse_areas(time, values, [1e-9], 0.5e-9) == pytest.approx([0.75e-9], rel=1e-12)


def test_pulse_areas_bad_inputs():
    time, values = pulses([1.0])
    with pytest.raises(ValueError, match="time must be a non-empty list of numbers"):
        pulse_areas([], [], [1e-9], 1e-10)
    with pytest.raises(ValueError, match="centres must be a non-empty list of numbers"):
        pulse_areas(time, values, [], 1e-10)
    with pytest.raises(ValueError, match="3 values for 2001 time points"):
        pulse_areas(time, values[:3], [1e-9], 1e-10)
    with pytest.raises(ValueError, match="time must be strictly increasing"):
        pulse_areas(time[::-1], values, [1e-9], 1e-10)
    with pytest.raises(ValueError, match="half width 0.0 must be positive"):
        pulse_areas(time, values, [1e-9], 0)
    with pytest.raises(ValueError, match="a window reaches beyond the samples"):
        pulse_areas(time, values, [1.95e-9], 1e-10)
