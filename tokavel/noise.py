"""Front-end noise estimate"""

import numpy as np

from .tables import MeasureError
from .thresholds import LSB

BOLTZMANN = 1.380649e-23

# xch of the track-and-hold, 28 um by 28 um of cmim
HOLD_CAPACITANCE = 1.2e-12


def _checked(frequency, values, name):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.size < 3 or frequency.size != values.size:
        raise MeasureError(f"{name}: at least three points with one value each are needed")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: values are not all finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{name}: frequencies must be positive and increasing")
    if np.any(values < 0):
        raise MeasureError(f"{name}: a magnitude is negative")
    return frequency, values


def bandwidth(frequency, gain):
    """Frequency where the gain first falls 3 dB below its low-frequency value."""
    frequency, gain = _checked(frequency, gain, "gain")
    if gain[0] <= 0:
        raise MeasureError("gain: no gain at the lowest frequency")
    level = gain[0] / np.sqrt(2.0)
    below = np.nonzero(gain < level)[0]
    if below.size == 0:
        raise MeasureError("gain: never falls 3 dB within the sweep")
    k = below[0]
    # Interpolate on log frequency
    fraction = (gain[k - 1] - level) / (gain[k - 1] - gain[k])
    return float(np.exp(np.log(frequency[k - 1]) + fraction * np.log(frequency[k] / frequency[k - 1])))


def integrated_noise(frequency, density):
    """RMS noise (V) from a density in V per root hertz."""
    frequency, density = _checked(frequency, density, "noise density")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def sampled_ktc(temperature, capacitance):
    """Differential kT/C noise (V) of two hold capacitors."""
    if temperature <= 0 or capacitance <= 0:
        raise MeasureError("temperature and capacitance must be positive")
    return float(np.sqrt(2.0 * BOLTZMANN * temperature / capacitance))


def noise_figures(gain_frequency, gain, noise_frequency, density, temperature, capacitance):
    """Input-referred noise of the sampled signal and the static comparator chain."""
    gain_frequency, gain = _checked(gain_frequency, gain, "gain")
    gain_dc = float(gain[0])
    if gain_dc <= 0:
        raise MeasureError("gain: no gain at the lowest frequency")
    output = integrated_noise(noise_frequency, density)
    chain = output / gain_dc
    ktc = sampled_ktc(temperature, capacitance)
    total = float(np.hypot(chain, ktc))
    return {
        "gain_dc": gain_dc,
        "bandwidth_hz": bandwidth(gain_frequency, gain),
        "output_noise_uv": output * 1e6,
        "chain_noise_uv": chain * 1e6,
        "ktc_noise_uv": ktc * 1e6,
        "input_noise_uv": total * 1e6,
        "input_noise_lsb": total / LSB,
    }
