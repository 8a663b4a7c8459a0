"""Simulator data tables"""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A measurement could not be made from the data given."""


class Table:
    """Columns of one ngspice wrdata file, looked up by vector name."""

    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = list(names)
        self.data = data
        self._index = {name.lower(): k for k, name in enumerate(self.names)}

    @property
    def scale_name(self):
        return self.names[0]

    @property
    def scale(self):
        return self.data[:, 0]

    def __len__(self):
        return self.data.shape[0]

    def __contains__(self, name):
        return name.lower() in self._index

    def __getitem__(self, name):
        key = name.lower()
        if key not in self._index:
            raise MeasureError(
                f"{self.path}: no column '{name}' (columns: {' '.join(self.names)})")
        return self.data[:, self._index[key]]

    def require(self, names):
        missing = [name for name in names if name not in self]
        if missing:
            raise MeasureError(
                f"{self.path}: missing column(s) {' '.join(missing)} "
                f"(columns: {' '.join(self.names)})")


def _locate_bad_field(path, names, lines):
    for number, line in lines:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: row has {len(fields)} fields, header has {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(
                    f"{path}:{number}: column '{name}' holds '{field}', not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: column '{name}' holds '{field}'")
    raise MeasureError(f"{path}: unreadable table")


def read_table(path, columns=()):
    """Read a wrdata table written under wr_singlescale and wr_vecnames.

    The first header name is the scale, whatever ngspice calls it
    (time, v-sweep, i-sweep).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    text = path.read_text(errors="replace")

    # Split header from body
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header_number, header = lines[0]
    names = header.split()
    if len(names) < 2:
        raise MeasureError(f"{path}:{header_number}: header names fewer than two columns")
    numeric = []
    for name in names:
        try:
            float(name)
            numeric.append(name)
        except ValueError:
            pass
    if numeric:
        raise MeasureError(
            f"{path}:{header_number}: header line holds numbers; "
            "the deck must set wr_vecnames")
    seen = set()
    for name in names:
        if name.lower() in seen:
            raise MeasureError(f"{path}:{header_number}: column '{name}' appears twice")
        seen.add(name.lower())
    body = lines[1:]
    if len(body) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    # Parse rows, then name the culprit if any row is bad
    try:
        data = np.loadtxt([line for _, line in body], dtype=float, comments=None,
                          ndmin=2)
        if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
            raise ValueError
    except ValueError:
        _locate_bad_field(path, names, body)

    table = Table(path, names, data)
    table.require(columns)
    return table


def write_table(path, names, columns):
    """Write columns in the wrdata layout (header of names, one row per point)."""
    columns = [np.asarray(column, dtype=float) for column in columns]
    if len(names) != len(columns):
        raise ValueError("one name per column is needed")
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15s}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="% .8e")
