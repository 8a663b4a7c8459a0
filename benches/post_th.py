#!/usr/bin/env python3
"""Track-and-hold gain figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tokavel.blocks import gain_profile
from tokavel.measure import Post, read_table

SPAN = 0.4237


def main(post):
    # Read the DC sweep
    path = post.run_folder() / "th.txt"
    table = read_table(path, ["vd", "vo", "vcmo"])
    post.progress(f"{len(table)} sweep points, gain judged over +-{SPAN} V")

    # Print the gain and the output common mode
    gain = gain_profile(table["vd"], table["vo"], SPAN)
    post.figure("gain_min", gain["min"])
    post.figure("gain_mid", gain["mid"])
    middle = abs(table["vd"]).argmin()
    post.figure("cm_v", table["vcmo"][middle])


if __name__ == "__main__":
    sys.exit(Post("post_th").run(main))
