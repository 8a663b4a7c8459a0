#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from tokavel.measure import (LSB, PERIOD, RECORD, SLICES, MeasureError, dnl_inl,
                             endpoint_residuals, read_table, slice_thresholds,
                             threshold_figures)
from tokavel.model import convert
from plot_spectrum import draw_spectrum
from tokavel.power import BLOCK_TITLES, BLOCKS
from tokavel.runs import read_figures, run_folder

CORNER_ORDER = ("tt", "ss_cold", "ff_hot")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
ORIGIN = "Extracted preamplifier array, other blocks schematic."
MODEL_ORIGIN = "Real-number model with parameters from block runs on the same netlists."
# Coherent input frequencies of a 128-sample record at 400 MS/s, in cycles a record
MODEL_CYCLES = (3, 11, 21, 31, 41, 51, 61, 63)
HF_AMPLITUDE = 0.37762
LF_FREQUENCY = 9.375e6
LF_AMPLITUDE = 0.42371
DNL_LIMIT = 0.4
INL_LIMIT = 0.5
RATIO_LIMIT = 0.5
COLORS = {"averaged": "tab:blue", "unaveraged": "tab:orange"}


def progress(message):
    print(f"plot_datasheet: {message}", flush=True)


def corner_key(corner):
    return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner)


