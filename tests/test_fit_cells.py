import pytest

from model import fit

NETLIST = """\
.subckt sampler vdd vss inp inn clk early
XM1 xa inp vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
.subckt buffer vdd vss in out
XMA mid in vss vss sg13_lv_nmos w=1u l=0.13u
XMB mid in vdd vdd sg13_lv_pmos w=2u l=0.13u
XMCN out mid vss vss sg13_lv_nmos
+ w=3u l=0.13u
XMCP out mid vdd vdd sg13_lv_pmos w=6u l=0.13u
XMC2 spare mid vdd vdd sg13_lv_pmos w=6u l=0.13u
.ends buffer
"""


def test_named_parts_left_out():
    text = fit.strip_cell(NETLIST, "buffer", r"xmc[np]", 2)
    lines = text.splitlines()
    assert lines[0] == ".subckt buffer_quiet vdd vss in out"
    assert lines[-1] == ".ends buffer_quiet"
    assert [line.split()[0] for line in lines[1:-1]] == ["XMA", "XMB", "XMC2"]


def test_last_definition_taken():
    later = NETLIST + ".subckt sampler vdd vss inp inn clk early\nXM2 xb inn vdd vdd sg13_lv_pmos w=1u l=0.13u\n.ends\n"
    text = fit.strip_cell(later, "sampler", r"xm9", 0)
    assert "XM2" in text and "XM1" not in text


def test_count_must_match():
    with pytest.raises(fit.FitError, match="not 3"):
        fit.strip_cell(NETLIST, "buffer", r"xmc[np]", 3)


def test_missing_cell_fails():
    with pytest.raises(fit.FitError, match="no subcircuit outbuf"):
        fit.strip_cell(NETLIST, "outbuf", r"xmc[np]", 2)


def test_code_nodes_left_free():
    free = ["band[3]", "band_3_drive", "fine[9]", "fine_0_drive", "xdco.xdac.gate", "xdco.xbank.plate_p2_1"]
    held = ["xdco.vring", "xdco.xcore.mid_a", "p3", "xsa.sb", "inj", "iref"]
    assert all(fit.CODE_NODES.match(node) for node in free)
    assert not any(fit.CODE_NODES.match(node) for node in held)
