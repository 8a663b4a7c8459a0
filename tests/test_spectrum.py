"""SNDR tests"""

import numpy as np
import pytest

from tokavel.conversion import ideal_code
from tokavel.spectrum import dynamic_figures, spectrum
from tokavel.tables import MeasureError

SAMPLES = 128


def quantized_sine(dbfs, cycles=61, phase=0.2):
    amplitude = 0.4 * 10 ** (dbfs / 20)
    n = np.arange(SAMPLES)
    return ideal_code(amplitude * np.sin(2 * np.pi * cycles * n / SAMPLES + phase))


def test_ideal_quantizer_sndr():
    expected = 6.02 * 5 + 1.76 - 0.5
    result = dynamic_figures(quantized_sine(-0.5))
    print(f"test_spectrum: SNDR {result['sndr_db']:.2f} dB, expected {expected:.2f} dB")
    assert result["signal_bin"] == 61
    assert result["sndr_db"] == pytest.approx(expected, abs=1.0)
    assert result["enob"] == pytest.approx((result["sndr_db"] - 1.76) / 6.02)


def test_half_amplitude_shows():
    full = dynamic_figures(quantized_sine(-0.5))["sndr_db"]
    half = dynamic_figures(quantized_sine(-0.5 - 20 * np.log10(2)))["sndr_db"]
    print(f"test_spectrum: SNDR {full:.2f} dB, at half amplitude {half:.2f} dB")
    assert full - half == pytest.approx(6.02, abs=1.5)


def test_known_harmonic():
    n = np.arange(SAMPLES)
    record = 10 * np.sin(2 * np.pi * 5 * n / SAMPLES) + 0.1 * np.sin(2 * np.pi * 15 * n / SAMPLES)
    result = dynamic_figures(record + 15.5)
    assert result["signal_bin"] == 5
    assert result["sndr_db"] == pytest.approx(40.0, abs=1e-9)
    assert result["sfdr_db"] == pytest.approx(40.0, abs=1e-9)

    # Weight a second, smaller spur
    record += 0.05 * np.sin(2 * np.pi * 40 * n / SAMPLES)
    result = dynamic_figures(record)
    assert result["sfdr_db"] == pytest.approx(40.0, abs=1e-9)
    assert result["sndr_db"] == pytest.approx(10 * np.log10(100 / 0.0125), abs=1e-9)


def test_given_signal_bin():
    n = np.arange(SAMPLES)
    record = np.sin(2 * np.pi * 7 * n / SAMPLES) + 2 * np.sin(2 * np.pi * 9 * n / SAMPLES)
    assert dynamic_figures(record)["signal_bin"] == 9
    assert dynamic_figures(record, signal_bin=7)["sndr_db"] == pytest.approx(-6.0206, abs=1e-3)


def test_spectrum_sums_to_mean_square():
    record = quantized_sine(-3.0, cycles=64)
    assert spectrum(record).sum() == pytest.approx(np.var(record))


@pytest.mark.parametrize("record", [np.arange(7), np.full(128, 16), np.arange(127)])
def test_unusable_record(record):
    with pytest.raises(MeasureError):
        dynamic_figures(record)
