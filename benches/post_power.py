#!/usr/bin/env python3
"""Power by block while converting"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tokavel.measure import MeasureError, Post, read_table
from tokavel.power import BLOCK_TITLES, BLOCKS, block_power

# Periods run before the averaged ones, and periods averaged
SETTLE_PERIODS = 2
AVERAGED_PERIODS = 8


def main(post):
    period = post.period()
    path = post.run_folder() / "supplies.txt"
    table = read_table(path)

    # Average over whole periods at the end of the run
    start = SETTLE_PERIODS * period
    stop = (SETTLE_PERIODS + AVERAGED_PERIODS) * period
    if table.scale[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{path}: the run ends at {table.scale[-1] * 1e9:.3f} ns, before "
                           f"the {AVERAGED_PERIODS} averaged periods end at {stop * 1e9:.3f} ns")
    post.progress(f"{len(table)} time points, power averaged from {start * 1e9:.3f} "
                  f"to {stop * 1e9:.3f} ns")

    # Print the power of each block and the sum
    power = block_power(table, start, stop)
    for block in BLOCKS:
        post.progress(f"{BLOCK_TITLES[block]}: {power[block] * 1e3:.4f} mW")
        post.figure(f"power_{block}_mw", power[block] * 1e3)
    post.figure("power_total_mw", sum(power.values()) * 1e3)


if __name__ == "__main__":
    sys.exit(Post("post_power").run(main))
