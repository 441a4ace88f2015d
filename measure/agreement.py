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
