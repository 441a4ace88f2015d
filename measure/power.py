import numpy as np

from measure.edges import check_samples


def _window_mean(time, values, start, stop, name):
    """Time-weighted mean of values between start and stop, with the window's ends interpolated."""
    values = check_samples(values, name)
    if len(values) != len(time):
        raise ValueError(f"{len(values)} {name} samples for {len(time)} time points")
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:.6g} to {stop:.6g} s does not lie inside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    points = np.r_[start, time[inside], stop]
    samples = np.r_[np.interp(start, time, values), values[inside], np.interp(stop, time, values)]
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def _check_time(time):
    time = check_samples(time, "time")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    return time


def average_power(time, current, voltage, start=None, stop=None):
    """Mean power delivered by a supply between start and stop, in watts.

    current is the supply's branch current as ngspice gives it, positive into
    its positive terminal, so a source that delivers power carries a negative
    current.  voltage is the supply's value or its waveform.  The mean is over
    time, not over samples, since the simulator's steps are uneven.
    """
    time = _check_time(time)
    current = check_samples(current, "current")
    if len(current) != len(time):
        raise ValueError(f"{len(current)} current samples for {len(time)} time points")
    if np.ndim(voltage) == 0:
        if not np.isfinite(float(voltage)):
            raise ValueError(f"voltage {voltage} must be finite")
        voltage = np.full(len(time), float(voltage))
    else:
        voltage = check_samples(voltage, "voltage")
        if len(voltage) != len(time):
            raise ValueError(f"{len(voltage)} voltage samples for {len(time)} time points")
    return _window_mean(time, -voltage * current, start, stop, "power")


def average_current(time, current, start=None, stop=None):
    """Time-weighted mean of a current between start and stop, in amperes, with its sign kept."""
    time = _check_time(time)
    return _window_mean(time, current, start, stop, "current")


def block_power(time, total, blocks, voltage, start=None, stop=None):
    """Power of each block from its own sense source, and what the blocks leave of the supply's total.

    total is the branch current of the one supply and blocks maps each block's
    name to the branch current of its sense source.  A sense source has its
    positive terminal on the block's side, so a block that draws current reads
    negative, as the supply does.  Returns ({block: watts},
    unattributed watts), the latter being the total less the sum of the blocks.
    """
    if not blocks:
        raise ValueError("no block to attribute the supply's power to")
    powers = {}
    for name, current in blocks.items():
        try:
            powers[name] = average_power(time, current, voltage, start, stop)
        except ValueError as error:
            raise ValueError(f"block {name}: {error}") from None
    whole = average_power(time, total, voltage, start, stop)
    return powers, whole - sum(powers.values())
