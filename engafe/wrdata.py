# ---------------------------------------------------------------------------------------
# wrdata.py  reader of the benches' wrdata tables
# ---------------------------------------------------------------------------------------

import os

import numpy as np


class TableError(ValueError):
    """A bench table that is missing, empty or garbled."""


def read_table(path):
    """{name: array} of a wrdata table; complex vectors come back complex.

    The benches set wr_singlescale and wr_vecnames, so a table is one header line of names
    and rows of numbers: the scale first, then one column per real vector and two (real,
    imaginary) per complex one, whose name is then written twice."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file (did the bench's simulation run?)")
    with open(path, encoding="ascii", errors="replace") as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no data rows")
    names = lines[0]
    rows = []
    for k, parts in enumerate(lines[1:], start=2):
        if len(parts) != len(names):
            raise TableError(f"{path}: line {k} has {len(parts)} fields, the header {len(names)}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            raise TableError(f"{path}: line {k} is not numeric: {' '.join(parts)[:80]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: holds NaN or infinite values")
    out = {}
    i = 0
    while i < len(names):
        name = names[i]
        if i + 1 < len(names) and names[i + 1] == name and i > 0:
            out[name] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            if name in out:
                raise TableError(f"{path}: column {name} appears twice")
            out[name] = data[:, i]
            i += 1
    return out


def column(table, name, path="table"):
    """One column of a table read by read_table, with a clear error when it is absent."""
    if name not in table:
        raise TableError(f"{path}: no column {name} (has: {', '.join(table)})")
    return table[name]
