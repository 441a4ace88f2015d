import numpy as np
import pytest

from measure import average_current, average_power, block_power


def test_constant_current():
    time = np.linspace(0, 1e-6, 101)
    assert average_power(time, np.full(101, -1e-3), 1.2) == pytest.approx(1.2e-3, rel=1e-12)


def test_sign_of_a_sinking_supply():
    time = np.linspace(0, 1e-6, 101)
    assert average_power(time, np.full(101, 0.5e-3), 1.2) == pytest.approx(-0.6e-3, rel=1e-12)


def test_uneven_steps_weighted_by_time():
    # 1 ns at 10 mA sampled densely, then 9 ns at 1 mA sampled sparsely: 1.9 mA on average
    time = np.r_[np.linspace(0, 1e-9, 101), np.linspace(1.001e-9, 10e-9, 4)]
    current = np.where(time <= 1e-9, -10e-3, -1e-3)
    assert average_power(time, current, 1.0) == pytest.approx(1.9e-3, rel=2e-3)


@pytest.mark.parametrize("start, stop, expected", [(0, 5e-9, 2e-3), (5e-9, 10e-9, 1e-3), (2.5e-9, 7.5e-9, 1.5e-3)])
def test_window(start, stop, expected):
    time = np.array([0, 5e-9 - 1e-15, 5e-9, 10e-9])
    current = np.array([-2e-3, -2e-3, -1e-3, -1e-3])
    assert average_power(time, current, 1.0, start, stop) == pytest.approx(expected, rel=1e-6)


def test_supply_waveform():
    time = np.linspace(0, 1e-6, 1001)
    voltage = np.where(time < 0.5e-6, 1.0, 1.2)
    assert average_power(time, np.full(1001, -1e-3), voltage) == pytest.approx(1.1e-3, rel=2e-3)


def test_bad_inputs():
    time = np.linspace(0, 1e-6, 11)
    current = np.full(11, -1e-3)
    with pytest.raises(ValueError, match="time must be a non-empty list of numbers"):
        average_power([], [], 1.2)
    with pytest.raises(ValueError, match="10 current samples for 11 time points"):
        average_power(time, current[1:], 1.2)
    with pytest.raises(ValueError, match="current holds nan at sample 3"):
        average_power(time, np.where(np.arange(11) == 3, np.nan, current), 1.2)
    with pytest.raises(ValueError, match="time must be strictly increasing"):
        average_power(time[::-1], current, 1.2)
    with pytest.raises(ValueError, match="voltage nan must be finite"):
        average_power(time, current, np.nan)
    with pytest.raises(ValueError, match="5 voltage samples for 11 time points"):
        average_power(time, current, np.ones(5))
    with pytest.raises(ValueError, match="does not lie inside the run"):
        average_power(time, current, 1.2, start=0.5e-6, stop=2e-6)
    with pytest.raises(ValueError, match="does not lie inside the run"):
        average_power(time, current, 1.2, start=0.6e-6, stop=0.5e-6)


def test_average_current_keeps_its_sign():
    time = np.r_[np.linspace(0, 1e-9, 101), np.linspace(1.001e-9, 10e-9, 4)]
    current = np.where(time <= 1e-9, 10e-6, 100e-6)
    assert average_current(time, current) == pytest.approx(91e-6, rel=2e-3)
    assert average_current(time, -current, 1.001e-9, 10e-9) == pytest.approx(-100e-6, rel=1e-9)


def test_average_current_bad_inputs():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match="10 current samples for 11 time points"):
        average_current(time, np.ones(10))
    with pytest.raises(ValueError, match="current holds nan at sample 0"):
        average_current(time, np.r_[np.nan, np.ones(10)])
    with pytest.raises(ValueError, match="time must be strictly increasing"):
        average_current(time[::-1], np.ones(11))


def blocks_run():
    time = np.linspace(0, 100e-9, 1001)
    # a ring that draws 1 mA, a buffer that draws 0.4 mA only in the second half
    ring = np.full(len(time), -1e-3)
    buffer = np.where(time < 50e-9, 0.0, -0.4e-3)
    return time, ring, buffer


def test_block_power_attributes_every_block():
    time, ring, buffer = blocks_run()
    powers, left = block_power(time, ring + buffer, {"ring": ring, "buffer": buffer}, 1.2, 50e-9, 100e-9)
    assert powers["ring"] == pytest.approx(1.2e-3, rel=1e-9)
    assert powers["buffer"] == pytest.approx(0.48e-3, rel=1e-9)
    assert left == pytest.approx(0.0, abs=1e-12)


def test_block_power_leaves_what_no_sense_carries():
    time, ring, buffer = blocks_run()
    powers, left = block_power(time, ring + buffer, {"ring": ring}, 1.2, 50e-9, 100e-9)
    assert left == pytest.approx(0.48e-3, rel=1e-9)
    # a sense wired the other way round reads negative and leaves twice the block
    powers, left = block_power(time, ring + buffer, {"ring": ring, "buffer": -buffer}, 1.2, 50e-9, 100e-9)
    assert powers["buffer"] == pytest.approx(-0.48e-3, rel=1e-9)
    assert left == pytest.approx(0.96e-3, rel=1e-9)


def test_block_power_bad_inputs():
    time, ring, buffer = blocks_run()
    with pytest.raises(ValueError, match="no block"):
        block_power(time, ring, {}, 1.2)
    with pytest.raises(ValueError, match="block buffer: current holds nan at sample 3"):
        block_power(time, ring + buffer, {"ring": ring, "buffer": np.where(np.arange(len(time)) == 3, np.nan, buffer)}, 1.2)
    with pytest.raises(ValueError, match="block ring: 1000 current samples for 1001 time points"):
        block_power(time, ring, {"ring": ring[1:]}, 1.2)
