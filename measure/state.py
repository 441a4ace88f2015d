import pathlib
import re

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\.ic\s+v\(([^()\s]+)\)\s*=\s*({NUMBER})\s*$", re.I)


def read_node_voltages(path):
    """Node voltages that ngspice's wrnodev wrote, as {node: volts} in the file's order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such node voltage file")
    voltages = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"{path}, line {number}: not a .ic line of one node voltage: {line.strip()!r}")
        node, value = match.group(1).lower(), float(match.group(2))
        if node in voltages:
            raise ValueError(f"{path}, line {number}: node {node} appears twice")
        voltages[node] = value
    if not voltages:
        raise ValueError(f"{path}: no node voltages")
    return voltages


def running_start(voltages, within, exclude=(), levels=None):
    """(node, volts) pairs to start a run from saved voltages.

    Only nodes under the instance prefix within are kept, and nodes under any prefix in
    exclude are left to the operating point. levels replaces the saved voltage of a node,
    also of an excluded one.
    """
    levels = {node.lower(): value for node, value in (levels or {}).items()}
    kept = {node: value for node, value in voltages.items()
            if node.startswith(within) and not any(node.startswith(prefix) for prefix in exclude)}
    if not kept:
        raise ValueError(f"no saved node lies under {within}")
    missing = [node for node in levels if node not in voltages]
    if missing:
        raise ValueError(f"the saved voltages hold no node {missing[0]}")
    return list((kept | levels).items())


def ripple(time, values, period):
    """The last sample's distance from the time average over the last period."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if len(time) != len(values) or len(time) < 3:
        raise ValueError(f"{len(time)} times and {len(values)} values, at least three of each needed")
    if not np.all(np.diff(time) > 0):
        raise ValueError("the times do not increase")
    if not period > 0 or time[-1] - period < time[0]:
        raise ValueError(f"a period of {period:.4g} s does not fit in the record")
    start = time[-1] - period
    inside = time > start
    window = np.concatenate([[start], time[inside]])
    level = np.concatenate([[np.interp(start, time, values)], values[inside]])
    return float(values[-1] - np.trapezoid(level, window) / period)
