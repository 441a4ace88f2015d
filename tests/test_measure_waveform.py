import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from measure import crossings, differential_crossings, read_wrdata

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_pair_columns_by_name():
    waves = read_wrdata(CASES / "wrdata_pair.txt")
    assert list(waves) == ["time", "v(p1)", "v(xdut.early)"]
    assert len(waves["time"]) == 8
    assert waves["time"][2] == pytest.approx(1.1e-9, abs=1e-21)
    assert waves["v(p1)"][2] == 1.2
    assert waves["v(xdut.early)"][4] == 0.0


def test_pair_crossings_from_file():
    waves = read_wrdata(CASES / "wrdata_pair.txt")
    time = waves["time"]
    p1 = waves["v(p1)"]
    early = waves["v(xdut.early)"]
    assert crossings(time, p1, 0.3, "rise") == pytest.approx([1.025e-9], abs=1e-15)
    assert crossings(time, p1, 0.3, "fall") == pytest.approx([2.15e-9], abs=1e-15)
    assert crossings(time, early, 0.3, "both") == pytest.approx([1.64e-9, 2.06e-9], abs=1e-15)
    assert differential_crossings(time, p1, early, "rise") == pytest.approx([1.0e-9 + 0.1e-9 / 1.2], abs=1e-15)
    assert differential_crossings(time, p1, early, "fall") == pytest.approx([2.0e-9 + 0.2e-9 * 1.2 / 2.2], abs=1e-15)


def test_ngspice_output(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    deck = tmp_path / "wrdata_sine.sp"
    shutil.copy(CASES / "wrdata_sine.sp", deck)
    done = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr

    waves = read_wrdata(tmp_path / "sine.txt")
    assert list(waves) == ["time", "v(p1)", "v(xdut.early)"]
    assert waves["time"][-1] == pytest.approx(3e-6)
    rises = crossings(waves["time"], waves["v(p1)"], 0.5, "rise")
    falls = crossings(waves["time"], waves["v(xdut.early)"], 0.25, "fall")
    assert rises == pytest.approx((np.arange(3) + 1 / 12) * 1e-6, abs=1e-12)
    assert falls == pytest.approx((np.arange(3) + 5 / 12) * 1e-6, abs=1e-12)


def test_missing_file():
    with pytest.raises(FileNotFoundError, match=r"wrdata_absent\.txt: no such wrdata file"):
        read_wrdata(CASES / "wrdata_absent.txt")


def test_empty_file():
    with pytest.raises(ValueError, match=r"wrdata_empty\.txt: empty file"):
        read_wrdata(CASES / "wrdata_empty.txt")


def test_header_without_data():
    with pytest.raises(ValueError, match=r"wrdata_header_only\.txt: header on line 1 but no data rows"):
        read_wrdata(CASES / "wrdata_header_only.txt")


def test_short_row():
    with pytest.raises(ValueError, match=r"wrdata_short_row\.txt, line 4: 2 values where the header names 3 columns"):
        read_wrdata(CASES / "wrdata_short_row.txt")


def test_text_value():
    with pytest.raises(ValueError, match=r"wrdata_text_value\.txt, line 4: 'high' is not a number"):
        read_wrdata(CASES / "wrdata_text_value.txt")


def test_nan_value():
    with pytest.raises(ValueError, match=r"wrdata_nan\.txt, line 3: 'nan' is not a finite number"):
        read_wrdata(CASES / "wrdata_nan.txt")


def test_no_vector_names():
    with pytest.raises(ValueError, match=r"wrdata_no_names\.txt, line 1: .*wr_vecnames"):
        read_wrdata(CASES / "wrdata_no_names.txt")


def test_scale_per_vector():
    with pytest.raises(ValueError, match=r"wrdata_two_scales\.txt, line 1: column time appears twice .*wr_singlescale"):
        read_wrdata(CASES / "wrdata_two_scales.txt")


def test_time_backwards_reaches_crossings():
    waves = read_wrdata(CASES / "wrdata_backwards.txt")
    with pytest.raises(ValueError, match=r"time axis runs backwards after sample 1 \(1e-09 s\)"):
        crossings(waves["time"], waves["v(p1)"], 0.6)
