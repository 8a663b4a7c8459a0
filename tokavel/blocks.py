"""Block bench figures: track-and-hold gain and comparator latching"""

import numpy as np

from .conversion import crossings, logic_edges, transitions, value_at
from .tables import MeasureError


def gain_profile(vd, vout, span):
    """Small-signal gain dvout/dvd at vd = 0 and its smallest value within |vd| <= span."""
    vd = np.asarray(vd, dtype=float)
    vout = np.asarray(vout, dtype=float)
    order = np.argsort(vd)
    vd, vout = vd[order], vout[order]
    if vd.size < 5 or np.any(np.diff(vd) <= 0):
        raise MeasureError("gain sweep needs at least 5 distinct points")
    if vd[0] > -span or vd[-1] < span:
        raise MeasureError(f"gain sweep {vd[0]:.3g}..{vd[-1]:.3g} V does not cover +-{span:.3g} V")

    # Differentiate between neighbouring points
    middle = 0.5 * (vd[1:] + vd[:-1])
    slope = np.diff(vout) / np.diff(vd)
    inside = np.abs(middle) <= span
    return {"mid": float(np.interp(0.0, middle, slope)), "min": float(slope[inside].min())}


def _equal_intervals(time, first, second, level):
    """Longest stretch in which two logic signals sit on the same side of level."""
    same = (first > level) == (second > level)
    longest, start = 0.0, None
    for k in range(time.size):
        if same[k] and start is None:
            start = time[k]
        elif not same[k] and start is not None:
            longest = max(longest, time[k] - start)
            start = None
    if start is not None:
        longest = max(longest, time[-1] - start)
    return longest


def regeneration_tau(time, swing, low=0.03, high=0.12):
    """Exponential time constant of a growing swing, from its crossings of low and high.

    Returns None when the swing already exceeds low at the first point, since its
    growth then says nothing about regeneration from a small input."""
    size = np.abs(np.asarray(swing, dtype=float))
    if size[0] >= low:
        return None
    first = crossings(time, size, low, rising=True)
    second = crossings(time, size, high, rising=True)
    if first.size == 0 or second.size == 0:
        return None
    second = second[second > first[0]]
    if second.size == 0:
        return None
    return float((second[0] - first[0]) / np.log(high / low))


def latch_figures(table, expected_sign, settle=0.1):
    """First- and second-comparator figures of one slice over several periods.

    expected_sign(t) gives +1 or -1, the sign that the slice must decide for the
    sample latched at the c1ltch edge at time t. A period whose first comparator
    holds less than settle of the right sign at its c2clk edge has not regenerated,
    and counts as a wrong decision whatever q reads. The swing, regeneration time
    and time constant come from the periods that regenerated; the time constant is
    the largest over those that start below 30 mV, and None when none does.
    """
    table.require(["c1ltch", "c2clk", "c1p", "c1n", "q", "qb", "vdda"])
    time = table.scale
    latches = logic_edges(table, "c1ltch", rising=True)
    strobes = logic_edges(table, "c2clk", rising=True)
    if latches.size < 2 or strobes.size < 2:
        raise MeasureError(f"{table.path}: fewer than two latch or strobe edges")
    level = 0.5 * table["vdda"]
    swing = table["c1p"] - table["c1n"]

    # Pair each latch edge with the strobe after it
    falls = logic_edges(table, "c1ltch", rising=False)
    swings, regeneration, taus = [], [], []
    judged, errors = 0, 0
    for start in latches:
        later = strobes[strobes > start]
        ends = falls[falls > start]
        if later.size == 0 or ends.size == 0:
            continue
        strobe = later[0]
        sign = expected_sign(start)
        judged += 1

        # A first comparator short of the settle swing at the strobe is a wrong decision
        held = float(value_at(table, "c1p", [strobe])[0] - value_at(table, "c1n", [strobe])[0])
        if held * sign < settle:
            errors += 1
            continue
        swings.append(held * sign)

        # Time from the latch edge to the settle swing, within the latch phase
        window = (time >= start) & (time <= ends[0])
        reached = crossings(time[window], np.abs(swing[window]), settle, rising=True)
        regeneration.append(reached[0] - start if reached.size else 0.0)
        tau = regeneration_tau(time[window], swing[window])
        if tau is not None:
            taus.append(tau)

        # Decision, read just before the next latch edge
        following = latches[latches > start]
        read = following[0] - 0.05 * (following[0] - start) if following.size else None
        if read is not None and read <= time[-1]:
            q = value_at(table, "q", [read])[0] > value_at(table, "vdda", [read])[0] / 2
            errors += int(q != (sign > 0))
    if not judged:
        raise MeasureError(f"{table.path}: no latch edge is followed by a strobe")
    if not swings:
        raise MeasureError(
            f"{table.path}: no latch period reaches {settle:g} V of the right sign by its strobe")

    # Check q and qb after the first decision
    first = strobes[0]
    after = time >= first + 0.2 * (strobes[1] - strobes[0])
    equal = _equal_intervals(time[after], table["q"][after], table["qb"][after], level[after])
    return {
        "swing_v": float(min(swings)),
        "regeneration_s": float(max(regeneration)),
        "tau_s": float(max(taus)) if taus else None,
        "errors": errors,
        "equal_s": float(equal),
        "decisions": judged,
        "regenerated": len(swings),
    }


def reset_residue(table, full_scale):
    """Largest |pmidp - pmidn| at the trk falls that end a track phase with a full-scale step.

    A track phase holds a step when |held| reaches half of full_scale in it.
    """
    table.require(["trk", "held", "pmidp", "pmidn", "vdda"])
    time = table.scale
    rises = logic_edges(table, "trk", rising=True)
    falls = logic_edges(table, "trk", rising=False)
    held = np.abs(table["held"])
    residues = []
    for fall in falls:
        earlier = rises[rises < fall]
        if earlier.size == 0:
            continue
        during = (time >= earlier[-1]) & (time <= fall)
        if not np.any(held[during] >= 0.5 * full_scale):
            continue
        residue = value_at(table, "pmidp", [fall])[0] - value_at(table, "pmidn", [fall])[0]
        residues.append(abs(float(residue)))
    if not residues:
        raise MeasureError(f"{table.path}: no trk fall ends a track phase with a full-scale step")
    return max(residues)


def track_window(table):
    """Shortest time from the end of an equaliser pulse to the c1trk fall after its start.

    The result is negative when c1trk falls while the equaliser is still on.
    """
    table.require(["c1eqb", "c1trk", "vdda"])
    starts = logic_edges(table, "c1eqb", rising=False)
    ends = logic_edges(table, "c1eqb", rising=True)
    track_ends = logic_edges(table, "c1trk", rising=False)
    windows = []
    for start in starts:
        end = ends[ends > start]
        fall = track_ends[track_ends > start]
        if end.size and fall.size:
            windows.append(fall[0] - end[0])
    if not windows:
        raise MeasureError(f"{table.path}: no equaliser pulse is followed by a c1trk fall")
    return float(min(windows))
