"""Figures printed by finished signoff runs"""

import re
from pathlib import Path

import numpy as np

from .tables import MeasureError

FIGURE_LINE = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)$")
# Log that holds a bench's figures: a deck bench's post script, or a command bench's command
FIGURE_LOGS = ("post.log", "command.log")


def run_folder(run, bench, corner):
    """Folder of one bench at one corner, nominal matching, in a signoff sim output folder."""
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{run}: no {bench} run at {corner} (expected {folder})")
    return folder


def read_figures(folder, names):
    """Values of the figures names, each printed once as 'name = value' in the folder's log."""
    folder = Path(folder)
    logs = [folder / name for name in FIGURE_LOGS if (folder / name).is_file()]
    if len(logs) != 1:
        raise MeasureError(f"{folder}: expected one of {' or '.join(FIGURE_LOGS)}, "
                           f"found {len(logs)}")
    found = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match["name"] in names:
            try:
                value = float(match["value"])
            except ValueError:
                raise MeasureError(f"{logs[0]}: {match['name']} is '{match['value']}'") from None
            if not np.isfinite(value):
                raise MeasureError(f"{logs[0]}: {match['name']} is '{match['value']}'")
            if match["name"] in found:
                raise MeasureError(f"{logs[0]}: {match['name']} is printed more than once")
            found[match["name"]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{logs[0]}: no {', '.join(missing)}")
    return found
