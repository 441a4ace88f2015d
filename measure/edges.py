from dataclasses import dataclass

import numpy as np

DIRECTIONS = ("rise", "fall", "both")


def crossings(time, values, level, direction="rise", hysteresis=0.0):
    """Times at which values cross level, interpolated linearly between samples.

    With hysteresis above zero, a crossing counts only once the signal has left
    the band level +- hysteresis/2 on the far side, and its time is that of the
    last pass through level before it did.
    """
    time = check_samples(time, "time")
    values = check_samples(values, "values")
    if len(values) != len(time):
        raise ValueError(f"{len(values)} values for {len(time)} time points")
    if np.any(np.diff(time) < 0):
        index = int(np.argmax(np.diff(time) < 0))
        raise ValueError(f"time axis runs backwards after sample {index} ({time[index]:.6g} s)")
    if direction not in DIRECTIONS:
        raise ValueError(f"direction {direction!r} is none of {', '.join(DIRECTIONS)}")
    level = float(level)
    hysteresis = float(hysteresis)
    if not np.isfinite(level) or not np.isfinite(hysteresis) or hysteresis < 0:
        raise ValueError(f"level {level} and hysteresis {hysteresis} must be finite, hysteresis not negative")

    # state outside the band, held through it
    upper = level + hysteresis / 2
    lower = level - hysteresis / 2
    state = np.where(values >= upper, 1, np.where(values < lower, 0, -1))
    known = np.flatnonzero(state >= 0)
    if len(known) < 2:
        return np.empty(0)
    switched = known[1:][np.diff(state[known]) != 0]

    # last pass through the level before each switch
    below = values < level
    rising = np.flatnonzero(below[:-1] & ~below[1:])
    falling = np.flatnonzero(~below[:-1] & below[1:])
    found = []
    if direction in ("rise", "both"):
        entered = switched[state[switched] == 1]
        found.append(rising[np.searchsorted(rising, entered) - 1])
    if direction in ("fall", "both"):
        entered = switched[state[switched] == 0]
        found.append(falling[np.searchsorted(falling, entered) - 1])
    index = np.sort(np.concatenate(found))

    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def differential_crossings(time, positive, negative, direction="rise", hysteresis=0.0):
    """Times at which positive - negative crosses zero, rising when positive goes above negative."""
    positive = check_samples(positive, "positive")
    negative = check_samples(negative, "negative")
    if len(positive) != len(negative):
        raise ValueError(f"differential pair has {len(positive)} and {len(negative)} samples")
    return crossings(time, positive - negative, 0.0, direction, hysteresis)


@dataclass(frozen=True)
class Skew:
    mean: float
    worst: float
    pairs: int


def skew(early, late, period=None):
    """Time of each late edge minus that of the nearest early edge, in seconds.

    Pairs further apart than half a period are dropped, the period being the
    median spacing of the early edges unless given.  worst is the difference of
    largest magnitude with its sign kept, so a positive value means late lags early.
    """
    early = check_edges(early, "early")
    late = check_edges(late, "late")
    if period is None:
        if len(early) < 2:
            raise ValueError("the period cannot be taken from fewer than 2 early edges")
        period = float(np.median(np.diff(early)))
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"period {period} must be positive")

    # nearest early edge
    after = np.searchsorted(early, late)
    before = np.clip(after - 1, 0, len(early) - 1)
    after = np.clip(after, 0, len(early) - 1)
    nearest = np.where(np.abs(late - early[before]) <= np.abs(late - early[after]), before, after)
    difference = late - early[nearest]
    difference = difference[np.abs(difference) < period / 2]
    if len(difference) == 0:
        raise ValueError(f"no late edge lies within half a period ({period / 2:.6g} s) of an early edge")

    worst = difference[np.argmax(np.abs(difference))]
    return Skew(float(np.mean(difference)), float(worst), len(difference))


def high_time_error(rises, falls, period):
    """Mean high time of a clock minus half its period, in seconds.

    Each rising edge is paired with the first falling edge after it and before
    the next rising edge; a rising edge without one (the last, usually) is left
    out.  A positive error means that the clock stays high too long.
    """
    rises = check_edges(rises, "rises")
    falls = check_edges(falls, "falls")
    period = float(period)
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"period {period} must be positive")

    # first fall after each rise, before the next rise
    index = np.searchsorted(falls, rises, side="right")
    limit = np.r_[rises[1:], np.inf]
    paired = (index < len(falls)) & (falls[np.minimum(index, len(falls) - 1)] < limit)
    if not np.any(paired):
        raise ValueError("no falling edge follows a rising edge within its period")
    highs = falls[index[paired]] - rises[paired]
    if np.any(highs > period):
        raise ValueError(f"a high time of {np.max(highs):.6g} s is longer than the period {period:.6g} s")
    return float(np.mean(highs) - period / 2)


def pulse_areas(time, values, centres, half_width):
    """Time integral of values over centre +- half_width for each centre, by the trapezoid rule.

    The samples are taken as the simulator's own points, so the areas are what
    a capacitor fed by the same waveform integrated.
    """
    time = check_samples(time, "time")
    values = check_samples(values, "values")
    if len(values) != len(time):
        raise ValueError(f"{len(values)} values for {len(time)} time points")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    centres = check_samples(centres, "centres")
    half_width = float(half_width)
    if not np.isfinite(half_width) or half_width <= 0:
        raise ValueError(f"half width {half_width} must be positive")
    if centres.min() - half_width < time[0] or centres.max() + half_width > time[-1]:
        raise ValueError("a window reaches beyond the samples")

    areas = []
    for centre in centres:
        start, stop = centre - half_width, centre + half_width
        inside = (time > start) & (time < stop)
        points = np.r_[start, time[inside], stop]
        levels = np.r_[np.interp(start, time, values), values[inside], np.interp(stop, time, values)]
        areas.append(np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2))
    return np.array(areas)


def check_samples(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        index = int(np.argmax(~np.isfinite(array)))
        raise ValueError(f"{name} holds {array[index]} at sample {index}")
    return array


def check_edges(values, name):
    array = check_samples(values, name)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} edge times must be strictly increasing")
    return array
