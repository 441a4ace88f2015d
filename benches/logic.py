#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "build" / "model" / "harness"
PARAMETERS = ROOT / "tests" / "cases" / "model_typical.txt"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
RESET_BENCH = ROOT / "tests" / "logic" / "tb_reset.sv"
WORKERS = 2
TIMEOUT_S = 600

# name, scenario, plusargs
CASES = [
    ("lock_n8", "cold_start", ["+n=8", "+place=between"]),
    ("lock_n10", "cold_start", ["+n=10", "+place=between"]),
    ("lock_n12", "cold_start", ["+n=12", "+place=between"]),
    ("lock_n8_centre", "cold_start", ["+n=8", "+place=centre", "+seed=2"]),
    ("lock_n12_centre", "cold_start", ["+n=12", "+place=centre", "+seed=3"]),
    ("cal_fail", "cal_fail", ["+n=12", "+place=between"]),
    ("band_fail", "band_fail", ["+n=12"]),
    ("ref_stop", "ref_stop", ["+n=12", "+place=between"]),
    ("drift", "drift", ["+n=12", "+place_fine=600"]),
    ("falling_start", "falling_start", ["+n=12", "+place=between"]),
    ("duty_plus", "duty_plus", ["+n=12", "+place=between"]),
    ("duty_minus", "duty_minus", ["+n=8", "+place=between"]),
    ("slip", "slip", ["+n=12", "+place=between"]),
    ("n_change", "n_change", ["+n=12", "+place=between"]),
    ("registers", "registers", ["+n=12"]),
    ("overrides", "overrides", ["+n=10", "+place=between"]),
]


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def build_model():
    build = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0 or not HARNESS.is_file():
        sys.stdout.write(build.stdout[-4000:] + build.stderr[-4000:])
        sys.exit("logic: the model harness did not build")


def run_case(folder, case):
    name, scenario, plusargs = case
    command = [str(HARNESS), f"+params={PARAMETERS}", f"+scenario={scenario}", *plusargs]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
        output = run.stdout + run.stderr
        code = run.returncode
    except subprocess.TimeoutExpired as timeout:
        output = (timeout.stdout or b"").decode() if isinstance(timeout.stdout, bytes) else (timeout.stdout or "")
        output += f"\ntimed out after {TIMEOUT_S} s"
        code = None
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + output)

    result = re.search(r"^RESULT checks=(\d+) failures=(\d+)$", output, re.M)
    failed = [line for line in output.splitlines() if line.startswith("FAIL")]
    finished = code == 0 and result is not None
    checks = int(result.group(1)) if result else 0
    failures = int(result.group(2)) if result else 0
    figures = dict(re.findall(r"^(lock_time_us|relock_us|fine_residual_pct|drift_phase_excursion_ps)"
                              r" = (-?[0-9.]+)$", output, re.M))
    return name, finished, checks, max(failures, len(failed)), failed, figures


def run_reset_test(folder):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        print("reset test: Icarus Verilog is not on PATH")
        return None, 1
    binary = folder / "tb_reset.vvp"
    build = subprocess.run([iverilog, "-g2012", "-o", str(binary), str(RESET_BENCH), *map(str, RTL)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        print("reset test: did not compile\n" + build.stdout + build.stderr)
        return None, 1
    run = subprocess.run([vvp, "-n", str(binary)], capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "tb_reset.log").write_text(run.stdout + run.stderr)
    unknowns = re.search(r"^reset_unknowns = (\d+)$", run.stdout, re.M)
    failed = [line for line in run.stdout.splitlines() if line.startswith("FAIL")]
    for line in failed:
        print(f"reset test: {line}")
    if run.returncode != 0 or not unknowns:
        print("reset test: printed no result\n" + run.stdout[-2000:] + run.stderr[-2000:])
        return None, len(failed) + 1
    return int(unknowns.group(1)), len(failed)


def main():
    folder = work_folder()
    build_model()

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda case: run_case(folder, case), CASES))

    failures = 0
    finished_cases = 0
    lock_times = {}
    for name, finished, checks, failed_checks, failed, figures in results:
        if finished:
            finished_cases += 1
        failures += failed_checks + (0 if finished else 1)
        verdict = "passed" if finished and failed_checks == 0 else "FAILED" if finished else "DID NOT FINISH"
        print(f"case {name}: {verdict}, {checks} checks, {failed_checks} failed")
        for line in failed:
            print(f"  {line}")
        if "lock_time_us" in figures and name.startswith("lock_"):
            lock_times[name] = float(figures["lock_time_us"])
        for figure, value in figures.items():
            print(f"  {name} {figure} {value}")

    unknowns, reset_failures = run_reset_test(folder)
    failures += reset_failures

    for name, value in lock_times.items():
        print(f"lock_time_us_{name[5:]} = {value:.3f}")
    if lock_times:
        print(f"lock_time_worst_us = {max(lock_times.values()):.3f}")
    print(f"failures = {failures}")
    print(f"cases = {finished_cases}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_minutes = {(children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime) / 60:.3g}")

    # a case that crashed or timed out, or a reset test that could not run, is a failed simulation
    if finished_cases < len(CASES) or unknowns is None:
        sys.exit(1)


if __name__ == "__main__":
    main()
