import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"
WRAPPER = ROOT / "cosim" / "ilpll_cosim.sv"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so the RTL checks cannot run"
    return path


def run_bench(tmp_path, bench, *plusargs, minimum_checks=1):
    assert RTL, "no RTL under rtl/"
    binary = tmp_path / f"{bench}.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(binary), str(BENCHES / f"{bench}.sv"), *map(str, RTL)],
        capture_output=True, text=True)
    assert build.returncode == 0, f"{bench} did not compile:\n{build.stdout}{build.stderr}"

    run = subprocess.run([tool("vvp"), "-n", str(binary), *plusargs],
                         capture_output=True, text=True, timeout=600)
    result = re.search(r"^RESULT checks=(\d+) failures=(\d+)", run.stdout, re.M)
    assert result, f"{bench} printed no result:\n{run.stdout}{run.stderr}"
    checks, failures = map(int, result.groups())
    failed = [line for line in run.stdout.splitlines() if line.startswith("FAIL")]
    assert failures == 0 and not failed, f"{bench} {' '.join(plusargs)}:\n" + "\n".join(failed)
    assert checks >= minimum_checks, f"{bench} ran {checks} checks, expected {minimum_checks}"
    return run.stdout


def test_loop_filter(tmp_path):
    run_bench(tmp_path, "tb_loop_filter", minimum_checks=14)


@pytest.mark.parametrize("n, offset_pct", [
    (8, 0.0), (10, 0.0), (12, 0.0), (8, 1.0), (12, 1.0), (12, -1.0),
])
def test_freq_counter(tmp_path, n, offset_pct):
    run_bench(tmp_path, "tb_freq_counter", f"+n={n}", f"+offset_pct={offset_pct}", minimum_checks=4)


def test_lock_detect(tmp_path):
    run_bench(tmp_path, "tb_lock_detect", minimum_checks=15)


@pytest.mark.parametrize("offset_pct", [0.9, -0.9])
@pytest.mark.parametrize("start_ps", [1000, 3100, 5300, 7700, 9900, 12100])
def test_slip_at_n12(tmp_path, offset_pct, start_ps):
    output = run_bench(tmp_path, "tb_slip", f"+offset_pct={offset_pct}", f"+start_ps={start_ps}",
                       minimum_checks=4)
    errors = [int(value) for value in re.findall(r"error (-?\d+)", output)]
    assert max(abs(value) for value in errors) == 1, "the slip should read one count in some windows"


# one-code frequency steps on a phase model of the injected ring (beta 0.5,
# 1 ps of drift a half period per code, 1 ps rms at the sampler)
@pytest.mark.parametrize("ki_shift, low_mhz, high_mhz", [(2, 2.0, 4.5), (3, 0.8, 1.8), (4, 0.35, 0.8)])
def test_loop_bandwidth(tmp_path, ki_shift, low_mhz, high_mhz):
    output = run_bench(tmp_path, "tb_loop_bandwidth", f"+ki={ki_shift}", minimum_checks=1)
    bandwidth = float(re.search(r"bandwidth ([0-9.]+) MHz", output).group(1))
    assert low_mhz < bandwidth < high_mhz, f"ki_shift {ki_shift}: {bandwidth} MHz"


def test_ilpll_ctrl(tmp_path):
    run_bench(tmp_path, "tb_ilpll_ctrl", minimum_checks=35)


@pytest.mark.parametrize("top, sources", [
    ("ilpll_ctrl", RTL),
    ("ilpll_cosim", RTL + [WRAPPER]),
])
def test_lint(top, sources):
    lint = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top, *map(str, sources)],
                          capture_output=True, text=True)
    assert lint.returncode == 0, lint.stdout + lint.stderr
    assert "%Warning" not in lint.stderr, lint.stderr


def test_synthesis_has_no_latch():
    script = ("read_slang " + " ".join(str(path) for path in RTL) + "; hierarchy -top ilpll_ctrl; synth; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* t:$sr t:$_SR_*; "
              "select -assert-min 200 t:$_DFF*")
    synth = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True, timeout=600)
    assert synth.returncode == 0, synth.stdout[-3000:] + synth.stderr[-3000:]
