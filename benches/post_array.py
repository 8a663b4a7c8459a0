#!/usr/bin/env python3
"""Preamplifier array figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tokavel.array import array_figures
from tokavel.measure import Post, read_table


def main(post):
    # Read the DC sweep
    path = post.run_folder() / "array.txt"
    table = read_table(path, ["vd"])
    post.progress(f"{len(table)} sweep points from {path}")

    # Find the crossings of slices 1 to 31
    figures = array_figures(table, "a")
    post.progress("crossings in mV: " + " ".join(f"{value * 1e3:.2f}" for value in figures["crossings"]))
    post.progress(f"largest INL at slice {figures['worst']}")

    # Print both extremes of the INL and the endpoint step
    post.figure("inl_lsb", figures["inl"].max())
    post.figure("inl_lsb", figures["inl"].min())
    post.figure("step_mv", figures["step"] * 1e3)
    post.figure("slope16", figures["slopes"][15])


if __name__ == "__main__":
    sys.exit(Post("post_array").run(main))
