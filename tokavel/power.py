"""Converter power by block"""

import math

import numpy as np

from .conversion import SUPPLIES, supply_power, window_mean
from .tables import MeasureError

# Blocks of the power bench, in the datasheet's order, with the ammeter column of each block
# that draws from vdda; the ladder draws from the reference, not from vdda
BLOCKS = ("th", "bias", "ladder", "preamp", "comp1", "comp2", "clkgen")
VDDA_COLUMNS = {"th": "ith", "bias": "ibias", "preamp": "ipre", "comp1": "ic1",
                "comp2": "ic2", "clkgen": "iclk"}
BLOCK_TITLES = {
    "th": "Track-and-holds (two)",
    "bias": "Bias, with the 100 uA bias input",
    "ladder": "Ladder, from VRT and VRB",
    "preamp": "Preamplifier array (39 slices)",
    "comp1": "First-comparator array (39 slices)",
    "comp2": "StrongARM array (31)",
    "clkgen": "Clock generator and the clock nets it drives",
}

# Largest part of the vdda current that may pass no block ammeter
UNASSIGNED_FRACTION = 1e-3


def block_power(table, start, stop):
    """Mean power of each block of BLOCKS over start..stop, in watts.

    A block on vdda draws vdda times its ammeter current. The bias block also
    takes the power of the 100 uA bias input from its supply, and the ladder
    what VRT delivers less what VRB takes back. The block ammeters must carry
    all of vdda's current, and the blocks must add up to the converter's power
    over the same window.
    """
    columns = ["vdda", "ivdda", "vrt", "ivrt", "vrb", "ivrb", "vbsup", "ivbsup",
               *VDDA_COLUMNS.values()]
    table.require(columns)
    time = table.scale
    for name in columns:
        if not np.all(np.isfinite(table[name])):
            raise MeasureError(f"{table.path}: column {name} holds a value that is not a number")

    def mean(values):
        return window_mean(time, values, start, stop)

    power = {block: mean(table["vdda"] * table[column])
             for block, column in VDDA_COLUMNS.items()}
    power["bias"] += mean(-table["vbsup"] * table["ivbsup"])
    power["ladder"] = mean(-(table["vrt"] * table["ivrt"] + table["vrb"] * table["ivrb"]))

    # Every vdda current passes a block ammeter
    total = mean(-table["ivdda"])
    metered = sum(mean(table[column]) for column in VDDA_COLUMNS.values())
    if total <= 0 or abs(total - metered) > UNASSIGNED_FRACTION * total:
        raise MeasureError(f"{table.path}: vdda delivers {total * 1e3:.4f} mA but its "
                           f"block ammeters add up to {metered * 1e3:.4f} mA")
    for block in BLOCKS:
        if not power[block] > 0:
            raise MeasureError(f"{table.path}: block {block} draws {power[block] * 1e3:g} mW")

    # The blocks make up the supplies' power
    supplies = supply_power(table, start, stop, SUPPLIES)
    summed = sum(power.values())
    if not math.isclose(summed, supplies, rel_tol=UNASSIGNED_FRACTION):
        raise MeasureError(f"{table.path}: blocks add up to {summed * 1e3:.4f} mW but the "
                           f"supplies deliver {supplies * 1e3:.4f} mW")
    return {block: power[block] for block in BLOCKS}
