"""Measurement entry points for the post scripts"""

import os
import re
import sys
from pathlib import Path

from .conversion import (CODE_READ, DECISION_READ, PERIOD, RECORD, code_record,
                         crossings, ideal_code, latch_skew, logic_edges,
                         missing_codes, overdrive_decisions, read_codes,
                         sample_times, setup_hold, supply_power, therm_timing,
                         transitions, value_at, window_mean)
from .spectrum import dynamic_figures, spectrum
from .tables import MeasureError, Table, read_table, write_table
from .thresholds import (LSB, SLICES, dnl_inl, endpoint_residuals,
                         ideal_thresholds, slice_thresholds, threshold_figures,
                         values_at_crossings, zero_crossing)

FIGURE_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class Post:
    """Environment, progress and figure output of one post script."""

    def __init__(self, name):
        self.name = name

    def progress(self, message):
        print(f"{self.name}: {message}", flush=True)

    def figure(self, name, value):
        if not FIGURE_NAME.match(name):
            raise MeasureError(f"bad figure name '{name}'")
        value = float(value)
        if value != value:
            raise MeasureError(f"figure {name} is not a number")
        print(f"{name} = {value:.6g}", flush=True)

    def run_folder(self):
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        folder = Path(folder)
        if not folder.is_dir():
            raise MeasureError(f"run folder {folder} does not exist")
        return folder

    def parameter(self, variable, default):
        text = os.environ.get(variable)
        if text is None or not text.strip():
            return default
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{variable} is '{text}', not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise MeasureError(f"{variable} is '{text}', not a finite number")
        return value

    def temperature_kelvin(self):
        text = os.environ.get("SIGNOFF_TEMP")
        if text is None or not text.strip():
            raise MeasureError("SIGNOFF_TEMP is not set")
        celsius = self.parameter("SIGNOFF_TEMP", None)
        if not -60.0 <= celsius <= 200.0:
            raise MeasureError(f"SIGNOFF_TEMP is {celsius:g} C, outside -60 to 200 C")
        return celsius + 273.15

    def period(self):
        frequency = self.parameter("SIGNOFF_FCLK", 1.0 / PERIOD)
        if frequency <= 0:
            raise MeasureError(f"SIGNOFF_FCLK must be positive, not {frequency:g}")
        return 1.0 / frequency

    def run(self, body):
        """Run body(self) and turn measurement failures into a non-zero exit."""
        try:
            body(self)
        except (MeasureError, OSError) as error:
            print(f"{self.name}: error: {error}", file=sys.stderr, flush=True)
            return 1
        return 0


__all__ = [
    "CODE_READ", "DECISION_READ", "LSB", "PERIOD", "RECORD", "SLICES",
    "MeasureError", "Post", "Table", "code_record", "crossings", "dnl_inl",
    "dynamic_figures", "endpoint_residuals", "ideal_code", "ideal_thresholds",
    "latch_skew", "logic_edges", "missing_codes", "overdrive_decisions",
    "read_codes", "read_table", "sample_times", "setup_hold", "slice_thresholds",
    "spectrum", "supply_power", "therm_timing", "threshold_figures",
    "transitions", "value_at", "window_mean", "write_table", "zero_crossing",
]
