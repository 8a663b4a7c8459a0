#!/usr/bin/env python3
"""Overdrive recovery figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tokavel.measure import (DECISION_READ, MeasureError, Post, latch_skew,
                             overdrive_decisions, read_table)

MINIMUM_PER_SIGN = 8


def main(post):
    period = post.period()
    read_delay = post.parameter("SIGNOFF_DECISION_READ", DECISION_READ)

    # Read the transient
    path = post.run_folder() / "overdrive.txt"
    table = read_table(path, ["vd", "trk", "c1ltch", "t15", "vdda"])
    post.progress(f"{len(table)} time points, t15 read {read_delay:g} periods "
                  "after each sample")

    # Judge the near-threshold samples
    result = overdrive_decisions(table, period, read_delay)
    post.progress(f"{result['positive']} samples above and {result['negative']} "
                  "below the mid-scale threshold")
    if min(result["positive"], result["negative"]) < MINIMUM_PER_SIGN:
        raise MeasureError(
            f"{MINIMUM_PER_SIGN} near-threshold samples of each sign are needed")
    post.figure("errors", result["errors"])
    post.figure("decisions", result["decision"].size)

    # Print the latch to track skew
    post.figure("skew_ps", latch_skew(table) * 1e12)


if __name__ == "__main__":
    sys.exit(Post("post_overdrive").run(main))
