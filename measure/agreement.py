import re
from dataclasses import dataclass

import numpy as np

from measure.edges import check_edges, check_samples

KINDS = ("rise", "fall")
EDGE_LINE = re.compile(r"^edge\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


@dataclass(frozen=True)
class StepResponse:
    baseline: dict
    kinds: tuple
    times: np.ndarray
    values: np.ndarray


@dataclass(frozen=True)
class Decay:
    beta_rise: float
    beta_fall: float
    beta: float
    pairs: int


@dataclass(frozen=True)
class Agreement:
    error_pct: float
    worst_edge: int
    differences: np.ndarray


def _check_kinds(kinds, count):
    kinds = tuple(kinds)
    if len(kinds) != count:
        raise ValueError(f"{len(kinds)} edge kinds for {count} edges")
    if unknown := sorted({kind for kind in kinds if kind not in KINDS}, key=str):
        raise ValueError(f"edge kinds {unknown} are neither rise nor fall")
    return kinds


def step_response(times, offsets, kinds, step_time, settled, after):
    """Ring phase offsets from the first injection edge at or after step_time, less their lock phase.

    The lock phase is taken for each edge kind apart, as the mean offset of the last `settled`
    edges of that kind before step_time, since the rising and falling injection edges hold the
    ring at different points.  `after` edges are kept.
    """
    times = check_edges(times, "times")
    offsets = check_samples(offsets, "offsets")
    if len(offsets) != len(times):
        raise ValueError(f"{len(offsets)} offsets for {len(times)} edge times")
    kinds = _check_kinds(kinds, len(times))
    for name, value in (("settled", settled), ("after", after)):
        if isinstance(value, bool) or int(value) != value or value < 1:
            raise ValueError(f"{name} = {value} must be a whole number of at least 1")
    step_time = float(step_time)
    if not np.isfinite(step_time):
        raise ValueError(f"step time {step_time} must be finite")

    first = int(np.searchsorted(times, step_time))
    baseline = {}
    for kind in KINDS:
        earlier = [index for index in range(first) if kinds[index] == kind]
        if len(earlier) < settled:
            raise ValueError(f"{len(earlier)} {kind} edges before the step at {step_time:.6g} s, {int(settled)} needed")
        baseline[kind] = float(np.mean(offsets[earlier[-int(settled):]]))
    if len(times) - first < after:
        raise ValueError(f"{len(times) - first} edges after the step at {step_time:.6g} s, {int(after)} needed")
    kept = slice(first, first + int(after))
    values = np.array([offset - baseline[kind] for offset, kind in zip(offsets[kept], kinds[kept])])
    return StepResponse(baseline, kinds[kept], times[kept], values)


def paired_response(stepped, unstepped, step_time, after, tolerance):
    """The stepped run's ring offsets less the unstepped run's, edge by edge, from the first edge at or after step_time.

    Each run is (times, offsets, kinds).  Both start from the same state, so every edge before
    the step must match in time and offset within tolerance; whatever drift the two share then
    cancels.  baseline holds the unstepped run's mean offset of each edge kind over the kept edges.
    """
    runs = []
    for name, run in (("stepped", stepped), ("unstepped", unstepped)):
        if len(run) != 3:
            raise ValueError(f"the {name} run must be (times, offsets, kinds)")
        times = check_edges(run[0], f"{name} times")
        offsets = check_samples(run[1], f"{name} offsets")
        if len(offsets) != len(times):
            raise ValueError(f"{len(offsets)} {name} offsets for {len(times)} edge times")
        runs.append((times, offsets, _check_kinds(run[2], len(times))))
    (times, offsets, kinds), (other_times, other_offsets, other_kinds) = runs
    if isinstance(after, bool) or int(after) != after or after < 1:
        raise ValueError(f"after = {after} must be a whole number of at least 1")
    step_time, tolerance = float(step_time), float(tolerance)
    if not np.isfinite(step_time):
        raise ValueError(f"step time {step_time} must be finite")
    if not np.isfinite(tolerance) or tolerance < 0:
        raise ValueError(f"tolerance {tolerance} must be zero or positive")

    first = int(np.searchsorted(times, step_time))
    end = first + int(after)
    if first < 1:
        raise ValueError(f"no edge before the step at {step_time:.6g} s")
    for name, count in (("stepped", len(times)), ("unstepped", len(other_times))):
        if count < end:
            raise ValueError(f"the {name} run holds {count - first} edges from the step on, {int(after)} needed")
    if kinds[:end] != other_kinds[:end]:
        raise ValueError("the two runs' edge kinds differ")
    moved = max(float(np.max(np.abs(times[:first] - other_times[:first]))),
                float(np.max(np.abs(offsets[:first] - other_offsets[:first]))))
    if moved > tolerance:
        raise ValueError(f"the runs part {moved:.3g} s before the step, more than {tolerance:.3g} s")

    kept = slice(first, end)
    values = offsets[kept] - other_offsets[kept]
    held = other_offsets[kept]
    baseline = {kind: float(np.mean([offset for offset, edge_kind in zip(held, kinds[kept]) if edge_kind == kind]))
                for kind in KINDS if kind in kinds[kept]}
    return StepResponse(baseline, kinds[kept], times[kept], values)


def decay(response, floor, ceiling):
    """Realignment factor of each edge kind implied by a step response, 1 less the mean of r[k+1] / r[k].

    A pair counts only where |r[k]| lies between floor and ceiling, so that neither the tail's
    residue nor the limited correction of a large error sets the factor.  Each pair weighs the same.
    """
    if not isinstance(response, StepResponse):
        raise ValueError("no step response given")
    values = check_samples(response.values, "response")
    kinds = _check_kinds(response.kinds, len(values))
    floor, ceiling = float(floor), float(ceiling)
    if not np.isfinite(floor) or floor <= 0:
        raise ValueError(f"floor {floor} must be positive")
    if not np.isfinite(ceiling) or ceiling <= floor:
        raise ValueError(f"ceiling {ceiling} must lie above the floor {floor}")

    ratios = {kind: [] for kind in KINDS}
    for now, later, kind in zip(values, values[1:], kinds):
        if floor <= abs(now) <= ceiling:
            ratios[kind].append(later / now)
    if missing := [kind for kind in KINDS if not ratios[kind]]:
        raise ValueError(f"no {' or '.join(missing)} edge with a response between {floor:.3g} and {ceiling:.3g} s "
                         "and an edge after it")
    every = ratios["rise"] + ratios["fall"]
    return Decay(1 - float(np.mean(ratios["rise"])), 1 - float(np.mean(ratios["fall"])), 1 - float(np.mean(every)),
                 len(every))


def agreement(first, second, step):
    """Largest difference between two responses to the same phase step, in percent of the step.

    The responses are compared edge for edge, so they must hold the same edge kinds in the same
    order.  worst_edge counts from the first edge after the step.
    """
    step = float(step)
    if not np.isfinite(step) or step == 0:
        raise ValueError(f"step {step} must be finite and not zero")
    for name, response in (("first", first), ("second", second)):
        if not isinstance(response, StepResponse) or len(response.values) == 0:
            raise ValueError(f"the {name} response holds no edges")
    if first.kinds != second.kinds:
        raise ValueError(f"the responses' edges differ: {' '.join(first.kinds)} against {' '.join(second.kinds)}")
    differences = np.asarray(first.values) - np.asarray(second.values)
    worst = int(np.argmax(np.abs(differences)))
    return Agreement(float(abs(differences[worst]) / abs(step) * 100), worst, differences)


def read_edges(text, source="the model's output"):
    """Edge lines "edge TIME_NS rise|fall OFFSET_PS FINE" as times (s), offsets (s), kinds and fine codes."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("edge"):
            continue
        match = EDGE_LINE.match(line)
        if not match:
            raise ValueError(f"{source}, line {number}: {line!r} is not an edge line")
        time, kind, offset, fine = match.groups()
        if kind not in KINDS:
            raise ValueError(f"{source}, line {number}: edge kind {kind!r} is neither rise nor fall")
        try:
            row = (float(time) * 1e-9, float(offset) * 1e-12, kind, int(fine))
        except ValueError:
            raise ValueError(f"{source}, line {number}: {line!r} holds a value that is not a number") from None
        if not (np.isfinite(row[0]) and np.isfinite(row[1])):
            raise ValueError(f"{source}, line {number}: {line!r} holds a value that is not finite")
        rows.append(row)
    if not rows:
        raise ValueError(f"{source} holds no edge lines")
    times, offsets, kinds, fines = zip(*rows)
    return np.array(times), np.array(offsets), kinds, np.array(fines)


def joined_record(earlier, later, at):
    """One record from a run that ended at `at` and a run that went on from its state with time from 0.

    Each record is {vector: array} with a "time" vector. The later run's times are moved by `at`,
    and the earlier run's samples from `at` on are dropped. Both must hold the same vectors.
    """
    at = float(at)
    if not np.isfinite(at) or at <= 0:
        raise ValueError(f"the joining instant {at} must be finite and positive")
    for name, record in (("earlier", earlier), ("later", later)):
        if "time" not in record:
            raise ValueError(f"the {name} record holds no time vector")
        times = np.asarray(record["time"], dtype=float)
        if len(times) < 2 or not np.all(np.diff(times) > 0):
            raise ValueError(f"the {name} record's times do not increase")
        if any(len(record[vector]) != len(times) for vector in record):
            raise ValueError(f"the {name} record's vectors differ in length")
    if set(earlier) != set(later):
        different = sorted(set(earlier) ^ set(later))
        raise ValueError(f"vector {different[0]} is in one record only")
    if abs(earlier["time"][-1] - at) > 1e-15:
        raise ValueError(f"the earlier run ends at {earlier['time'][-1]:.6g} s, not at {at:.6g} s")
    if abs(later["time"][0]) > 1e-15:
        raise ValueError(f"the later run starts at {later['time'][0]:.6g} s, not at 0")

    kept = np.asarray(earlier["time"]) < at
    joined = {vector: np.concatenate([np.asarray(earlier[vector])[kept], np.asarray(later[vector])])
              for vector in earlier}
    joined["time"] = np.concatenate([np.asarray(earlier["time"])[kept], np.asarray(later["time"]) + at])
    return joined
