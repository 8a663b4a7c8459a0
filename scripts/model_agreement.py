#!/usr/bin/env python3
"""Model against transistors on the 9.375 MHz +0.5 dBFS record, at each corner.

The transistor run is the sine_lf bench; the model run is the model bench, whose second
record (lf_*) is the same input. Both are nominal matching. Prints one line a corner and
marks each SNDR difference larger than AGREEMENT_DB."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tokavel.runs import read_figures, run_folder
from tokavel.tables import MeasureError

AGREEMENT_DB = 2.0


def compare(transistor_run, model_run, corners):
    """Rows of corner, transistor and model SNDR and largest code error, and the difference."""
    rows = []
    for corner in corners:
        transistor = read_figures(run_folder(transistor_run, "sine_lf", corner),
                                  ["sndr_db", "max_error_lsb"])
        model = read_figures(run_folder(model_run, "model", corner),
                             ["lf_sndr_db", "lf_max_error_lsb"])
        rows.append({"corner": corner, "transistor_sndr_db": transistor["sndr_db"],
                     "model_sndr_db": model["lf_sndr_db"],
                     "transistor_max_error_lsb": transistor["max_error_lsb"],
                     "model_max_error_lsb": model["lf_max_error_lsb"],
                     "difference_db": model["lf_sndr_db"] - transistor["sndr_db"]})
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("transistor", type=Path, help="signoff sim folder of the sine_lf runs")
    parser.add_argument("model", type=Path, help="signoff sim folder of the model runs")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    arguments = parser.parse_args(arguments)
    try:
        rows = compare(arguments.transistor, arguments.model, arguments.corners.split(","))
    except (MeasureError, OSError) as error:
        print(f"model_agreement: error: {error}", file=sys.stderr)
        return 1
    print("| Corner | SNDR, transistors (dB) | SNDR, model (dB) | Model less transistors (dB) "
          "| Largest code error, transistors (LSB) | Largest code error, model (LSB) |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        mark = "" if abs(row["difference_db"]) <= AGREEMENT_DB else f" (over {AGREEMENT_DB:g} dB)"
        print(f"| {row['corner']} | {row['transistor_sndr_db']:.2f} | {row['model_sndr_db']:.2f} "
              f"| {row['difference_db']:+.2f}{mark} | {row['transistor_max_error_lsb']:g} "
              f"| {row['model_max_error_lsb']:g} |")
    print(f"transistor runs in {arguments.transistor}, model runs in {arguments.model}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
