#!/usr/bin/env python3
"""Threshold sweep figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tokavel.measure import (Post, read_table, slice_thresholds, threshold_figures,
                             values_at_crossings)

# Diode loads of the preamplifiers (d) and first comparators (e), read at their slices' own
# crossings (reviews V3 and X2)
DIODES = {f"d{k}{side}": f"a{k}" for k in (1, 16, 31) for side in "pn"}
COMP1_DIODES = {f"e{k}{side}": f"a{k}" for k in (1, 16, 31) for side in "pn"}


def main(post):
    # Read the DC sweep
    path = post.run_folder() / "thresholds.txt"
    table = read_table(path, ["vd"])
    post.progress(f"{len(table)} sweep points from {path}")

    # Find thresholds of both arrays
    averaged, slopes = slice_thresholds(table, "a")
    unaveraged, _ = slice_thresholds(table, "u")
    post.progress("averaged thresholds in mV: "
                  + " ".join(f"{value * 1e3:.2f}" for value in averaged))

    # Print figures, both extremes of the signed ones
    figures = threshold_figures(averaged, unaveraged, slopes)
    post.figure("dnl_lsb", figures["dnl"].max())
    post.figure("dnl_lsb", figures["dnl"].min())
    post.figure("inl_lsb", figures["inl"].max())
    post.figure("inl_lsb", figures["inl"].min())
    for name in ("sigma_ratio", "avg_sigma_mv", "raw_sigma_mv", "shift1_lsb",
                 "shift31_lsb", "slope1_ratio", "slope31_ratio", "step_mv", "gain_error_pct"):
        post.figure(name, figures[name])

    # Diode-load currents of slices 1, 16 and 31, both extremes
    currents = values_at_crossings(table, DIODES)
    post.progress("diode currents at the crossings in uA: "
                  + " ".join(f"{name} {value * 1e6:.2f}" for name, value in currents.items()))
    post.figure("diode_ua", max(currents.values()) * 1e6)
    post.figure("diode_ua", min(currents.values()) * 1e6)
    currents = values_at_crossings(table, COMP1_DIODES)
    post.progress("first-comparator diode currents at the crossings in uA: "
                  + " ".join(f"{name} {value * 1e6:.2f}" for name, value in currents.items()))
    post.figure("comp1_diode_ua", max(currents.values()) * 1e6)
    post.figure("comp1_diode_ua", min(currents.values()) * 1e6)


if __name__ == "__main__":
    sys.exit(Post("post_thresholds").run(main))
