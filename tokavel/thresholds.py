"""Comparator thresholds and linearity"""

import numpy as np

from .tables import MeasureError

SLICES = 31
LSB = 0.025
MID_SLICE = 16


def ideal_thresholds():
    """Ideal thresholds of slices 1..31 in volts."""
    return (np.arange(1, SLICES + 1) - MID_SLICE) * LSB


def zero_crossing(vd, out, name="slice"):
    """Return (threshold, slope) of one slice output against vd.

    The output must change sign exactly once along the sweep and rise with vd.
    The slope d(out)/d(vd) is taken at the crossing from the four nearest points.
    """
    vd = np.asarray(vd, dtype=float)
    out = np.asarray(out, dtype=float)

    # Find sign changes between nonzero points
    nonzero = np.flatnonzero(out != 0.0)
    if nonzero.size < 2:
        raise MeasureError(f"{name}: output is zero over the sweep")
    signs = np.sign(out[nonzero])
    changes = np.flatnonzero(signs[1:] != signs[:-1])
    if changes.size == 0:
        raise MeasureError(f"{name}: no zero crossing in the sweep")
    if changes.size > 1:
        where = ", ".join(f"{vd[nonzero[k]] * 1e3:.1f} mV" for k in changes[:4])
        raise MeasureError(f"{name}: {changes.size} sign changes (near {where})")

    # Interpolate across the bracketing points
    low, high = nonzero[changes[0]], nonzero[changes[0] + 1]
    if vd[high] == vd[low]:
        raise MeasureError(f"{name}: sign change between two points at the same vd")
    secant = (out[high] - out[low]) / (vd[high] - vd[low])
    if high > low + 1:
        threshold = float(np.mean(vd[low + 1:high]))
    else:
        threshold = float(vd[low] - out[low] / secant)
    if secant < 0:
        raise MeasureError(
            f"{name}: output falls through zero at {threshold * 1e3:.1f} mV "
            "but must be positive above the threshold")
    return threshold, _slope_at(vd, out, low, high, threshold, secant)


def _slope_at(vd, out, low, high, threshold, secant):
    # Differentiate the cubic through two points either side of the crossing,
    # because the secant underestimates the gain of a compressing output.
    first, last = low - 1, high + 1
    if first < 0 or last >= vd.size:
        return float(secant)
    span = vd[first:last + 1] - threshold
    if np.unique(span).size != span.size:
        return float(secant)
    scale = np.max(np.abs(span))
    cubic = np.polyfit(span / scale, out[first:last + 1], 3)
    slope = np.polyval(np.polyder(cubic), 0.0) / scale
    return float(slope) if slope > 0 else float(secant)


def slice_thresholds(table, prefix, count=SLICES):
    """Thresholds and slopes of columns prefix1..prefixN of a DC sweep table."""
    names = [f"{prefix}{k}" for k in range(1, count + 1)]
    table.require(["vd"] + names)
    vd = table["vd"]
    results = [zero_crossing(vd, table[name], name) for name in names]
    thresholds = np.array([threshold for threshold, _ in results])
    slopes = np.array([slope for _, slope in results])
    return thresholds, slopes


def values_at_crossings(table, pairs):
    """Columns read where their slices' outputs cross zero.

    pairs maps each quantity column to the output column of its slice, for
    example {"d16p": "a16"}; each value is interpolated linearly in vd at that
    slice's own threshold.
    """
    table.require(["vd", *pairs, *pairs.values()])
    vd = table["vd"]
    order = np.argsort(vd)
    values = {}
    for name, output in pairs.items():
        threshold, _ = zero_crossing(vd, table[output], output)
        values[name] = float(np.interp(threshold, vd[order], table[name][order]))
    return values


def endpoint_residuals(thresholds):
    """Distances of thresholds from their endpoint line (volts) and its step."""
    thresholds = np.asarray(thresholds, dtype=float)
    steps = thresholds.size - 1
    if steps < 2:
        raise MeasureError("at least three thresholds are needed")
    step = (thresholds[-1] - thresholds[0]) / steps
    if step <= 0:
        raise MeasureError("thresholds do not increase from first to last")
    line = thresholds[0] + step * np.arange(thresholds.size)
    return thresholds - line, step


def dnl_inl(thresholds):
    """DNL (N-1 values) and INL (N values) in endpoint-line steps."""
    residuals, step = endpoint_residuals(thresholds)
    inl = residuals / step
    dnl = np.diff(np.asarray(thresholds, dtype=float)) / step - 1.0
    return dnl, inl


def threshold_figures(averaged, unaveraged, slopes):
    """Sign-off figures of one DC sweep.

    Linearity, shifts and slopes refer to the averaged array. Each sigma is
    the population standard deviation of the distances from the array's
    own endpoint line.
    """
    averaged = np.asarray(averaged, dtype=float)
    unaveraged = np.asarray(unaveraged, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if averaged.size != SLICES or unaveraged.size != SLICES or slopes.size != SLICES:
        raise MeasureError(f"{SLICES} thresholds and slopes per array are needed")

    # Compute linearity of the averaged array
    dnl, inl = dnl_inl(averaged)

    # Compare spread of both arrays
    avg_sigma = np.std(endpoint_residuals(averaged)[0])
    raw_sigma = np.std(endpoint_residuals(unaveraged)[0])
    if raw_sigma == 0:
        raise MeasureError("unaveraged thresholds lie exactly on a line, sigma ratio undefined")

    # Compare end slices with mid-scale
    ideal = ideal_thresholds()
    mid_slope = slopes[MID_SLICE - 1]
    if mid_slope <= 0:
        raise MeasureError("slice 16 has no positive slope")

    return {
        "dnl": dnl,
        "inl": inl,
        "sigma_ratio": avg_sigma / raw_sigma,
        "avg_sigma_mv": avg_sigma * 1e3,
        "raw_sigma_mv": raw_sigma * 1e3,
        "shift1_lsb": (averaged[0] - ideal[0]) / LSB,
        "shift31_lsb": (averaged[-1] - ideal[-1]) / LSB,
        "slope1_ratio": slopes[0] / mid_slope,
        "slope31_ratio": slopes[-1] / mid_slope,
        "step_mv": (averaged[-1] - averaged[0]) / (SLICES - 1) * 1e3,
        "gain_error_pct": ((averaged[-1] - averaged[0]) / (ideal[-1] - ideal[0]) - 1.0) * 100.0,
    }
