#!/usr/bin/env python3
"""Comparator chain figures of slice 16"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tokavel.chain import (GROWN, chain_decisions, clocked_threshold, dc_crossings, phase_times,
                           split_sweeps, tracked_threshold)
from tokavel.measure import LSB, MeasureError, Post, read_table

# decisions that follow the start from the DC state are not judged
SETTLE = 2
# levels of the deck's staircase after them, up and back down
LEVELS = 25
SUMMARY = ("dc_threshold_mv", "clocked_threshold_mv", "clocked_minus_dc_mv",
           "after_low_minus_dc_mv", "after_high_minus_dc_mv", "memory_mv", "comp1_offset_mv")


def main(post):
    folder = post.run_folder()

    # Read the DC sweep
    dc_table = read_table(folder / "chain_dc.txt", ["vd", "pre", "c1"])
    post.progress(f"{len(dc_table)} DC points from {dc_table.path}")
    dc = dc_crossings(dc_table)

    # Read the transient and check the phases of one period
    tran = read_table(folder / "chain_tran.txt")
    period = post.period()
    phases = phase_times(tran, period, 2 * period)
    post.progress("phases after the rising edge in ns: "
                  + " ".join(f"{name} {value * 1e9:.3f}" for name, value in phases.items()))

    # Check the staircase is centred on the DC threshold
    result = chain_decisions(tran)
    if result["level"].size != SETTLE + LEVELS:
        raise MeasureError(f"{tran.path}: {result['level'].size} decisions, "
                           f"{SETTLE + LEVELS} expected")
    rows = {name: values[SETTLE:] for name, values in result.items()}
    centre = 0.5 * (rows["level"].min() + rows["level"].max())
    if abs(centre - dc["threshold"]) > 0.05e-3:
        raise MeasureError(
            f"staircase centred at {centre * 1e3:.3f} mV, not on the DC threshold "
            f"{dc['threshold'] * 1e3:.3f} mV")

    # List the decisions
    for k in range(rows["level"].size):
        regeneration = rows["regeneration"][k]
        grown = f"{regeneration * 1e12:6.0f} ps" if np.isfinite(regeneration) else "  never"
        post.progress(f"level {(rows['level'][k] - dc['threshold']) * 1e3:+.3f} mV from DC: "
                      f"tracked {rows['prelatch'][k] * 1e3:+7.2f} mV, "
                      f"at c2clk {rows['strobe'][k] * 1e3:+7.1f} mV, "
                      f"{grown} to {GROWN:g} V, decision {rows['decision'][k]:+d}")

    # Thresholds after a low decision (sweep up) and after a high one (sweep down)
    flips = []
    for indices in split_sweeps(rows["level"]):
        flips.append(clocked_threshold(rows["level"][indices], rows["decision"][indices],
                                       rows["regeneration"][indices], rows["tau"][indices]))
    after_low, after_high = flips
    clocked = 0.5 * (after_low + after_high)
    tracked = tracked_threshold(rows["level"], rows["prelatch"])
    post.figure("dc_threshold_mv", dc["threshold"] * 1e3)
    post.figure("clocked_threshold_mv", clocked * 1e3)
    post.figure("clocked_minus_dc_mv", (clocked - dc["threshold"]) * 1e3)
    post.figure("clocked_minus_dc_lsb", (clocked - dc["threshold"]) / LSB)
    post.figure("after_low_minus_dc_mv", (after_low - dc["threshold"]) * 1e3)
    post.figure("after_high_minus_dc_mv", (after_high - dc["threshold"]) * 1e3)
    post.figure("memory_mv", (after_high - after_low) * 1e3)
    post.figure("tracked_minus_dc_mv", (tracked - dc["threshold"]) * 1e3)

    # First comparator's own offset in track
    post.figure("preamp_threshold_mv", dc["preamp_threshold"] * 1e3)
    post.figure("preamp_gain", dc["preamp_gain"])
    post.figure("comp1_offset_mv", dc["comp1_offset"] * 1e3)


def summary(folder, count):
    """Per-sample table and spread of a run with mismatch samples."""
    runs = sorted(Path(folder).glob("*_sample_*"),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(runs) != count:
        raise MeasureError(f"{folder}: {len(runs)} sample folders, {count} expected")

    # Read each sample's figures
    table = []
    for run in runs:
        log = run / "post.log"
        if not log.is_file():
            raise MeasureError(f"{log}: file not found")
        found = {}
        for line in log.read_text().splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                found[match[1]] = float(match[2])
        missing = [name for name in SUMMARY if name not in found]
        if missing:
            raise MeasureError(f"{log}: no {' '.join(missing)}")
        table.append([found[name] for name in SUMMARY])
    values = np.array(table)

    # Print the table and its spread
    widths = [max(len(name), 8) for name in SUMMARY]
    print(f"{'sample':>8s} " + " ".join(f"{name:>{width}s}" for name, width in zip(SUMMARY, widths)))
    rows = [(run.name.rsplit("_", 1)[1], row) for run, row in zip(runs, values)]
    rows += [("mean", values.mean(axis=0)), ("sigma", values.std(axis=0, ddof=1)),
             ("largest", np.abs(values).max(axis=0))]
    for word, row in rows:
        print(f"{word:>8s} " + " ".join(f"{value:{width}.3f}" for value, width in zip(row, widths)))
    difference = values[:, SUMMARY.index("clocked_minus_dc_mv")]
    conditioned = values[:, [SUMMARY.index("after_low_minus_dc_mv"),
                             SUMMARY.index("after_high_minus_dc_mv")]]
    print(f"clocked - DC: mean {difference.mean():.3f} mV ({difference.mean() * 1e-3 / LSB:.4f} LSB), "
          f"sigma {difference.std(ddof=1):.3f} mV ({difference.std(ddof=1) * 1e-3 / LSB:.4f} LSB)")
    print(f"largest |clocked - DC| after a decision of either sign = "
          f"{np.abs(conditioned).max():.3f} mV = {np.abs(conditioned).max() * 1e-3 / LSB:.3f} LSB")
    print(f"largest |clocked - DC| = {np.abs(difference).max():.3f} mV = "
          f"{np.abs(difference).max() * 1e-3 / LSB:.3f} LSB over {count} samples")

if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--summary", metavar="FOLDER",
                        help="print the table of a signoff sim run's sample folders instead")
    parser.add_argument("--samples", type=int, default=20)
    arguments = parser.parse_args()
    if arguments.summary:
        try:
            summary(arguments.summary, arguments.samples)
        except (MeasureError, OSError) as error:
            print(f"post_chain: error: {error}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    sys.exit(Post("post_chain").run(main))
