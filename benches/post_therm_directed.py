#!/usr/bin/env python3
"""Directed thermometer timing figures"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tokavel.measure import (MeasureError, Post, logic_edges, read_table, sample_times,
                             transitions, value_at)

BITS = 31
SLICE = 15
FULL_SCALE = 0.2
SETTLED = 1e-4
TAIL = 3
LEVELS = {"upward": "lvlup", "downward": "lvldn"}
COLUMNS = ["vd", "lvlup", "lvldn", "trk", "c2clk", "encclk", "c1p", "c1n", "vdda"] + [
    f"t{bit}" for bit in range(BITS)]


def first_after(edges, times):
    """Index of the first edge after each time, or -1 where none follows."""
    index = np.searchsorted(edges, times, side="right")
    return np.where(index < edges.size, index, -1)


def decision_windows(table, period):
    """Each sample with the c2clk rise that decides it, the next c2clk rise and its encclk edge.

    The decision of a sample starts at the first c2clk rise more than half a period after it
    and lasts until the next c2clk rise. The encclk rise between the two registers it.
    """
    samples = sample_times(table)
    strobes = logic_edges(table, "c2clk", rising=True)
    clocks = logic_edges(table, "encclk", rising=True)
    if strobes.size < 2 or clocks.size == 0:
        raise MeasureError(f"{table.path}: c2clk or encclk has too few rising edges")

    # Keep the samples whose window closes inside the record
    strobe = first_after(strobes, samples + 0.5 * period)
    keep = (strobe >= 0) & (strobe + 1 < strobes.size)
    samples, strobe = samples[keep], strobe[keep]
    start, stop = strobes[strobe], strobes[strobe + 1]

    # Pair each window with its encclk edge
    clock = first_after(clocks, start)
    keep = clock >= 0
    if not np.any(keep):
        raise MeasureError(f"{table.path}: no sample is decided and registered in the record")
    edges = clocks[clock[keep]]
    if np.any(edges >= stop[keep]):
        raise MeasureError(f"{table.path}: an encclk edge does not fall between two c2clk rises")
    return {"samples": samples[keep], "start": start[keep], "stop": stop[keep], "edges": edges}


def bit_timing(changes, windows):
    """Setup, hold and last change of one bit for each window.

    Setup is the encclk edge less the last change inside the window, negative when the change
    comes after the edge. Hold is the first change in the next window less the edge. NaN marks a
    window without such a change.
    """
    changes = np.sort(np.asarray(changes, dtype=float))
    count = windows["edges"].size
    setup = np.full(count, np.nan)
    hold = np.full(count, np.nan)
    last = np.full(count, np.nan)
    for k in range(count):
        inside = changes[(changes >= windows["start"][k]) & (changes < windows["stop"][k])]
        if inside.size:
            last[k] = inside[-1]
            setup[k] = windows["edges"][k] - inside[-1]
        if k + 1 < count:
            following = changes[(changes >= windows["start"][k + 1])
                                & (changes < windows["stop"][k + 1])]
            if following.size:
                hold[k] = following[0] - windows["edges"][k]
    return setup, hold, last


def search_threshold(levels, decisions, name):
    """Input between the highest of the last levels decided low and the lowest decided high.

    Only the last TAIL levels count, because the threshold drifts while the converter settles,
    and a bisection that has lost its threshold ends with decisions of one sign only.
    """
    levels, decisions = levels[-TAIL:], decisions[-TAIL:]
    low = levels[~decisions]
    high = levels[decisions]
    if low.size == 0 or high.size == 0:
        raise MeasureError(f"the {name} search did not decide both ways in its last {TAIL} "
                           f"samples, so it did not reach slice 16's threshold (levels "
                           f"{levels.min() * 1e3:.4f} to {levels.max() * 1e3:.4f} mV)")
    if low.max() >= high.min():
        raise MeasureError(f"the {name} search's decisions are not monotonic in level: "
                           f"{low.max() * 1e3:.6f} mV decided low, {high.min() * 1e3:.6f} mV high")
    return 0.5 * (low.max() + high.min()), high.min() - low.max()


def main(post):
    period = post.period()
    folder = post.run_folder()
    table = read_table(folder / "therm_directed.txt", COLUMNS)
    level = 0.5 * table["vdda"]
    post.progress(f"{len(table)} time points from {table.path}")

    # Pair each sample with its decision window and its encoder edge
    windows = decision_windows(table, period)
    vd = value_at(table, "vd", windows["samples"])
    count = vd.size
    post.progress(f"{count} samples decided and registered, from "
                  f"{windows['samples'][0] * 1e9:.3f} ns")

    # Time every bit in every window
    setups = np.full((BITS, count), np.nan)
    holds = np.full((BITS, count), np.nan)
    lasts = np.full((BITS, count), np.nan)
    for bit in range(BITS):
        changes = transitions(table.scale, table[f"t{bit}"], level)
        setups[bit], holds[bit], lasts[bit] = bit_timing(changes, windows)

    # Require a bit change in every window but the first, which follows the operating point
    quiet = np.flatnonzero(np.all(np.isnan(setups[:, 1:]), axis=0)) + 1
    if quiet.size:
        raise MeasureError(f"{table.path}: no thermometer bit changes for the sample at "
                           f"{windows['samples'][quiet[0]] * 1e9:.3f} ns")
    if np.all(np.isnan(holds)):
        raise MeasureError(f"{table.path}: no thermometer bit changes after an encclk edge")

    # Find the search samples, each after a full-scale sample of the other sign
    search = np.flatnonzero((np.abs(vd) < FULL_SCALE) & (np.r_[0.0, np.abs(vd[:-1])] > FULL_SCALE))
    if search.size == 0:
        raise MeasureError(f"{table.path}: no search sample follows a full-scale sample")
    upward = vd[search - 1] < 0
    after = windows["stop"][search] - 1e-12
    decided_high = value_at(table, "t15", after) > 0.5 * value_at(table, "vdda", after)
    changed = decided_high == upward
    strobe_c1 = (value_at(table, "c1p", windows["start"][search])
                 - value_at(table, "c1n", windows["start"][search]))
    delay = lasts[SLICE, search] - windows["start"][search]

    # Bracket each threshold and check that its search has settled
    residue = np.full(search.size, np.nan)
    for name, chosen in (("upward", upward), ("downward", ~upward)):
        if not np.any(chosen):
            raise MeasureError(f"{table.path}: no {name} search sample")
        levels = vd[search[chosen]]
        centre, width = search_threshold(levels, decided_high[chosen], name)
        residue[chosen] = levels - centre
        final = table[LEVELS[name]][-1]
        move = final - levels[-1]
        post.progress(f"{name} search ends at {final * 1e3:+.5f} mV, {move * 1e6:+.2f} uV from "
                      f"its last sample, threshold {centre * 1e3:+.5f} mV bracketed within "
                      f"{width * 1e6:.2f} uV")
        if abs(move) > SETTLED:
            raise MeasureError(f"the {name} search still moves by {move * 1e3:+.4f} mV "
                               f"after its last sample")

    # List the search samples
    post.progress("search samples: time, direction, input, residue, first comparator at c2clk, "
                  "therm15 and its delay from c2clk, therm15 setup, smallest setup of any bit")
    for n, k in enumerate(search):
        if np.isnan(delay[n]):
            moved, own = "stays        ", "    -    "
        else:
            what = ("rises" if upward[n] else "falls") if changed[n] else "glitch"
            moved = f"{what:6s} {delay[n] * 1e12:6.1f} ps"
            own = f"{setups[SLICE, k] * 1e9:6.3f} ns"
        post.progress(f"  {windows['samples'][k] * 1e9:7.3f} ns {'up  ' if upward[n] else 'down'} "
                      f"{vd[k] * 1e3:+9.5f} mV {residue[n] * 1e6:+10.2f} uV "
                      f"c1 {strobe_c1[n] * 1e3:+7.1f} mV therm15 {moved} setup {own} "
                      f"all {np.nanmin(setups[:, k]) * 1e9:6.3f} ns")

    # Report slice 16's slowest change and its residue
    moved = changed & np.isfinite(delay)
    if not np.any(moved):
        raise MeasureError(f"{table.path}: therm15 never changes after a search sample")
    slowest = np.flatnonzero(moved)[np.argmax(delay[moved])]
    post.progress(f"slowest therm15 change in the {'upward' if upward[slowest] else 'downward'} "
                  f"sample at {windows['samples'][search[slowest]] * 1e9:.3f} ns, "
                  f"{delay[slowest] * 1e12:.1f} ps after c2clk, setup "
                  f"{setups[SLICE, search[slowest]] * 1e9:.3f} ns, residue "
                  f"{residue[slowest] * 1e6:+.2f} uV")

    # Print the smallest setup and hold over every bit and edge
    bit, sample = np.unravel_index(np.nanargmin(setups), setups.shape)
    post.progress(f"smallest setup on therm{bit}, sample at "
                  f"{windows['samples'][sample] * 1e9:.3f} ns, input {vd[sample] * 1e3:+.5f} mV")
    post.figure("therm_setup_directed_ns", setups[bit, sample] * 1e9)
    bit, sample = np.unravel_index(np.nanargmin(holds), holds.shape)
    post.progress(f"smallest hold on therm{bit}, at the edge of the sample at "
                  f"{windows['samples'][sample] * 1e9:.3f} ns")
    post.figure("therm_hold_directed_ns", holds[bit, sample] * 1e9)


if __name__ == "__main__":
    sys.exit(Post("post_therm_directed").run(main))
