import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "ilpll_cosim.so"

# figure: (lowest, highest) accepted
EXPECTED = {
    "state_early": (5, 5),
    "band_early": (19, 19),
    "fine_early": (611, 615),
    "trim_a_early": (27, 27),
    "trim_b_early": (41, 41),
    "trim_c_early": (17, 17),
    "trim_c_preset": (17, 17),
    "lengthen_early": (13, 13),
    "shorten_early": (0, 0),
    "inj_en_early": (1, 1),
    "short_early": (0, 0),
    "pd_early": (0, 0),
    "dac_startup_early": (0, 0),
    "state_end": (7, 7),
    "locked_end": (1, 1),
    "lost_lock_end": (0, 0),
    "fine_end": (611, 615),
    "inject_us": (0.1, 0.5),
    "inj_en_preset": (1, 1),
    "fine_preset": (613, 613),
}


def test_smoke_deck():
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the co-simulation cannot run"

    build = subprocess.run(["make", "cosim"], cwd=ROOT, capture_output=True, text=True, timeout=1200)
    assert build.returncode == 0, f"make cosim failed:\n{build.stdout[-3000:]}{build.stderr[-3000:]}"
    assert LIBRARY.is_file(), f"make cosim did not leave {LIBRARY}"

    run = subprocess.run([ngspice, "-b", "smoke.sp"], cwd=ROOT / "cosim",
                         capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    assert run.returncode == 0, f"ngspice failed on smoke.sp:\n{output[-3000:]}"
    assert "cannot open" not in output.lower(), output[-3000:]

    figures = {name: float(value)
               for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)}
    missing = [name for name in [*EXPECTED, "lock_us"] if name not in figures]
    assert not missing, f"smoke.sp printed no {', '.join(missing)}:\n{output[-3000:]}"

    wrong = [f"{name} = {figures[name]:g}, expected {low:g} to {high:g}"
             for name, (low, high) in EXPECTED.items() if not low <= figures[name] <= high]
    assert not wrong, "\n".join(wrong)

    # two 64-cycle windows at 50 MHz, and a few cycles of pipeline
    lock_delay = figures["lock_us"] - figures["inject_us"]
    assert 2.56 <= lock_delay <= 2.8, f"lock came {lock_delay:.3f} us after INJECT, expected 2.56 to 2.8"
