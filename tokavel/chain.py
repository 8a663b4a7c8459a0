"""Comparator chain thresholds, DC and clocked"""

import numpy as np

from .blocks import regeneration_tau
from .conversion import crossings, logic_edges, value_at
from .tables import MeasureError
from .thresholds import zero_crossing

# q is read this long after the StrongARM's clock rises, once the SR latch has settled
READ_DELAY = 0.6e-9
# the staircase must be flat this long before and after each sampling instant
QUIET = 0.2e-9
FLAT = 1e-6
# swing at which the first comparator's regeneration time is taken
GROWN = 0.1


def dc_crossings(table):
    """Thresholds of the first comparator and the preamplifier in one DC sweep.

    The first comparator's offset is the preamplifier output at the first
    comparator's own zero crossing, which is the differential input its slice
    needs to balance.
    """
    table.require(["vd", "pre", "c1"])
    vd = table["vd"]
    threshold, slope = zero_crossing(vd, table["c1"], "first comparator")
    preamp, gain = zero_crossing(vd, table["pre"], "preamplifier")
    order = np.argsort(vd)
    return {
        "threshold": threshold,
        "slope": slope,
        "preamp_threshold": preamp,
        "preamp_gain": gain,
        "comp1_offset": float(np.interp(threshold, vd[order], table["pre"][order])),
    }


def _last_before(edges, time):
    earlier = edges[edges < time]
    return float(earlier[-1]) if earlier.size else None


def chain_decisions(table, read_delay=READ_DELAY):
    """One row a StrongARM decision, with the input level it decided on.

    Each decision is traced back through the first comparator's latch edge
    to the sampling instant, so no latency is assumed. Returns a dict of
    arrays: sample (time), level (vd at the sample), prelatch (first
    comparator output where its track ends), strobe (its output at the
    StrongARM's clock edge), decision (+1 or -1), regeneration (time from
    the latch edge until the output reaches GROWN, NaN if not before the
    StrongARM's clock) and tau (growth time constant, NaN if not found).
    """
    table.require(["vd", "c1", "trk", "c1trk", "c1ltch", "c2clk", "q", "qb", "vdda"])
    time = table.scale
    samples = logic_edges(table, "trk", rising=False)
    track_ends = logic_edges(table, "c1trk", rising=False)
    latches = logic_edges(table, "c1ltch", rising=True)
    strobes = logic_edges(table, "c2clk", rising=True)
    if samples.size == 0 or latches.size == 0 or strobes.size == 0:
        raise MeasureError(f"{table.path}: trk never falls, c1ltch never rises or c2clk never rises")

    rows = {name: [] for name in ("sample", "level", "prelatch", "strobe", "decision",
                                  "regeneration", "tau")}
    for index, strobe in enumerate(strobes):
        # Trace the decision back to its sample
        latch = _last_before(latches, strobe)
        if latch is None:
            continue
        sample = _last_before(samples, latch)
        if sample is None:
            continue
        track_end = _last_before(track_ends, latch)
        if track_end is None or track_end <= sample:
            raise MeasureError(
                f"{table.path}: no c1trk fall between the sample at {sample * 1e9:.3f} ns "
                f"and the latch edge at {latch * 1e9:.3f} ns")

        # Check the input is flat around the sampling instant
        window = (time >= sample - QUIET) & (time <= sample + QUIET)
        if sample - QUIET < time[0] or not np.any(window):
            continue
        level = float(value_at(table, "vd", [sample])[0])
        spread = np.ptp(table["vd"][window])
        if spread > FLAT:
            raise MeasureError(
                f"{table.path}: vd moves by {spread * 1e3:.3f} mV around the sample "
                f"at {sample * 1e9:.3f} ns")

        # Read the decision once the SR latch has settled
        read = strobe + read_delay
        if index + 1 < strobes.size and read >= strobes[index + 1]:
            raise MeasureError(f"{table.path}: c2clk edges are closer than {read_delay * 1e9:g} ns")
        if read > time[-1]:
            continue
        q, qb, vdda = (float(value_at(table, name, [read])[0]) for name in ("q", "qb", "vdda"))
        if (q > 0.5 * vdda) == (qb > 0.5 * vdda):
            raise MeasureError(
                f"{table.path}: q and qb are both {'high' if q > 0.5 * vdda else 'low'} "
                f"at {read * 1e9:.3f} ns")

        rows["sample"].append(sample)
        rows["level"].append(level)
        rows["prelatch"].append(float(value_at(table, "c1", [track_end])[0]))
        rows["strobe"].append(float(value_at(table, "c1", [strobe])[0]))
        rows["decision"].append(1 if q > qb else -1)

        # Time the first comparator's growth up to the StrongARM's clock
        window = (time >= latch) & (time <= strobe)
        grown = crossings(time[window], np.abs(table["c1"][window]), GROWN, rising=True)
        rows["regeneration"].append(grown[0] - latch if grown.size else np.nan)
        tau = regeneration_tau(time[window], table["c1"][window])
        rows["tau"].append(np.nan if tau is None else tau)
    if not rows["sample"]:
        raise MeasureError(f"{table.path}: no complete decision in the record")
    return {name: np.array(values) for name, values in rows.items()}


