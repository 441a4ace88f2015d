"""ngspice runs for the command benches, inside the folder and corner that signoff gives."""

import os
import pathlib
import re
import resource
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|unable to open", re.I | re.M)


class SimulationError(RuntimeError):
    pass


class Figures(dict):
    """Printed figures of one run, with the CPU seconds that its ngspice took."""

    cpu_seconds = 0.0


def cpu_minutes():
    """CPU of this bench so far, its ngspice runs included."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return (children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime) / 60


def folder():
    return pathlib.Path(os.environ["SIGNOFF_DIR"])


def corner():
    return {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}


def includes(*parents):
    lines = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    return "\n".join(lines + [f'.include "{ROOT / parent}"' for parent in parents])


def run(name, body, may_fail=()):
    """Write NAME.sp in the run folder, run it, and return the printed figures {name: value}."""
    deck = folder() / f"{name}.sp"
    log = folder() / f"{name}.log"
    deck.write_text(f"* {name}\n{body}\n.end\n")

    # wait4 gives this run's own CPU time, also when other runs go on beside it
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder(), stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    failed = set(re.findall(r"(?im)^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!", text))
    failed |= set(name.lower() for name in re.findall(r"(?im)^error: measure\s+(\w+)", text))
    errors = [line for line in text.splitlines() if ERRORS.search(line) and not re.search(r"measure", line, re.I)]
    if process.returncode != 0 or errors:
        raise SimulationError(f"{deck}: {errors[:2] or 'exit code ' + str(process.returncode)}")
    if unexpected := failed - {name.lower() for name in may_fail}:
        raise SimulationError(f"{deck}: measure {sorted(unexpected)} failed")
    values = Figures()
    values.cpu_seconds = usage.ru_utime + usage.ru_stime
    for key, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\b", text):
        if key.lower() not in failed:
            values[key.lower()] = float(value)
    return values
