import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"
WRAPPER = ROOT / "cosim" / "ilpll_cosim.sv"
RESET_BENCH = ROOT / "tests" / "logic" / "tb_reset.sv"
HARNESS = ROOT / "build" / "model" / "harness"
TYPICAL = ROOT / "tests" / "cases" / "model_typical.txt"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so the RTL checks cannot run"
    return path


def run_bench(tmp_path, bench, *plusargs, minimum_checks=1, source=None):
    assert RTL, "no RTL under rtl/"
    binary = tmp_path / f"{bench}.vvp"
    source = source or BENCHES / f"{bench}.sv"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(binary), str(source), *map(str, RTL)],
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


# the band search's end bands are counted over 32-cycle windows
@pytest.mark.parametrize("n, offset_pct", [(8, 0.0), (12, 1.0), (12, -1.0)])
def test_freq_counter_short(tmp_path, n, offset_pct):
    run_bench(tmp_path, "tb_freq_counter", f"+n={n}", f"+offset_pct={offset_pct}", "+short", minimum_checks=4)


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
    run_bench(tmp_path, "tb_ilpll_ctrl", minimum_checks=45)


def test_divider(tmp_path):
    run_bench(tmp_path, "tb_divider", minimum_checks=2000)


# the slowest ring at the slow corner gives div8 near 28 MHz, and once the band
# is found the fastest ring at N = 8 near 102 MHz
@pytest.mark.parametrize("div8_mhz, n", [(28.5, 12), (28.5, 8), (50.0, 8), (75.0, 12), (102.0, 8)])
def test_ref_watch(tmp_path, div8_mhz, n):
    run_bench(tmp_path, "tb_ref_watch", f"+div8_mhz={div8_mhz}", f"+n={n}", minimum_checks=4)


# the band search runs band 0, whose div8 reaches 150 MHz at the fast corner,
# and the prescaler's 1.5 GHz gives 187.5 MHz
@pytest.mark.parametrize("div8_mhz, n", [(28.5, 8), (150.0, 8), (187.5, 8), (187.5, 12)])
def test_ref_watch_searching(tmp_path, div8_mhz, n):
    run_bench(tmp_path, "tb_ref_watch", f"+div8_mhz={div8_mhz}", f"+n={n}", "+searching", minimum_checks=4)


def test_reset_leaves_no_unknown_output(tmp_path):
    binary = tmp_path / "tb_reset.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), str(RESET_BENCH), *map(str, RTL)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, timeout=600)
    unknowns = re.search(r"^reset_unknowns = (\d+)$", run.stdout, re.M)
    probes = re.search(r"^reset_probes = (\d+)$", run.stdout, re.M)
    assert unknowns and probes, f"tb_reset printed no result:\n{run.stdout}{run.stderr}"
    assert int(probes.group(1)) >= 40, run.stdout
    assert int(unknowns.group(1)) == 0, run.stdout
    assert "FAIL" not in run.stdout, run.stdout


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


@pytest.fixture(scope="module")
def harness():
    build = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True, timeout=1200)
    assert build.returncode == 0, f"make model failed:\n{build.stdout[-3000:]}{build.stderr[-3000:]}"
    assert HARNESS.is_file(), f"make model did not leave {HARNESS}"
    return HARNESS


def run_harness(harness, *plusargs):
    return subprocess.run([str(harness), *plusargs], capture_output=True, text=True, timeout=600)


def test_harness_registers(harness):
    run = run_harness(harness, f"+params={TYPICAL}", "+scenario=registers")
    result = re.search(r"^RESULT checks=(\d+) failures=(\d+)", run.stdout, re.M)
    assert run.returncode == 0 and result, run.stdout[-3000:] + run.stderr[-3000:]
    assert int(result.group(1)) >= 25 and int(result.group(2)) == 0, run.stdout[-3000:]


def test_harness_prints_the_lock_time(harness):
    run = run_harness(harness, f"+params={TYPICAL}", "+scenario=cold_start", "+n=10", "+place=between")
    lock = re.search(r"^lock_time_us = ([0-9.]+)$", run.stdout, re.M)
    assert run.returncode == 0 and lock, run.stdout[-3000:] + run.stderr[-3000:]
    assert 5.0 < float(lock.group(1)) < 20.0


def without_entry(text, name):
    """The parameter file without the entry of name, tables over several lines included."""
    lines = text.splitlines(keepends=True)
    kept = []
    skipping = False
    for line in lines:
        if line.split("=")[0].strip() == name:
            skipping = "[" in line and "]" not in line
            continue
        if skipping:
            skipping = "]" not in line
            continue
        kept.append(line)
    return "".join(kept)


GARBLED = {
    "missing_name": (lambda text: without_entry(text, "beta_rise"), "'beta_rise' is missing"),
    "unknown_name": (lambda text: without_entry(text, "beta_rise") + "betta_rise = 0.5\n",
                     "unknown name 'betta_rise'"),
    "text_value": (lambda text: without_entry(text, "beta_rise") + "beta_rise = half\n",
                   "'beta_rise' needs a number"),
    "short_table": (lambda text: without_entry(text, "band_low_hz") + "band_low_hz = [1e8, 2e8]\n",
                    "needs 32 bands, read 2"),
    "open_table": (lambda text: without_entry(text, "fine_codes") + "fine_codes = [0, 1023\n",
                   "has no closing bracket"),
    "twice": (lambda text: text + "ref_hz = 50e6\n", "'ref_hz' is given twice"),
    "no_equals": (lambda text: without_entry(text, "ref_hz") + "ref_hz 50e6\n", "expected name = value"),
    "empty": (lambda text: "", "is missing"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_harness_refuses_a_garbled_parameter_file(harness, tmp_path, case):
    garble, message = GARBLED[case]
    path = tmp_path / "garbled.txt"
    path.write_text(garble(TYPICAL.read_text()))
    run = run_harness(harness, f"+params={path}", "+scenario=cold_start")
    assert run.returncode != 0, f"{case}: the harness ran on a garbled file"
    assert message in run.stdout + run.stderr, run.stdout[-2000:] + run.stderr[-2000:]


def test_harness_refuses_a_missing_parameter_file(harness, tmp_path):
    run = run_harness(harness, f"+params={tmp_path / 'none.txt'}", "+scenario=cold_start")
    assert run.returncode != 0
    assert "cannot open the file" in run.stdout + run.stderr


def test_harness_refuses_an_unknown_scenario(harness):
    run = run_harness(harness, f"+params={TYPICAL}", "+scenario=nothing")
    assert run.returncode != 0
    assert "unknown scenario nothing" in run.stdout + run.stderr
