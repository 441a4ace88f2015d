import math

import numpy as np
import pytest

from measure.tuning import band_table, frequency, linearity, segment_frequencies, sensitivity, settling_time


# band tables: three bands, each slower than the one before
LOW = [500e6, 450e6, 400e6]
HIGH = [560e6, 505e6, 450e6]


def test_band_table_known_answer():
    table = band_table(LOW, HIGH)
    assert table.f_min == 400e6
    assert table.f_max == 560e6
    assert table.slowest_band == 2
    assert table.fastest_band == 0
    assert table.fine_range_pct == pytest.approx([12.0, 100 * 55 / 450, 12.5])
    # band 1 reaches 5 MHz above band 0's bottom, against band 0's 60 MHz range
    assert table.overlap_pct == pytest.approx([100 * 5 / 60, 0.0], abs=1e-9)
    assert table.overlap_min_pct == pytest.approx(0.0, abs=1e-9)
    assert table.band_step_pct == pytest.approx([100 / 9, 12.5])
    assert table.band_step_max_pct == pytest.approx(12.5)
    assert table.bank_ratio == pytest.approx(1.25)
    assert table.fine_over_step == pytest.approx(12.0 / 12.5)


def test_band_table_gap_is_negative():
    table = band_table([500e6, 400e6], [550e6, 440e6])
    assert table.overlap_pct == pytest.approx([-100 * 60 / 50])


def test_band_table_slowest_band_in_the_middle():
    # the slowest band is neither the first nor the last code
    low = [600e6, 380e6, 420e6, 500e6]
    high = [700e6, 430e6, 470e6, 560e6]
    table = band_table(low, high)
    assert table.f_min == 380e6
    assert table.slowest_band == 1
    table = band_table(low[::-1], high[::-1])
    assert table.f_min == 380e6
    assert table.slowest_band == 2


def test_band_table_fastest_band_in_the_middle():
    low = [500e6, 640e6, 450e6]
    high = [560e6, 700e6, 505e6]
    assert band_table(low, high).f_max == 700e6
    assert band_table(low[::-1], high[::-1]).f_max == 700e6


def test_band_table_worst_overlap_in_both_orders():
    # overlaps of 20 and 50 MHz over 100 MHz wide bands
    low = [1000e6, 920e6, 870e6]
    high = [1100e6, 1020e6, 970e6]
    assert band_table(low, high).overlap_pct == pytest.approx([20.0, 50.0])
    assert band_table(low, high).overlap_min_pct == pytest.approx(20.0)
    low = [1000e6, 950e6, 870e6]
    high = [1100e6, 1050e6, 970e6]
    assert band_table(low, high).overlap_pct == pytest.approx([50.0, 20.0])
    assert band_table(low, high).overlap_min_pct == pytest.approx(20.0)


def test_band_table_largest_step_in_both_orders():
    assert band_table([660e6, 600e6, 570e6], [800e6, 700e6, 650e6]).band_step_max_pct == pytest.approx(10.0)
    assert band_table([630e6, 600e6, 545.4545e6], [800e6, 700e6, 650e6]).band_step_max_pct == pytest.approx(10.0, rel=1e-5)


def test_band_table_scale_free():
    table = band_table(np.array(LOW) * 2, np.array(HIGH) * 2)
    assert table.overlap_pct == pytest.approx([100 * 5 / 60, 0.0], abs=1e-9)
    assert table.f_min == 800e6


@pytest.mark.parametrize("low, high, message", [
    (LOW, HIGH[:2], "3 bands at the low end"),
    ([500e6], [560e6], "at least two bands"),
    ([], [], "empty"),
    (None, HIGH, "missing"),
    ([500e6, float("nan"), 400e6], HIGH, "not a finite number"),
    ([500e6, -450e6, 400e6], HIGH, "not above zero"),
    ([500e6, 450e6, 400e6], [560e6, 440e6, 450e6], "band 1: the fine code does not raise"),
    (["500e6", "x", "400e6"], HIGH, "not a list of numbers"),
    ([[500e6, 450e6]], [[560e6, 505e6]], "flat list"),
])
def test_band_table_garbled(low, high, message):
    with pytest.raises(ValueError, match=message):
        band_table(low, high)


# converter linearity

def test_linearity_ideal_ramp():
    result = linearity(np.arange(1024) * 0.2e-6)
    assert result.lsb == pytest.approx(0.2e-6)
    assert np.max(np.abs(result.dnl)) < 1e-9
    assert result.min_step_lsb == pytest.approx(1.0)
    assert result.monotonic


def test_linearity_known_steps_both_orders():
    # steps of 1, 1, 1.4, 0.4, 1.2, 1 LSB
    result = linearity(np.cumsum([0, 1, 1, 1.4, 0.4, 1.2, 1]) * 3e-7)
    assert result.lsb == pytest.approx(3e-7)
    assert result.dnl == pytest.approx([0, 0, 0.4, -0.6, 0.2, 0], abs=1e-9)
    assert result.worst_dnl == pytest.approx(-0.6)
    assert result.worst_code == 3
    assert result.min_step_lsb == pytest.approx(0.4)
    # steps of 1, 0.7, 1.6, 0.7, 1, 1 LSB
    result = linearity(np.cumsum([0, 1, 0.7, 1.6, 0.7, 1, 1]) * 3e-7)
    assert result.worst_dnl == pytest.approx(0.6)
    assert result.worst_code == 2
    assert result.min_step_lsb == pytest.approx(0.7)


def test_linearity_step_backwards():
    result = linearity(np.cumsum([0, 1, 1, -0.2, 1.7, 1.5]))
    assert result.min_step_lsb == pytest.approx(-0.2)
    assert result.worst_dnl == pytest.approx(-1.2)
    assert not result.monotonic


