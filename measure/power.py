import numpy as np

from measure.edges import check_samples


def average_power(time, current, voltage, start=None, stop=None):
    """Mean power delivered by a supply between start and stop, in watts.

    current is the supply's branch current as ngspice gives it, positive into
    its positive terminal, so a source that delivers power carries a negative
    current.  voltage is the supply's value or its waveform.  The mean is over
    time, not over samples, since the simulator's steps are uneven.
    """
    time = check_samples(time, "time")
    current = check_samples(current, "current")
    if len(current) != len(time):
        raise ValueError(f"{len(current)} current samples for {len(time)} time points")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    if np.ndim(voltage) == 0:
        if not np.isfinite(float(voltage)):
            raise ValueError(f"voltage {voltage} must be finite")
        voltage = np.full(len(time), float(voltage))
    else:
        voltage = check_samples(voltage, "voltage")
        if len(voltage) != len(time):
            raise ValueError(f"{len(voltage)} voltage samples for {len(time)} time points")

    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:.6g} to {stop:.6g} s does not lie inside the run ({time[0]:.6g} to {time[-1]:.6g} s)")

    # trapezoid over the window, with its ends interpolated
    power = -voltage * current
    inside = (time > start) & (time < stop)
    points = np.r_[start, time[inside], stop]
    values = np.r_[np.interp(start, time, power), power[inside], np.interp(stop, time, power)]
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (stop - start))
