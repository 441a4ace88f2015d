import re


def subcircuit(netlist, cell):
    """The lines of CELL's .subckt in a SPICE netlist, continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found = None
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            if found is not None:
                raise ValueError(f"the netlist defines {cell} twice")
            found = number
    if found is None:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    for number in range(found + 1, len(lines)):
        fields = lines[number].split()
        if fields and fields[0].lower() == ".subckt":
            raise ValueError(f"{cell} has no .ends before the next .subckt")
        if fields and fields[0].lower() == ".ends":
            return lines[found:number + 1]
    raise ValueError(f"{cell} has no .ends")


def load_copy(netlist, cell, name, removed):
    """CELL renamed NAME with the REMOVED devices left out, every one of which must be in it.

    The copy keeps CELL's ports, so it can stand where CELL is wired as a load.
    """
    removed = set(removed)
    if not removed:
        raise ValueError("no devices to leave out")
    lines = subcircuit(netlist, cell)
    header = lines[0].split()
    kept = [" ".join([header[0], name] + header[2:])]
    seen = set()
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0] in removed:
            seen.add(fields[0])
            continue
        kept.append(line)
    if missing := sorted(removed - seen):
        raise ValueError(f"{cell} has no device {missing[0]}")
    if not any(re.match(r"[xXmM]", line) for line in kept[1:-1]):
        raise ValueError(f"nothing of {cell} is left")
    return "\n".join(kept)
