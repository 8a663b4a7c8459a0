# gm/ID and delay table queries

import csv
import math
from functools import lru_cache
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent / "tables"
DEVICES = ("nmos", "pmos")
CORNERS = ("tt", "ss_cold", "ff_hot")
LENGTHS_UM = (0.13, 0.3, 0.5, 1.0)
EDGES = ("rise", "fall")
GMID_COLUMNS = ("vgs", "vds", "id", "gm", "gds", "vth", "vdsat", "gm_id", "id_w", "ft", "gain")
DELAY_COLUMNS = ("cell", "corner", "load_ff", "edge", "delay_ps", "slew_ps")


class TableError(LookupError):
    pass


def check_key(device, length, corner):
    if device not in DEVICES:
        raise TableError(f"unknown device '{device}', expected one of {DEVICES}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner '{corner}', expected one of {CORNERS}")
    if not any(math.isclose(length, known, abs_tol=1e-9) for known in LENGTHS_UM):
        raise TableError(f"no table for L = {length} um, expected one of {LENGTHS_UM}")


def table_path(device, length, corner, folder):
    tag = f"{length:.2f}".replace(".", "p")
    return Path(folder) / f"{device}_l{tag}_{corner}.csv"


def read_rows(path, required):
    """Read a generated CSV, skipping '#' lines, and convert every field it can."""
    if not path.is_file():
        raise TableError(f"missing table {path}")
    with path.open() as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    if not lines:
        raise TableError(f"{path}: no header line")
    reader = csv.DictReader(lines)
    missing = [column for column in required if column not in (reader.fieldnames or ())]
    if missing:
        raise TableError(f"{path}: missing columns {missing}")
    rows = []
    for number, row in enumerate(reader, 2):
        if None in row or any(value is None for value in row.values()):
            raise TableError(f"{path}: data line {number} has the wrong field count")
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: no data")
    return rows


def to_float(path, row, column):
    try:
        return float(row[column])
    except ValueError as error:
        raise TableError(f"{path}: unparsed {column} value '{row[column]}'") from error


@lru_cache(maxsize=None)
def load_gmid(device, length, corner, folder=TABLES):
    check_key(device, length, corner)
    path = table_path(device, length, corner, folder)
    rows = read_rows(path, GMID_COLUMNS)
    sets = {}
    for row in rows:
        values = {column: to_float(path, row, column) for column in GMID_COLUMNS}
        sets.setdefault(round(values["vds"], 4), []).append(values)
    return path, sets


def branch(device, length, corner, vds=None, folder=TABLES):
    """Return the monotonic strong-to-weak part of one VDS set, ordered by rising gm/ID."""
    path, sets = load_gmid(device, length, corner, Path(folder))
    if vds is None:
        key = max(sets)
    else:
        matches = [key for key in sets if math.isclose(key, vds, abs_tol=1e-3)]
        if not matches:
            raise TableError(f"{path}: no sweep at |VDS| = {vds} V, have {sorted(sets)}")
        key = matches[0]
    points = sorted(sets[key], key=lambda point: point["vgs"])
    ratio = np.array([point["gm_id"] for point in points])
    if not np.all(np.isfinite(ratio)):
        raise TableError(f"{path}: non-finite gm/ID at |VDS| = {key} V")

    # Walk up in VGS from the gm/ID peak and stop where gm/ID no longer falls.
    start = int(np.argmax(ratio))
    stop = start + 1
    while stop < len(points) and ratio[stop] < ratio[stop - 1]:
        stop += 1
    part = points[start:stop]
    if len(part) < 2:
        raise TableError(f"{path}: no monotonic gm/ID range at |VDS| = {key} V")
    part.reverse()
    return path, part


def value_at(device, length, corner, gm_id, column, vds=None, folder=TABLES):
    path, part = branch(device, length, corner, vds, folder)
    ratio = np.array([point["gm_id"] for point in part])
    if not ratio[0] <= gm_id <= ratio[-1]:
        raise TableError(f"{path}: gm/ID {gm_id} outside the table range "
                         f"{ratio[0]:.3g} to {ratio[-1]:.3g} 1/V")
    values = np.array([point[column] for point in part])
    return float(np.interp(gm_id, ratio, values))


def vgs_at(device, length, corner, gm_id, vds=None, folder=TABLES):
    return value_at(device, length, corner, gm_id, "vgs", vds, folder)


def id_per_w_at(device, length, corner, gm_id, vds=None, folder=TABLES):
    """Drain current per width in uA/um."""
    return value_at(device, length, corner, gm_id, "id_w", vds, folder)


def ft_at(device, length, corner, gm_id, vds=None, folder=TABLES):
    return value_at(device, length, corner, gm_id, "ft", vds, folder)


def gain_at(device, length, corner, gm_id, vds=None, folder=TABLES):
    return value_at(device, length, corner, gm_id, "gain", vds, folder)


def vdsat_at(device, length, corner, gm_id, vds=None, folder=TABLES):
    return value_at(device, length, corner, gm_id, "vdsat", vds, folder)


@lru_cache(maxsize=None)
def load_delay(folder=TABLES):
    path = Path(folder) / "delay.csv"
    rows = read_rows(path, DELAY_COLUMNS)
    table = {}
    for row in rows:
        key = (row["cell"], row["corner"], to_float(path, row, "load_ff"), row["edge"])
        table[key] = (to_float(path, row, "delay_ps"), to_float(path, row, "slew_ps"))
    return path, table


def delay_entry(cell, corner, load_ff, edge, folder=TABLES):
    if corner not in CORNERS:
        raise TableError(f"unknown corner '{corner}', expected one of {CORNERS}")
    if edge not in EDGES:
        raise TableError(f"unknown edge '{edge}', expected 'rise' or 'fall'")
    path, table = load_delay(Path(folder))
    cells = {key[0] for key in table}
    if cell not in cells:
        raise TableError(f"{path}: no cell '{cell}'")
    loads = sorted({key[2] for key in table if key[:2] == (cell, corner) and key[3] == edge})
    if not loads:
        raise TableError(f"{path}: no {edge} data for {cell} at {corner}")
    if not loads[0] <= load_ff <= loads[-1]:
        raise TableError(f"{path}: load {load_ff} fF outside {loads[0]} to {loads[-1]} fF")
    delays = [table[(cell, corner, load, edge)][0] for load in loads]
    slews = [table[(cell, corner, load, edge)][1] for load in loads]
    return float(np.interp(load_ff, loads, delays)), float(np.interp(load_ff, loads, slews))


def delay(cell, corner, load_ff, edge, folder=TABLES):
    """Propagation delay in ps for the given output edge, linear in load between table points."""
    return delay_entry(cell, corner, load_ff, edge, folder)[0]


def slew(cell, corner, load_ff, edge, folder=TABLES):
    """Output 10 to 90 percent transition in ps."""
    return delay_entry(cell, corner, load_ff, edge, folder)[1]
