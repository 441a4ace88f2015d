import math
import re
from dataclasses import dataclass

import numpy as np

from measure.edges import check_samples, differential_crossings

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass
class Flip:
    """Input crossing time at which a sampler's decision changes, with the pair of trials around it."""

    time: float
    before: float
    after: float

    @property
    def width(self):
        return self.after - self.before


def flip_point(trials, before):
    """Flip from (crossing time, decision) trials, where decision `before` is expected for early crossings.

    The flip lies midway between the latest crossing that gave `before` and the
    earliest that gave the other decision, and every trial on one side must agree.
    A decision of 2 marks a trial whose latch had not resolved, which happens only
    at the flip itself, so such trials must lie between the two sides and give
    the flip as their mean.
    """
    if before not in (0, 1):
        raise ValueError(f"decision before the flip must be 0 or 1, not {before!r}")
    trials = [check_trial(trial) for trial in trials]
    if not trials:
        raise ValueError("no trials")
    early = [time for time, decision in trials if decision == before]
    late = [time for time, decision in trials if decision == 1 - before]
    unresolved = [time for time, decision in trials if decision == 2]
    if early and late and max(early) >= min(late):
        raise ValueError(f"decisions are not monotonic in time: {before} at {max(early):.4g} after the other at {min(late):.4g}")
    if unresolved:
        lowest = max(early) if early else -math.inf
        highest = min(late) if late else math.inf
        if min(unresolved) < lowest or max(unresolved) > highest:
            raise ValueError(f"decisions are not monotonic in time: unresolved trials outside {lowest:.4g} to {highest:.4g}")
        time = sum(unresolved) / len(unresolved)
        return Flip(time=time, before=max(early) if early else time, after=min(late) if late else time)
    if not early or not late:
        seen = "only early decisions" if not late else "only late decisions"
        raise ValueError(f"flip not bracketed: {seen} from {min(t for t, _ in trials):.4g} to {max(t for t, _ in trials):.4g}")
    return Flip(time=(max(early) + min(late)) / 2, before=max(early), after=min(late))


def check_trial(trial):
    try:
        time, decision = trial
    except (TypeError, ValueError):
        raise ValueError(f"trial {trial!r} is not a (time, decision) pair") from None
    if not isinstance(time, (int, float)) or not math.isfinite(time):
        raise ValueError(f"trial time {time!r} is not a finite number")
    if decision not in (0, 1, 2):
        raise ValueError(f"trial decision {decision!r} is not 0, 1 or 2 (unresolved)")
    return float(time), int(decision)


def read_trials(text, name):
    """Trials printed by a bench as lines 'NAME = TIME DECISION'.

    A line that names the search but does not hold a number and a decision of 0, 1 or 2 is an error.
    """
    trials = []
    for line in text.splitlines():
        match = re.match(rf"\s*{re.escape(name)}\s*=(.*)$", line)
        if not match:
            continue
        fields = match.group(1).split()
        if len(fields) != 2 or not re.fullmatch(NUMBER, fields[0]) or fields[1] not in ("0", "1", "2"):
            raise ValueError(f"garbled trial line for {name}: {line.strip()!r}")
        trials.append((float(fields[0]), int(fields[1])))
    if not trials:
        raise ValueError(f"no trials named {name}")
    return trials


def read_charges(text, name):
    """Runs printed by a bench as lines 'NAME = TIME CHARGE'.

    A line that names the search but does not hold two numbers is an error.
    """
    points = []
    for line in text.splitlines():
        match = re.match(rf"\s*{re.escape(name)}\s*=(.*)$", line)
        if not match:
            continue
        fields = match.group(1).split()
        if len(fields) != 2 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise ValueError(f"garbled charge line for {name}: {line.strip()!r}")
        points.append((float(fields[0]), float(fields[1])))
    if not points:
        raise ValueError(f"no runs named {name}")
    return points


def null_point(points):
    """Input crossing time at which the injector's net charge changes sign, from (time, charge) points.

    The charge must change sign once along the sorted times. The null is taken on the line
    through the two points on either side of the change that lie closest to it.
    """
    points = sorted(check_point(point) for point in points)
    if len(points) < 2:
        raise ValueError(f"{len(points)} points, at least 2 are needed")
    times = [time for time, _ in points]
    if len(set(times)) != len(times):
        raise ValueError("two runs at the same input crossing")
    for time, charge in points:
        if charge == 0:
            return time
    signs = [charge > 0 for _, charge in points]
    changes = [index for index in range(len(signs) - 1) if signs[index] != signs[index + 1]]
    if not changes:
        raise ValueError(f"null not bracketed: the charge keeps its sign from {times[0]:.4g} to {times[-1]:.4g}")
    if len(changes) > 1:
        raise ValueError(f"the charge changes sign {len(changes)} times from {times[0]:.4g} to {times[-1]:.4g}")
    (early, early_charge), (late, late_charge) = points[changes[0]], points[changes[0] + 1]
    return early - early_charge * (late - early) / (late_charge - early_charge)


def check_point(point):
    try:
        time, charge = point
    except (TypeError, ValueError):
        raise ValueError(f"point {point!r} is not a (time, charge) pair") from None
    for value in (time, charge):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"point value {value!r} is not a finite number")
    return float(time), float(charge)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"value {value!r} is not a finite number")
    return max(values, key=abs)


def offset_from_null(flips, nulls):
    """Worst of flip minus null, each flip against the null of its own input sense ({sense: time})."""
    if set(flips) != set(nulls):
        raise ValueError(f"flips for {sorted(flips)} and nulls for {sorted(nulls)}")
    return worst(flips[sense] - nulls[sense] for sense in sorted(flips))


@dataclass
class RingCrossing:
    """Rising crossings of a differential pair: their rate, level, slope and the pair's swing."""

    frequency: float
    level: float
    slope: float
    swing: float


def ring_crossing(time, positive, negative):
    """Mean level (V) and slope of positive - negative (V/s) where positive rises through negative.

    The slope is taken between the two samples around each crossing, so the
    samples must be close enough for the pair to be straight between them.
    """
    time = check_samples(time, "time")
    positive = check_samples(positive, "positive")
    negative = check_samples(negative, "negative")
    if not len(time) == len(positive) == len(negative):
        raise ValueError(f"{len(time)} time points for {len(positive)} and {len(negative)} samples")
    times = differential_crossings(time, positive, negative, "rise")
    if len(times) < 2:
        raise ValueError(f"{len(times)} rising crossings, at least 2 are needed")
    index = np.searchsorted(time, times) - 1
    difference = positive - negative
    slope = (difference[index + 1] - difference[index]) / (time[index + 1] - time[index])
    share = (times - time[index]) / (time[index + 1] - time[index])
    common = (positive + negative) / 2
    level = common[index] + share * (common[index + 1] - common[index])
    return RingCrossing(
        frequency=(len(times) - 1) / (times[-1] - times[0]),
        level=float(np.mean(level)),
        slope=float(np.mean(slope)),
        swing=float(np.max(positive) - np.min(positive)),
    )
