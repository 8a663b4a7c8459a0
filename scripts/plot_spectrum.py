#!/usr/bin/env python3
"""Code spectrum plot"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from tokavel.measure import (PERIOD, RECORD, MeasureError, code_record,
                             dynamic_figures, read_table)


def load_codes(folder, latency, period):
    path = folder / "codes.txt"
    if path.is_file():
        codes = []
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if not line.strip():
                continue
            try:
                codes.append(int(line))
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{line.strip()}' is not a code") from None
        return np.array(codes), path
    path = folder / "sine.txt"
    return code_record(read_table(path), latency, period, RECORD)["codes"], path


def draw_spectrum(axes, codes, fclk):
    """Bins of a code record relative to a full-scale sine; returns its dynamic figures."""
    figures = dynamic_figures(codes)
    power = figures["power"]
    full_scale = (2 ** 5 / 2) ** 2 / 2
    level = 10 * np.log10(np.maximum(power, 1e-20) / full_scale)
    frequency = np.arange(power.size) * fclk / codes.size / 1e6
    axes.vlines(frequency[1:], -120, level[1:], color="tab:blue")
    axes.plot(frequency[figures["signal_bin"]], level[figures["signal_bin"]], "o",
              color="tab:red")
    axes.set_ylim(-100, 5)
    axes.set_xlim(0, frequency[-1])
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_title(f"SNDR {figures['sndr_db']:.2f} dB, "
                   f"SFDR {figures['sfdr_db']:.2f} dB, {codes.size} codes")
    axes.grid(True, alpha=0.3)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Plot the spectrum of a sine run's codes.")
    parser.add_argument("folder", type=Path, help="run folder holding codes.txt or sine.txt")
    parser.add_argument("output", type=Path, help="PNG file to write")
    parser.add_argument("--latency", type=float, default=2.5,
                        help="latency in periods, used only when reading sine.txt")
    parser.add_argument("--fclk", type=float, default=1.0 / PERIOD, help="clock frequency in Hz")
    arguments = parser.parse_args()

    try:
        # Compute the spectrum
        codes, source = load_codes(arguments.folder, arguments.latency, 1.0 / arguments.fclk)
        print(f"plot_spectrum: {codes.size} codes from {source}")

        # Draw the bins relative to a full-scale sine
        figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
        draw_spectrum(axes, codes, arguments.fclk)
        figure.tight_layout()
        figure.savefig(arguments.output)
        plt.close(figure)
    except (MeasureError, OSError) as error:
        print(f"plot_spectrum: error: {error}", file=sys.stderr)
        return 1
    print(f"plot_spectrum: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
