import pytest

from measure.cells import load_copy, subcircuit

NETLIST = """* two cells
.subckt inverter vdd vss a y
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt latch vdd vss clk d q
+ qb
XMG clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMS hold clkb d vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XM3 q qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM4 qb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM30 q hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_subcircuit_joins_continuation_lines():
    lines = subcircuit(NETLIST, "latch")
    assert lines[0] == ".subckt latch vdd vss clk d q qb"
    assert lines[-1] == ".ends"
    assert len(lines) == 7


def test_load_copy_leaves_out_exactly_the_named_devices():
    copy = load_copy(NETLIST, "latch", "latch_load", ["XM3", "XM4"])
    lines = copy.splitlines()
    assert lines[0] == ".subckt latch_load vdd vss clk d q qb"
    devices = [line.split()[0] for line in lines[1:-1]]
    # XM30 shares a prefix with XM3 and must stay
    assert devices == ["XMG", "XMS", "XM30"]
    assert "inverter" not in copy


def test_load_copy_of_the_other_cell():
    copy = load_copy(NETLIST, "inverter", "inverter_load", ["XMP"])
    assert [line.split()[0] for line in copy.splitlines()[1:-1]] == ["XMN"]


def test_missing_device_fails():
    with pytest.raises(ValueError, match="no device XM5"):
        load_copy(NETLIST, "latch", "latch_load", ["XM3", "XM5"])


def test_missing_or_garbled_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit sampler"):
        load_copy(NETLIST, "sampler", "sampler_load", ["XM3"])
    with pytest.raises(ValueError, match="no .ends"):
        subcircuit(NETLIST.replace(".ends\n.subckt latch", ".subckt latch"), "inverter")
    with pytest.raises(ValueError, match="no .ends"):
        subcircuit(NETLIST.rsplit(".ends", 1)[0], "latch")
    with pytest.raises(ValueError, match="twice"):
        subcircuit(NETLIST + NETLIST, "latch")


def test_nothing_left_or_nothing_removed_fails():
    with pytest.raises(ValueError, match="nothing of inverter"):
        load_copy(NETLIST, "inverter", "inverter_load", ["XMP", "XMN"])
    with pytest.raises(ValueError, match="no devices"):
        load_copy(NETLIST, "inverter", "inverter_load", [])