def test_linearity_falling_output():
    result = linearity(-np.cumsum([0, 1, 1.3, 0.7, 1]))
    assert result.lsb == pytest.approx(-1.0)
    assert result.dnl == pytest.approx([0, 0.3, -0.3, 0], abs=1e-9)
    assert result.monotonic


@pytest.mark.parametrize("values, message", [
    ([1.0, 2.0], "three codes or more"),
    ([1.0, 2.0, 1.0], "no LSB"),
    ([], "empty"),
    (None, "missing"),
    ([0, 1, float("inf"), 3], "not a finite number"),
    (np.zeros((4, 2)), "flat list"),
])
def test_linearity_garbled(values, message):
    with pytest.raises(ValueError, match=message):
        linearity(values)


# frequency from crossings

def two_phase(time, hertz, phase=0.0):
    return np.sin(2 * np.pi * hertz * time + phase)


def test_frequency_of_a_sine():
    time = np.linspace(0, 20e-9, 20001)
    wave = two_phase(time, 600e6, 0.3)
    assert frequency(time, wave, 1e-9, 19e-9) == pytest.approx(600e6, rel=1e-6)
    assert frequency(time, -wave, 1e-9, 19e-9) == pytest.approx(600e6, rel=1e-6)


def test_frequency_window_too_short():
    time = np.linspace(0, 20e-9, 20001)
    with pytest.raises(ValueError, match="at least 3 needed"):
        frequency(time, two_phase(time, 600e6), 1e-9, 3e-9)


@pytest.mark.parametrize("start, stop, message", [(5e-9, 5e-9, "empty"), (-1e-9, 5e-9, "does not lie inside"), (1e-9, 30e-9, "does not lie inside")])
def test_frequency_bad_window(start, stop, message):
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(ValueError, match=message):
        frequency(time, two_phase(time, 600e6), start, stop)


def test_segment_frequencies_follow_the_code():
    # 500, 700 and 400 MHz for 20 ns each, phase continuous
    time = np.linspace(0, 60e-9, 60001)
    rates = np.select([time < 20e-9, time < 40e-9], [500e6, 700e6], 400e6)
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(rates[1:] * np.diff(time))])
    found = segment_frequencies(time, np.sin(phase + 0.1), [0, 20e-9, 40e-9, 60e-9])
    assert found == pytest.approx([500e6, 700e6, 400e6], rel=1e-5)


def test_segment_frequencies_too_few_cycles():
    time = np.linspace(0, 20e-9, 20001)
    with pytest.raises(ValueError, match="segment 1 .* holds"):
        segment_frequencies(time, two_phase(time, 600e6), [0, 12e-9, 16e-9])


@pytest.mark.parametrize("bounds, message", [([0, 10e-9, 5e-9], "increasing"), ([0], "two or more"), ([0, 30e-9], "do not lie inside")])
def test_segment_frequencies_bad_bounds(bounds, message):
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(ValueError, match=message):
        segment_frequencies(time, two_phase(time, 600e6), bounds)


# settling

def relaxation(kick):
    time = np.linspace(0, 10e-6, 100001)
    values = 5.0 + np.where(time >= 2e-6, kick * np.exp(-(time - 2e-6) / 0.5e-6), 0.0)
    return time, values


@pytest.mark.parametrize("kick", [0.1, -0.1])
def test_settling_of_an_exponential(kick):
    time, values = relaxation(kick)
    # 0.1 decays to 0.001 after 0.5 us * ln(100)
    assert settling_time(time, values, 2e-6, 0.001) == pytest.approx(0.5e-6 * math.log(100), abs=2e-10)
    assert settling_time(time, values, 2e-6, 0.001, final=5.0) == pytest.approx(0.5e-6 * math.log(100), abs=2e-10)


def test_settling_never_left():
    time, values = relaxation(0.0005)
    assert settling_time(time, values, 2e-6, 0.001) == 0.0


def test_settling_not_reached():
    time, values = relaxation(0.1)
    with pytest.raises(ValueError, match="end of the run"):
        settling_time(time, values, 2e-6, 0.001, final=4.0)


@pytest.mark.parametrize("start, tolerance, message", [(2e-6, 0, "above zero"), (20e-6, 0.001, "does not lie inside")])
def test_settling_bad_arguments(start, tolerance, message):
    time, values = relaxation(0.1)
    with pytest.raises(ValueError, match=message):
        settling_time(time, values, start, tolerance)


def test_settling_length_mismatch():
    time, values = relaxation(0.1)
    with pytest.raises(ValueError, match="time points"):
        settling_time(time, values[:-1], 2e-6, 0.001)


# frequency against current

def test_sensitivity_known_exponent():
    assert sensitivity(100e6, 100e6 * 1.1 ** 0.8, 1e-3, 1.1e-3) == pytest.approx(0.8)
    assert sensitivity(100e6 * 1.1 ** 0.8, 100e6, 1.1e-3, 1e-3) == pytest.approx(0.8)
    assert sensitivity(100e6, 100e6 * 1.1 ** -0.5, 1e-3, 1.1e-3) == pytest.approx(-0.5)


@pytest.mark.parametrize("values, message", [((1e8, 1.1e8, 1e-3, 1e-3), "equal"), ((1e8, -1e8, 1e-3, 2e-3), "positive"), ((1e8, float("nan"), 1e-3, 2e-3), "positive")])
def test_sensitivity_garbled(values, message):
    with pytest.raises(ValueError, match=message):
        sensitivity(*values)
