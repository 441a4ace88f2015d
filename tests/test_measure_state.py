import shutil
import subprocess

import numpy as np
import pytest

from measure.state import read_node_voltages, ripple, running_start

SAVED = """* Intermediate Transient Solution
* Circuit: * start
* Recorded at simulation time: 6.4e-08
.ic v(vdd) = 1.2
.ic v(xtop.p1) = 0.731
.ic v(xtop.xdco.vring) = 0.784275
.ic v(xtop.xdco.xdac.gate) = 0.66651
.ic v(xtop.xdco.xdac.on3) = -1.5e-09
.ic v(XTOP.xbias.start) = 2.43998e-4
"""


def saved(tmp_path, text=SAVED):
    path = tmp_path / "start.ic"
    path.write_text(text)
    return path


def test_node_voltages_in_order(tmp_path):
    voltages = read_node_voltages(saved(tmp_path))
    assert list(voltages) == ["vdd", "xtop.p1", "xtop.xdco.vring", "xtop.xdco.xdac.gate", "xtop.xdco.xdac.on3",
                              "xtop.xbias.start"]
    assert voltages["xtop.xdco.vring"] == 0.784275
    assert voltages["xtop.xdco.xdac.on3"] == -1.5e-9
    assert voltages["xtop.xbias.start"] == pytest.approx(2.43998e-4)


@pytest.mark.parametrize("line", [".ic v(xtop.p1) = ", ".ic v(xtop.p1) = 0.7 0.8", "v(xtop.p1) = 0.7",
                                  ".ic i(vdd) = 1e-3", ".ic v(xtop.p1 = 0.7"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(ValueError, match="line 4"):
        read_node_voltages(saved(tmp_path, SAVED.replace(".ic v(vdd) = 1.2", line)))


def test_repeated_node_fails(tmp_path):
    with pytest.raises(ValueError, match="twice"):
        read_node_voltages(saved(tmp_path, SAVED + ".ic v(xtop.p1) = 0.2\n"))


def test_empty_or_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no node voltages"):
        read_node_voltages(saved(tmp_path, "* Intermediate Transient Solution\n"))
    with pytest.raises(FileNotFoundError):
        read_node_voltages(tmp_path / "absent.ic")


def test_running_start_keeps_excludes_and_replaces(tmp_path):
    voltages = read_node_voltages(saved(tmp_path))
    start = dict(running_start(voltages, "xtop.", ("xtop.xdco.xdac.",), {"xtop.xdco.xdac.gate": 0.66695}))
    assert set(start) == {"xtop.p1", "xtop.xdco.vring", "xtop.xbias.start", "xtop.xdco.xdac.gate"}
    assert start["xtop.xdco.xdac.gate"] == 0.66695
    assert start["xtop.p1"] == 0.731


def test_running_start_with_unknown_node_fails(tmp_path):
    voltages = read_node_voltages(saved(tmp_path))
    with pytest.raises(ValueError, match="xtop.xdco.xdac.bias"):
        running_start(voltages, "xtop.", (), {"xtop.xdco.xdac.bias": 0.5})
    with pytest.raises(ValueError, match="under xdut."):
        running_start(voltages, "xdut.")


def test_ripple_of_a_sine():
    period = 1.6e-9
    time = np.linspace(0, 3.3 * period, 400)
    values = 0.667 + 0.2e-3 * np.sin(2 * np.pi * time / period)
    assert ripple(time, values, period) == pytest.approx(0.2e-3 * np.sin(0.6 * np.pi), rel=2e-3)
    assert ripple(time, 0.667 - (values - 0.667), period) == pytest.approx(-0.2e-3 * np.sin(0.6 * np.pi), rel=2e-3)


def test_ripple_of_ramps_on_uneven_steps():
    time = np.array([0.0, 0.1, 0.4, 0.5, 0.9, 1.0, 1.7, 2.0]) * 1e-9
    rising = 2.0 * time / 1e-9
    assert ripple(time, rising, 1e-9) == pytest.approx(1.0)
    assert ripple(time, -rising, 1e-9) == pytest.approx(-1.0)
    assert ripple(time, rising, 0.5e-9) == pytest.approx(0.5)


def test_ripple_with_bad_record_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="does not fit"):
        ripple(time, time, 2e-9)
    with pytest.raises(ValueError, match="do not increase"):
        ripple(time[::-1], time, 0.5e-9)
    with pytest.raises(ValueError, match="11 times and 10 values"):
        ripple(time, time[1:], 0.5e-9)
    with pytest.raises(ValueError, match="does not fit"):
        ripple(time, time, 0.0)


def test_ngspice_node_voltages(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nV1 a 0 1.2\nR1 a b 1k\nX1 b 0 half\n.subckt half top bottom\n"
                    "R2 top middle 1k\nR3 middle bottom 1k\n.ends\n"
                    ".control\ntran 1n 5n\nwrnodev divider.ic\n.endc\n.end\n")
    done = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    voltages = read_node_voltages(tmp_path / "divider.ic")
    assert voltages["b"] == pytest.approx(0.8)
    assert voltages["x1.middle"] == pytest.approx(0.4)
    assert dict(running_start(voltages, "x1.")) == {"x1.middle": pytest.approx(0.4)}
