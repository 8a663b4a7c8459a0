"""Dynamic figures of a code record"""

import numpy as np

from .tables import MeasureError


def spectrum(codes):
    """One-sided power spectrum of a record, mean removed, rectangular window.

    Bins 1..N/2 - 1 hold twice the two-sided power so that the bins sum to the
    signal's mean square.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.size < 8 or codes.size % 2:
        raise MeasureError(f"record of {codes.size} codes, an even count of 8 or more is needed")
    values = codes - codes.mean()
    power = np.abs(np.fft.rfft(values)) ** 2 / codes.size ** 2
    power[1:-1] *= 2.0
    return power


def dynamic_figures(codes, signal_bin=None):
    """SNDR, ENOB and SFDR of a coherent record of codes.

    The signal is the largest non-DC bin unless signal_bin is given. Every other
    bin except DC counts as noise and distortion.
    """
    power = spectrum(codes)
    if signal_bin is None:
        signal_bin = int(np.argmax(power[1:])) + 1
    if not 0 < signal_bin < power.size:
        raise MeasureError(f"signal bin {signal_bin} outside 1..{power.size - 1}")
    signal = power[signal_bin]
    others = np.delete(power, [0, signal_bin])
    noise = others.sum()
    if signal <= 0:
        raise MeasureError("record holds no signal")
    if noise <= 0:
        raise MeasureError("record holds no noise, SNDR is unbounded")
    sndr = 10 * np.log10(signal / noise)
    return {
        "signal_bin": signal_bin,
        "sndr_db": float(sndr),
        "enob": float((sndr - 1.76) / 6.02),
        "sfdr_db": float(10 * np.log10(signal / others.max())),
        "power": power,
    }
