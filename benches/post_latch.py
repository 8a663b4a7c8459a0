#!/usr/bin/env python3
"""Comparator latch figures"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tokavel.blocks import latch_figures
from tokavel.measure import MeasureError, Post, read_table


def main(post):
    period = post.period()

    # Read the transient
    path = post.run_folder() / "latch.txt"
    table = read_table(path, ["c1ltch", "c2clk", "c1p", "c1n", "q", "qb", "vdda"])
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
    post.progress(f"{result['decisions']} latch periods judged")
    post.figure("strobe_swing_v", result["swing_v"])
    post.figure("regeneration_ps", result["regeneration_s"] * 1e12)
    post.figure("regeneration_tau_ps", result["tau_s"] * 1e12)
    post.figure("errors", result["errors"])
    post.figure("equal_ps", result["equal_s"] * 1e12)


if __name__ == "__main__":
    sys.exit(Post("post_latch").run(main))
