#!/usr/bin/env python3
"""Comparator latch figures"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tokavel.blocks import latch_figures, reset_residue, track_window
from tokavel.measure import MeasureError, Post, read_table


def main(post):
    period = post.period()

    # Read the transient
    path = post.run_folder() / "latch.txt"
    table = read_table(path, ["c1trk", "c1ltch", "c1eqb", "c2clk", "trk", "c1p", "c1n", "q", "qb",
                              "vdda", "held", "pmidp", "pmidn"])
    post.progress(f"{len(table)} time points, period {period * 1e9:g} ns")

    # Samples come in runs of 1 + repeat of each sign, positive first; the latch edge in
    # period m takes sample m - 1
    repeat = post.parameter("SIGNOFF_REPEAT", 0.0)
    if repeat not in (0.0, 1.0):
        raise MeasureError(f"repeat must be 0 or 1, not {repeat:g}")
    run = 1 + int(repeat)

    def expected(time):
        sample = int(np.floor(time / period)) - 1
        return 1 if (sample // run) % 2 == 0 else -1

    result = latch_figures(table, expected)
    post.progress(f"{result['decisions']} latch periods judged, {result['regenerated']} regenerated")
    post.figure("strobe_swing_v", result["swing_v"])
    post.figure("regeneration_ps", result["regeneration_s"] * 1e12)
    if result["tau_s"] is None:
        post.progress("no regenerated period starts below 30 mV, so no time constant")
    else:
        post.figure("regeneration_tau_ps", result["tau_s"] * 1e12)
    post.figure("errors", result["errors"])
    post.figure("equal_ps", result["equal_s"] * 1e12)

    # Preamplifier reset and first-comparator track; 0.4 V is the deck's fs
    full_scale = post.parameter("SIGNOFF_FS", 0.4)
    post.figure("reset_residue_mv", reset_residue(table, full_scale) * 1e3)
    post.figure("track_window_ps", track_window(table) * 1e12)


if __name__ == "__main__":
    sys.exit(Post("post_latch").run(main))