def clocked_threshold(levels, decisions, regeneration, tau):
    """Level at which the decisions of one monotonic sweep first change, in time order.

    A rising sweep must start low and a falling one high. Only the first
    change counts, because every decision before it follows a decision of
    the same sign, and the chain remembers the last decision. Within the two
    levels around the change, the first comparator's imbalance at its latch
    edge is taken as exp(-regeneration / tau) with the decision's sign (zero if
    it never grew), and the threshold is placed where that imbalance crosses zero.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    regeneration = np.asarray(regeneration, dtype=float)
    tau = np.asarray(tau, dtype=float)
    if not (levels.size == decisions.size == regeneration.size == tau.size) or levels.size < 2:
        raise MeasureError("levels, decisions and regeneration times must be equal in number, "
                           "at least two")
    if not np.all(np.isin(decisions, (-1, 1))):
        raise MeasureError("decisions must be +1 or -1")
    steps = np.diff(levels)
    if np.all(steps > 0):
        start, word = -1, "rising"
    elif np.all(steps < 0):
        start, word = 1, "falling"
    else:
        raise MeasureError("levels must rise or fall at every step")

    # Find the first change
    if decisions[0] != start:
        side = "below" if start == -1 else "above"
        raise MeasureError(f"the {word} sweep decides {decisions[0]:+d} at its first level "
                           f"{levels[0] * 1e3:.3f} mV, so the threshold lies {side} it")
    changed = np.flatnonzero(decisions != start)
    if changed.size == 0:
        side = "above" if start == -1 else "below"
        raise MeasureError(f"the {word} sweep never changes its decision, so the threshold "
                           f"lies {side} {levels[-1] * 1e3:.3f} mV")
    before, after = changed[0] - 1, changed[0]
    low, high = (before, after) if start == -1 else (after, before)

    # Interpolate the imbalance between the lower and the higher level
    constants = [tau[k] for k in (low, high) if np.isfinite(tau[k]) and tau[k] > 0]
    fraction = 0.5
    if constants:
        constant = float(np.mean(constants))
        sizes = [np.exp(-regeneration[k] / constant) if np.isfinite(regeneration[k]) else 0.0
                 for k in (low, high)]
        if sum(sizes) > 0:
            fraction = sizes[0] / (sizes[0] + sizes[1])
    return float(levels[low] + fraction * (levels[high] - levels[low]))


def split_sweeps(levels):
    """Index arrays of the rising sweep up to the highest level and the falling one after it."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 3:
        raise MeasureError("at least three levels are needed for a sweep up and down")
    peak = int(np.argmax(levels))
    steps = np.diff(levels)
    if peak in (0, levels.size - 1) or np.any(steps[:peak] <= 0) or np.any(steps[peak:] >= 0):
        text = " ".join(f"{level * 1e3:.2f}" for level in levels)
        raise MeasureError(f"levels do not rise to one peak and fall again: {text} mV")
    indices = np.arange(levels.size)
    return indices[:peak + 1], indices[peak:]


def tracked_threshold(levels, prelatch):
    """Zero crossing of the straight line through the first comparator's tracked outputs."""
    levels = np.asarray(levels, dtype=float)
    prelatch = np.asarray(prelatch, dtype=float)
    if levels.size < 2 or np.unique(levels).size < 2:
        raise MeasureError("at least two distinct levels are needed")
    slope, intercept = np.polyfit(levels, prelatch, 1)
    if slope <= 0:
        raise MeasureError("the tracked output does not rise with the input")
    return float(-intercept / slope)


def phase_times(table, period, start):
    """50 % points of each phase within one period, after its rising clock edge at start."""
    names = ("trk", "rstb", "c1trk", "c1ltch", "c1eqb", "c2clk")
    table.require(list(names) + ["vdda"])
    times = {}
    for name in names:
        for rising, word in ((True, "rise"), (False, "fall")):
            edges = logic_edges(table, name, rising)
            edges = edges[(edges >= start) & (edges < start + period)]
            if edges.size != 1:
                raise MeasureError(
                    f"{table.path}: {name} has {edges.size} {word} edges in the period from "
                    f"{start * 1e9:.3f} ns")
            times[f"{name}_{word}"] = float(edges[0] - start)
    return times
