"""Preamplifier array crossings"""

import numpy as np

from .tables import MeasureError
from .thresholds import SLICES, dnl_inl, slice_thresholds


def array_figures(table, prefix="a"):
    """INL of the array's own output zero crossings against their endpoint line.

    The columns prefix1..prefix31 hold the differential outputs of slices 1 to 31.
    INL is given in steps of the endpoint line, and the step in volts.
    """
    crossings, slopes = slice_thresholds(table, prefix)
    if crossings.size != SLICES:
        raise MeasureError(f"{SLICES} crossings are needed, not {crossings.size}")
    _, inl = dnl_inl(crossings)
    return {
        "crossings": crossings,
        "slopes": slopes,
        "inl": inl,
        "step": (crossings[-1] - crossings[0]) / (SLICES - 1),
        "worst": int(np.argmax(np.abs(inl))) + 1,
    }
