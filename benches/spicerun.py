"""ngspice runs for the command benches, inside the folder and corner that signoff gives."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|unable to open", re.I | re.M)


class SimulationError(RuntimeError):
    pass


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
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder(), capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    failed = set(re.findall(r"(?im)^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!", text))
    failed |= set(name.lower() for name in re.findall(r"(?im)^error: measure\s+(\w+)", text))
    errors = [line for line in text.splitlines() if ERRORS.search(line) and not re.search(r"measure", line, re.I)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{deck}: {errors[:2] or 'exit code ' + str(done.returncode)}")
    if unexpected := failed - {name.lower() for name in may_fail}:
        raise SimulationError(f"{deck}: measure {sorted(unexpected)} failed")
    values = {}
    for key, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\b", text):
        if key.lower() not in failed:
            values[key.lower()] = float(value)
    return values
