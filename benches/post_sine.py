#!/usr/bin/env python3
"""Sine conversion figures"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tokavel.measure import (CODE_READ, RECORD, Post, code_record, dynamic_figures,
                             missing_codes, read_table, supply_power, therm_timing)


def main(post):
    period = post.period()
    latency = post.parameter("SIGNOFF_LATENCY", 2.5)
    read_offset = post.parameter("SIGNOFF_CODE_READ", CODE_READ)

    # Read the transient
    folder = post.run_folder()
    table = read_table(folder / "sine.txt")
    post.progress(f"{len(table)} time points, latency {latency:g} periods, "
                  f"codes read {read_offset:g} periods after encclk rises")

    # Take the last complete samples
    record = code_record(table, latency, period, RECORD, read_offset=read_offset)
    codes = record["codes"]
    offset = record["edge_offset"] * 1e12
    post.progress(f"record from {record['samples'][0] * 1e9:.3f} ns, encclk edge "
                  f"minus sample minus latency from {offset.min():.1f} "
                  f"to {offset.max():.1f} ps")
    np.savetxt(folder / "codes.txt", codes, fmt="%d")

    # Print static figures
    post.figure("samples", codes.size)
    post.figure("missing_codes", missing_codes(codes))
    post.figure("max_error_lsb", np.abs(record["errors"]).max())

    # Print dynamic figures
    dynamic = dynamic_figures(codes)
    post.progress(f"signal in bin {dynamic['signal_bin']} of {codes.size}")
    for name in ("sndr_db", "enob", "sfdr_db"):
        post.figure(name, dynamic[name])

    # Print power over the record window
    start = record["samples"][0]
    power = supply_power(table, start, start + codes.size * period)
    post.figure("analog_mw", power * 1e3)

    # Print encoder input timing
    setup, hold = therm_timing(table, record["edges"])
    post.figure("therm_setup_ns", setup * 1e9)
    post.figure("therm_hold_ns", hold * 1e9)


if __name__ == "__main__":
    sys.exit(Post("post_sine").run(main))