def bench_folders(run, bench):
    """Run folders of one bench in a signoff sim output folder, by folder name."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise MeasureError(f"{run}: no {bench} runs (expected {folder})")
    found = {path.name: path for path in sorted(folder.iterdir()) if path.is_dir()}
    if not found:
        raise MeasureError(f"{folder}: no run folders")
    return found


# Thresholds over mismatch

def load_thresholds(run, samples):
    """Averaged and unaveraged thresholds of every sample of a thresholds run, by corner."""
    grouped = {}
    for name, folder in bench_folders(run, "thresholds").items():
        match = SAMPLE_FOLDER.match(name)
        if name in CORNER_ORDER:
            continue
        if not match:
            raise MeasureError(f"{folder}: neither a corner nor a mismatch sample")
        grouped.setdefault(match["corner"], []).append((int(match["sample"]), folder))
    missing = [corner for corner in CORNER_ORDER if corner not in grouped]
    if missing:
        raise MeasureError(f"{run}: no thresholds samples at {', '.join(missing)}")
    corners = {}
    for corner, folders in grouped.items():
        if len(folders) != samples:
            raise MeasureError(f"{run}: {len(folders)} samples at {corner}, {samples} expected")
        averaged, unaveraged, slopes = [], [], []
        for _, folder in sorted(folders):
            table = read_table(folder / "thresholds.txt", ["vd"])
            thresholds, slope = slice_thresholds(table, "a")
            averaged.append(thresholds)
            slopes.append(slope)
            unaveraged.append(slice_thresholds(table, "u")[0])
        corners[corner] = {"averaged": np.array(averaged), "unaveraged": np.array(unaveraged),
                           "slopes": np.array(slopes), "run": str(run)}
        progress(f"{samples} samples at {corner} from {run}")
    return corners


def threshold_summary(data):
    """Errors, linearity and sigma ratio of each sample of one corner."""
    summary = {"run": data["run"]}
    for array in ("averaged", "unaveraged"):
        errors, dnl, inl = [], [], []
        for thresholds in data[array]:
            errors.append(endpoint_residuals(thresholds)[0] * 1e3)
            sample_dnl, sample_inl = dnl_inl(thresholds)
            dnl.append(sample_dnl)
            inl.append(sample_inl)
        summary[array] = {"error_mv": np.array(errors), "dnl": np.array(dnl),
                          "inl": np.array(inl)}
    summary["ratio"] = np.array([
        threshold_figures(averaged, unaveraged, slopes)["sigma_ratio"]
        for averaged, unaveraged, slopes in zip(data["averaged"], data["unaveraged"],
                                                data["slopes"])])
    return summary


def worst_corner(summaries):
    """Corner whose averaged array reaches the largest INL magnitude over its samples."""
    if not summaries:
        raise MeasureError("no thresholds runs")
    return max(summaries, key=lambda corner: np.abs(summaries[corner]["averaged"]["inl"]).max())


# Power by block

def load_power(run, corners=CORNER_ORDER):
    """Power of each block in mW from a power run, by corner, in corner order."""
    names = [f"power_{block}_mw" for block in BLOCKS]
    breakdown = {}
    for corner in corners:
        found = read_figures(run_folder(run, "power", corner), names + ["power_total_mw"])
        breakdown[corner] = {block: found[f"power_{block}_mw"] for block in BLOCKS}
        total = sum(breakdown[corner].values())
        if abs(total - found["power_total_mw"]) > 1e-3 * found["power_total_mw"]:
            raise MeasureError(f"{run}: blocks at {corner} add up to {total:.3f} mW, "
                               f"not the printed {found['power_total_mw']:.3f} mW")
        progress(f"power at {corner}: {total:.3f} mW")
    return breakdown


# Model and transistor SNDR

def model_sweep(run, corners=CORNER_ORDER, cycles=MODEL_CYCLES):
    """SNDR in dB of the model at each corner over input frequency, from its run folders."""
    sweep = {}
    for corner in corners:
        folder = run_folder(run, "model", corner)
        points = []
        for count in cycles:
            frequency = count / RECORD / PERIOD
            figures = convert(folder, frequency, HF_AMPLITUDE, f"sweep_{count}.txt")
            points.append((frequency, figures["sndr_db"]))
        lf = convert(folder, LF_FREQUENCY, LF_AMPLITUDE, "sweep_lf.txt")["sndr_db"]
        sweep[corner] = {"points": np.array(points), "lf_sndr_db": lf}
        progress(f"model at {corner}: " + ", ".join(
            f"{sndr:.2f} dB at {frequency / 1e6:.3f} MHz" for frequency, sndr in points))
    return sweep


def transistor_points(run, bench, corners):
    """SNDR in dB of a sine bench at the corners where run holds it."""
    points = {}
    for corner in corners:
        points[corner] = read_figures(run_folder(run, bench, corner), ["sndr_db"])["sndr_db"]
    return points


# Drawing

def finish(figure, path, caption):
    figure.text(0.01, 0.01, caption, fontsize=6.5, va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)
    progress(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def plot_errors(summary, corner, path, caption):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    slices = np.arange(1, SLICES + 1)
    for shift, array in ((-0.15, "averaged"), (0.15, "unaveraged")):
        errors = summary[array]["error_mv"]
        for sample in errors:
            axes.plot(slices + shift, sample, ".", color=COLORS[array], alpha=0.35, ms=3)
        sigma = np.std(errors, axis=0)
        axes.plot(slices + shift, sigma, "-", color=COLORS[array], lw=1.2,
                  label=f"{array}, sigma per slice")
        axes.plot(slices + shift, -sigma, "-", color=COLORS[array], lw=1.2)
    axes.axhline(0.0, color="0.5", lw=0.6)
    axes.set_xlabel("Slice")
    axes.set_ylabel("Error from endpoint line (mV)")
    axes.set_xlim(0, SLICES + 1)
    axes.set_title(f"Threshold error, {len(errors)} seeds at {corner}")
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(True, alpha=0.3)
    finish(figure, path, caption)


def plot_ratio(summaries, path, caption):
    figure, axes = plt.subplots(figsize=(5.0, 3.3))
    corners = sorted(summaries, key=corner_key)
    for position, corner in enumerate(corners):
        ratio = summaries[corner]["ratio"]
        axes.plot(np.full(ratio.size, position), ratio, "o", color="tab:blue", alpha=0.4, ms=4)
        axes.plot([position - 0.25, position + 0.25], [ratio.mean()] * 2, color="k", lw=1.5)
        axes.annotate(f"mean {ratio.mean():.3f}", (position + 0.28, ratio.mean()),
                      fontsize=7, va="center")
    axes.axhline(RATIO_LIMIT, color="tab:red", ls="--", lw=1, label="limit of the mean")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.5, len(corners) - 0.1)
    axes.set_ylim(0, 0.6)
    axes.set_ylabel("Averaged / unaveraged sigma")
    axes.set_title("Averaging ratio, each seed and the mean")
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(True, alpha=0.3)
    finish(figure, path, caption)


def plot_linearity(summary, corner, path, caption):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for axes, key, limit, first in ((top, "dnl", DNL_LIMIT, 1.5), (bottom, "inl", INL_LIMIT, 1)):
        for array, alpha in (("unaveraged", 0.25), ("averaged", 0.6)):
            values = summary[array][key]
            position = first + np.arange(values.shape[1])
            axes.fill_between(position, values.min(axis=0), values.max(axis=0),
                              color=COLORS[array], alpha=alpha, step="mid",
                              label=f"{array}, range of {len(values)} seeds")
        axes.axhline(limit, color="tab:red", ls="--", lw=1)
        axes.axhline(-limit, color="tab:red", ls="--", lw=1)
        axes.set_ylabel(f"{key.upper()} (LSB)")
        axes.grid(True, alpha=0.3)
    top.set_title(f"Threshold DNL and INL at {corner}, limits dashed")
    top.legend(fontsize=7, loc="upper right", ncol=2)
    bottom.set_xlabel("Slice (DNL between neighbours)")
    bottom.set_xlim(0, SLICES + 1)
    finish(figure, path, caption)


def plot_power(breakdown, path, caption):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    corners = list(breakdown)
    bottom = np.zeros(len(corners))
    colors = plt.get_cmap("tab10").colors
    for index, block in enumerate(BLOCKS):
        values = np.array([breakdown[corner][block] for corner in corners])
        axes.bar(corners, values, 0.55, bottom=bottom, color=colors[index],
                 label=BLOCK_TITLES[block])
        bottom += values
    for position, total in enumerate(bottom):
        axes.annotate(f"{total:.1f} mW", (position, total), ha="center", va="bottom", fontsize=8)
    axes.set_ylabel("Power (mW)")
    axes.set_ylim(0, bottom.max() * 1.15)
    axes.set_xlim(-0.6, len(corners) - 0.4)
    axes.set_title("Power by block at 400 MS/s, 190.625 MHz input")
    handles, labels = axes.get_legend_handles_labels()
    axes.legend(handles[::-1], labels[::-1], fontsize=7, loc="upper left",
                bbox_to_anchor=(1.02, 1.0))
    axes.grid(True, axis="y", alpha=0.3)
    finish(figure, path, caption)


def plot_spectrum(codes, path, caption):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    draw_spectrum(axes, codes, 1.0 / PERIOD)
    finish(figure, path, caption)


def plot_sndr(sweep, hf_points, lf_points, path, caption):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    colors = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    for corner in sorted(sweep, key=corner_key):
        points = sweep[corner]["points"]
        color = colors.get(corner, "k")
        axes.plot(points[:, 0] / 1e6, points[:, 1], "-", color=color, lw=1.2,
                  label=f"model, {corner}, -0.5 dBFS")
        axes.plot(LF_FREQUENCY / 1e6, sweep[corner]["lf_sndr_db"], "^", mfc="none",
                  color=color, ms=6)
        if corner in hf_points:
            axes.plot(190.625, hf_points[corner], "o", color=color, ms=6,
                      label=f"transistors, {corner}")
        if corner in lf_points:
            axes.plot(LF_FREQUENCY / 1e6, lf_points[corner], "^", color=color, ms=6)
    axes.axhline(25, color="0.3", ls="--", lw=1)
    axes.set_xlabel("Input frequency (MHz)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_xlim(0, 205)
    axes.set_title("SNDR against input frequency at 400 MS/s")
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    axes.grid(True, alpha=0.3)
    finish(figure, path, caption)


def load_codes(folder):
    path = Path(folder) / "codes.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    try:
        codes = np.loadtxt(path, dtype=int, ndmin=1)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if codes.size != RECORD:
        raise MeasureError(f"{path}: {codes.size} codes, not {RECORD}")
    return codes


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from signoff runs.")
    parser.add_argument("--signoff", type=Path, required=True,
                        help="output folder of a whole signoff run of tokavel.toml")
    parser.add_argument("--power", type=Path, required=True, help="power runs at every corner")
    parser.add_argument("--agreement", type=Path, required=True,
                        help="folder of make model-agreement, with model and transistor runs")
    parser.add_argument("--sine", type=Path, nargs="*", default=[],
                        help="further sine_hf runs, one corner each, for the SNDR plot")
    parser.add_argument("--samples", type=int, default=20, help="mismatch samples a corner")
    parser.add_argument("--source", required=True, help="source revision the runs were made on")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNGs")
    arguments = parser.parse_args(arguments)

    try:
        arguments.out.mkdir(parents=True, exist_ok=True)
        source = f"source {arguments.source}"

        # Draw the threshold plots
        summaries = {corner: threshold_summary(data) for corner, data in
                     load_thresholds(arguments.signoff, arguments.samples).items()}
        worst = worst_corner(summaries)
        progress(f"worst corner by averaged INL: {worst}")
        single = (f"thresholds bench, {arguments.samples} seeds at {worst}, run "
                  f"{arguments.signoff}, {source}. {ORIGIN}")
        plot_errors(summaries[worst], worst, arguments.out / "threshold_error.png",
                    single + " Sigma per slice over the seeds.")
        plot_linearity(summaries[worst], worst, arguments.out / "threshold_linearity.png", single)
        plot_ratio(summaries, arguments.out / "averaging_ratio.png",
                   f"thresholds bench, {arguments.samples} seeds a corner, run "
                   f"{arguments.signoff}, {source}. {ORIGIN}")

        # Draw the power plot
        plot_power(load_power(arguments.power), arguments.out / "power_breakdown.png",
                   f"power bench, eight periods of the 190.625 MHz sine at nominal matching, "
                   f"run {arguments.power}, {source}. {ORIGIN}")

        # Draw the typical spectrum
        plot_spectrum(load_codes(run_folder(arguments.signoff, "sine_hf", "tt")),
                      arguments.out / "spectrum_tt.png",
                      f"sine_hf bench at tt, nominal matching, run {arguments.signoff}, "
                      f"{source}. {ORIGIN}")

        # Draw SNDR against frequency
        sweep = model_sweep(arguments.agreement / "model")
        hf = transistor_points(arguments.signoff, "sine_hf", ["tt"])
        for run in arguments.sine:
            corners = [path.name for path in sorted((run / "spec" / "sine_hf").glob("*"))]
            for corner, sndr in transistor_points(run, "sine_hf", corners).items():
                if corner in hf:
                    raise MeasureError(f"{run}: a second sine_hf run at {corner}")
                hf[corner] = sndr
        lf = transistor_points(arguments.agreement / "transistor", "sine_lf", CORNER_ORDER)
        plot_sndr(sweep, hf, lf, arguments.out / "sndr_frequency.png",
                  f"Lines: model at nominal matching, run {arguments.agreement / 'model'}. "
                  f"Filled: transistors, sine_hf runs "
                  f"{', '.join(map(str, [arguments.signoff, *arguments.sine]))} and sine_lf run "
                  f"{arguments.agreement / 'transistor'}. Triangles: 9.375 MHz at +0.5 dBFS, "
                  f"open for the model. {source}. {ORIGIN}")
    except (MeasureError, OSError) as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
