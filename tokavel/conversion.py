"""Sampling, code stream, power and timing"""

import numpy as np

from .tables import MeasureError
from .thresholds import LSB, MID_SLICE

BITS = 5
CODES = 2 ** BITS
PERIOD = 2.5e-9
RECORD = 128
CODE_READ = 0.5
DECISION_READ = 1.4
NEAR_THRESHOLD = 0.05
LEAST_OVERDRIVE = 1e-3


def crossings(time, values, level, rising=True):
    """Times at which values cross level upward (or downward), interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    level = np.broadcast_to(np.asarray(level, dtype=float), values.shape)
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before = values[index] - level[index]
    after = values[index + 1] - level[index + 1]
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def transitions(time, values, level):
    """Times of every crossing of level in either direction, sorted."""
    both = np.concatenate([crossings(time, values, level, True),
                           crossings(time, values, level, False)])
    return np.sort(both)


def logic_edges(table, name, rising=True):
    """Edges of a logic column, judged against half of vdda."""
    table.require([name, "vdda"])
    return crossings(table.scale, table[name], 0.5 * table["vdda"], rising)


def sample_times(table):
    """Sampling instants, the falling edges of trk."""
    samples = logic_edges(table, "trk", rising=False)
    if samples.size == 0:
        raise MeasureError(f"{table.path}: trk never falls")
    return samples


def value_at(table, name, times):
    """Linear interpolation of a column at the given times."""
    times = np.asarray(times, dtype=float)
    scale = table.scale
    if times.size and (times.min() < scale[0] or times.max() > scale[-1]):
        raise MeasureError(
            f"{table.path}: '{name}' needed outside {scale[0]:.4g}..{scale[-1]:.4g} s")
    return np.interp(times, scale, table[name])


def ideal_code(vd):
    """Ideal 5-bit quantizer, thresholds at (k - 16) x 25 mV, clamped to 0..31."""
    vd = np.asarray(vd, dtype=float)
    code = np.floor(vd / LSB + 1e-9) + MID_SLICE
    return np.clip(code, 0, CODES - 1).astype(int)


def read_codes(table, times):
    """Codes on b0..b4 at the given times, each bit against half of vdda."""
    times = np.asarray(times, dtype=float)
    level = 0.5 * value_at(table, "vdda", times)
    code = np.zeros(times.shape, dtype=int)
    for bit in range(BITS):
        code += (value_at(table, f"b{bit}", times) > level).astype(int) << bit
    return code


def nearest_edges(edges, targets, period):
    """Index of the edge nearest each target, or -1 if none lies within half a period.

    An exact tie goes to the earlier edge, so a latency midway between two
    edges always picks the same one.
    """
    edges = np.asarray(edges, dtype=float)
    targets = np.asarray(targets, dtype=float)
    result = np.full(targets.shape, -1, dtype=int)
    if edges.size == 0:
        return result
    tie = 1e-3 * period
    after = np.searchsorted(edges, targets)
    for n, (target, index) in enumerate(zip(targets, after)):
        best = -1
        if index > 0:
            best = index - 1
        if index < edges.size and (
                best < 0 or edges[index] - target < target - edges[best] - tie):
            best = index
        if best >= 0 and abs(edges[best] - target) <= 0.5 * period + tie:
            result[n] = best
    return result


def code_record(table, latency, period=PERIOD, count=RECORD, skip_periods=None,
                read_offset=CODE_READ):
    """Code stream of count consecutive samples with its ideal reference.

    The code of sample n is read read_offset periods after the encclk rising
    edge e nearest to s_n + latency periods. Its reference is the ideal code
    of vd at e - latency periods. Without skip_periods the record is the last
    count complete samples of the file, otherwise the first count samples
    after skip_periods periods from the start.
    """
    table.require(["vd", "trk", "encclk", "vdda"] + [f"b{bit}" for bit in range(BITS)])
    time = table.scale
    samples = sample_times(table)
    edges = logic_edges(table, "encclk", rising=True)
    if edges.size == 0:
        raise MeasureError(f"{table.path}: encclk never rises")

    # Pair each sample with its register edge
    index = nearest_edges(edges, samples + latency * period, period)
    complete = index >= 0
    safe = np.where(index >= 0, index, 0)
    complete &= edges[safe] + read_offset * period <= time[-1]
    complete &= edges[safe] - latency * period >= time[0]

    # Choose the record
    candidates = np.flatnonzero(complete)
    if skip_periods is not None:
        candidates = candidates[samples[candidates] >= time[0] + skip_periods * period]
        chosen = candidates[:count]
    else:
        chosen = candidates[-count:]
    if chosen.size < count:
        raise MeasureError(
            f"{table.path}: {chosen.size} complete samples, {count} needed")
    if np.any(np.diff(chosen) != 1):
        raise MeasureError(f"{table.path}: record samples are not consecutive")
    edge_index = index[chosen]
    if np.any(np.diff(edge_index) != 1):
        raise MeasureError(
            f"{table.path}: encclk edges do not follow samples one to one")

    # Read codes and reference
    sample = samples[chosen]
    edge = edges[edge_index]
    code = read_codes(table, edge + read_offset * period)
    reference = ideal_code(value_at(table, "vd", edge - latency * period))
    return {
        "samples": sample,
        "edges": edge,
        "vd": value_at(table, "vd", sample),
        "codes": code,
        "reference": reference,
        "errors": code - reference,
        "edge_offset": edge - sample - latency * period,
    }


def missing_codes(codes):
    """Number of codes 0..31 that never appear."""
    present = np.unique(np.asarray(codes, dtype=int))
    return int(CODES - np.count_nonzero((present >= 0) & (present < CODES)))


def window_mean(time, values, start, stop):
    """Time average of values over start..stop by trapezoids on the given grid."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not stop > start:
        raise MeasureError("averaging window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"averaging window {start:.4g}..{stop:.4g} s lies outside the data")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    curve = np.interp(grid, time, values)
    return float(np.trapezoid(curve, grid) / (stop - start))


SUPPLIES = ("vdda", "vrt", "vrb", "vbsup")


def supply_power(table, start, stop, supplies=SUPPLIES):
    """Mean power delivered by the supply sources over start..stop, in watts.

    A source delivering power has a negative current, so its power is -v * i.
    """
    names = []
    for supply in supplies:
        names += [supply, f"i{supply}"]
    table.require(names)
    total = 0.0
    for supply in supplies:
        delivered = -table[supply] * table[f"i{supply}"]
        total += window_mean(table.scale, delivered, start, stop)
    return total


def setup_hold(edges, changes):
    """Worst setup and hold of bit changes around clock edges.

    Setup is the time from the last change at or before an edge to the edge,
    hold the time from the edge to the next change after it. An edge with no
    change on one side gives no value for that side.
    """
    edges = np.asarray(edges, dtype=float)
    changes = np.sort(np.asarray(changes, dtype=float))
    if changes.size == 0:
        raise MeasureError("no bit changes, setup and hold cannot be measured")
    before = np.searchsorted(changes, edges, side="right") - 1
    setups = edges[before >= 0] - changes[before[before >= 0]]
    after = before + 1
    holds = changes[after[after < changes.size]] - edges[after < changes.size]
    if setups.size == 0 or holds.size == 0:
        raise MeasureError("bit changes do not surround any clock edge")
    return float(setups.min()), float(holds.min())


def therm_timing(table, edges, bits=CODES - 1):
    """Worst setup and hold of t0..t30 at the given encclk edges."""
    names = [f"t{bit}" for bit in range(bits)]
    table.require(names + ["vdda"])
    level = 0.5 * table["vdda"]
    changes = np.concatenate([transitions(table.scale, table[name], level)
                              for name in names])
    return setup_hold(edges, changes)


def latch_skew(table):
    """Mean delay from each c1ltch rising edge to the next trk rising edge."""
    latches = logic_edges(table, "c1ltch", rising=True)
    tracks = logic_edges(table, "trk", rising=True)
    following = np.searchsorted(tracks, latches, side="right")
    paired = following < tracks.size
    if not np.any(paired):
        raise MeasureError(f"{table.path}: no c1ltch rising edge is followed by trk rising")
    return float(np.mean(tracks[following[paired]] - latches[paired]))


def overdrive_decisions(table, period=PERIOD, read_delay=DECISION_READ,
                        window=NEAR_THRESHOLD):
    """Mid-scale decisions for the samples near the threshold.

    The decision of sample n is t15 read read_delay periods after it, expected
    high when vd is above zero.
    """
    table.require(["vd", "trk", "t15", "vdda"])
    samples = sample_times(table)
    samples = samples[samples + read_delay * period <= table.scale[-1]]
    vd = value_at(table, "vd", samples)
    # Skip samples within LEAST_OVERDRIVE of the threshold, whose decision is free
    near = (np.abs(vd) < window) & (np.abs(vd) > LEAST_OVERDRIVE)
    reads = samples[near] + read_delay * period
    decision = value_at(table, "t15", reads) > 0.5 * value_at(table, "vdda", reads)
    expected = vd[near] > 0
    return {
        "samples": samples[near],
        "vd": vd[near],
        "decision": decision,
        "expected": expected,
        "errors": int(np.count_nonzero(decision != expected)),
        "positive": int(np.count_nonzero(expected)),
        "negative": int(np.count_nonzero(~expected)),
    }
