import ast
import pathlib

import pytest

from measure.cells import subcircuit

ROOT = pathlib.Path(__file__).resolve().parent.parent

# hand copies of cell devices that the benches use as loads, with the cell each copies
COPIES = [
    ("frontend", "SAMPLER_PINS", "sampler"),
    ("frontend", "CORE_PINS", "dco_core"),
]


def devices(lines):
    """{instance: (model, parameters)} of the X lines, nodes left out."""
    found = {}
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        plain = [field for field in fields[1:] if "=" not in field]
        found[fields[0]] = (plain[-1], sorted(field for field in fields[1:] if "=" in field))
    return found


def bench_text(bench, name):
    """A string constant of a bench, read from its source, since importing a bench changes sys.path."""
    tree = ast.parse((ROOT / "benches" / f"{bench}.py").read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(isinstance(target, ast.Name) and target.id == name for target in node.targets):
            return ast.literal_eval(node.value)
    pytest.fail(f"benches/{bench}.py has no {name}")


def cell_devices(cell):
    netlist = ROOT / "build" / "netlist" / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is not built (make netlist)")
    return devices(subcircuit(netlist.read_text(), cell))


@pytest.mark.parametrize("bench, name, cell", COPIES)
def test_copy_matches_cell(bench, name, cell):
    copy = devices(bench_text(bench, name).splitlines())
    drawn = cell_devices(cell)
    assert copy, f"{bench}.{name} holds no device"
    for instance, (model, parameters) in copy.items():
        assert instance in drawn, f"{bench}.{name}: {cell} has no {instance}"
        assert (model, parameters) == drawn[instance], f"{bench}.{name}: {instance} differs from {cell}"


def test_changed_size_is_seen():
    cell = ".subckt toy a b\nXM1 a b b b sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n.ends toy"
    copy = devices(["XM1 x y y y sg13_lv_nmos w=2u l=0.13u ng=1 m=1"])
    assert copy["XM1"] != devices(subcircuit(cell, "toy"))["XM1"]
    assert copy["XM1"][0] == "sg13_lv_nmos"
