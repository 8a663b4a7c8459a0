#!/usr/bin/env python3
"""Front-end noise estimate of slice 16"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tokavel.measure import Post, read_table
from tokavel.noise import HOLD_CAPACITANCE, noise_figures


def main(post):
    folder = post.run_folder()
    gain = read_table(folder / "noise_gain.txt", ["frequency", "gain"])
    density = read_table(folder / "noise_density.txt", ["frequency", "onoise_spectrum"])
    post.progress(f"{len(gain)} gain points and {len(density)} noise points")

    temperature = post.temperature_kelvin()
    figures = noise_figures(gain["frequency"], gain["gain"], density["frequency"],
                            density["onoise_spectrum"], temperature, HOLD_CAPACITANCE)
    post.progress(f"DC gain {figures['gain_dc']:.2f} at {temperature:.1f} K, "
                  f"bandwidth {figures['bandwidth_hz'] / 1e6:.0f} MHz")
    for name in ("gain_dc", "bandwidth_hz", "output_noise_uv", "chain_noise_uv", "ktc_noise_uv",
                 "input_noise_uv", "input_noise_lsb"):
        post.figure(name, figures[name])


if __name__ == "__main__":
    sys.exit(Post("post_noise").run(main))
