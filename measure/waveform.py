import math
import pathlib

import numpy as np


def read_wrdata(path):
    """Read an ngspice wrdata file into {vector name: array}, the scale (time) first.

    The file must be written with wr_singlescale and wr_vecnames set, so that it
    holds one header line of names and one shared scale column.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")
    lines = path.read_text().splitlines()

    # header
    header_line = next((number for number, line in enumerate(lines, start=1) if line.strip()), None)
    if header_line is None:
        raise ValueError(f"{path}: empty file, no header and no data")
    names = lines[header_line - 1].split()
    if all(_is_number(name) for name in names):
        raise ValueError(f"{path}, line {header_line}: numbers where the vector names belong (write the file with wr_vecnames set)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{path}, line {header_line}: column {repeated[0]} appears twice (write the file with wr_singlescale set)")
    if len(names) < 2:
        raise ValueError(f"{path}, line {header_line}: only the column {names[0]}, no vectors")

    # data rows
    rows = lines[header_line:]
    if not any(line.strip() for line in rows):
        raise ValueError(f"{path}: header on line {header_line} but no data rows")
    try:
        table = np.loadtxt(rows, dtype=float, comments=None, ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        _raise_at_fault(path, rows, header_line + 1, len(names))
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _raise_at_fault(path, rows, first_line, columns):
    for number, line in enumerate(rows, start=first_line):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(f"{path}, line {number}: {len(fields)} values where the header names {columns} columns")
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"{path}, line {number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}, line {number}: {field!r} is not a finite number")
    raise ValueError(f"{path}: the data rows cannot be read as a table")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
