"""Front-end noise estimate"""

import numpy as np
import pytest

from postrun import figures, run_script
from tokavel.noise import (BOLTZMANN, bandwidth, integrated_noise, noise_figures,
                           sampled_ktc)
from tokavel.tables import MeasureError, write_table

POST = "benches/post_noise.py"
FREQUENCY = np.logspace(3, 11, 321)


def single_pole(gain, corner):
    return gain / np.sqrt(1.0 + (FREQUENCY / corner) ** 2)


def test_single_pole_bandwidth():
    assert bandwidth(FREQUENCY, single_pole(10.0, 100e6)) == pytest.approx(100e6, rel=0.01)
    assert bandwidth(FREQUENCY, single_pole(10.0, 200e6)) == pytest.approx(200e6, rel=0.01)


def test_white_noise_through_one_pole():
    # A white density through one pole integrates to e * sqrt(pi / 2 * fc)
    density = 1e-8 * single_pole(1.0, 50e6)
    expected = 1e-8 * np.sqrt(np.pi / 2 * 50e6)
    assert integrated_noise(FREQUENCY, density) == pytest.approx(expected, rel=0.01)
    assert integrated_noise(FREQUENCY, 2 * density) == pytest.approx(2 * expected, rel=0.01)


def test_ktc_of_two_capacitors():
    assert sampled_ktc(300.0, 0.6e-12) == pytest.approx(np.sqrt(2 * BOLTZMANN * 300 / 0.6e-12))
    assert sampled_ktc(300.0, 0.6e-12) == pytest.approx(117.5e-6, rel=0.01)
    assert sampled_ktc(300.0, 2.4e-12) == pytest.approx(sampled_ktc(300.0, 0.6e-12) / 2)


def test_input_referred_figures():
    gain = single_pole(20.0, 100e6)
    density = 1e-7 * single_pole(1.0, 100e6)
    result = noise_figures(FREQUENCY, gain, FREQUENCY, density, 300.0, 0.6e-12)
    chain = 1e-7 * np.sqrt(np.pi / 2 * 100e6) / 20.0
    assert result["gain_dc"] == pytest.approx(20.0, rel=1e-3)
    assert result["chain_noise_uv"] == pytest.approx(chain * 1e6, rel=0.01)
    assert result["input_noise_uv"] == pytest.approx(np.hypot(chain, 117.5e-6) * 1e6, rel=0.01)
    assert result["input_noise_lsb"] == pytest.approx(result["input_noise_uv"] * 1e-6 / 0.025)


@pytest.mark.parametrize("frequency, values", [
    (FREQUENCY[::-1], single_pole(1.0, 1e8)),
    (FREQUENCY, -single_pole(1.0, 1e8)),
    (FREQUENCY[:2], single_pole(1.0, 1e8)[:2]),
    (FREQUENCY, np.full(FREQUENCY.size, np.nan)),
])
def test_garbled_spectra_fail(frequency, values):
    with pytest.raises(MeasureError):
        integrated_noise(frequency, values)


def test_gain_that_never_falls_fails():
    with pytest.raises(MeasureError):
        bandwidth(FREQUENCY, np.ones(FREQUENCY.size))


def write_run(folder, gain, density):
    write_table(folder / "noise_gain.txt", ["frequency", "gain"], [FREQUENCY, gain])
    write_table(folder / "noise_density.txt", ["frequency", "onoise_spectrum"], [FREQUENCY, density])


def test_post_script(tmp_path):
    write_run(tmp_path, single_pole(20.0, 100e6), 1e-7 * single_pole(1.0, 100e6))
    result = run_script([POST], tmp_path, SIGNOFF_TEMP="27")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["gain_dc"][0] == pytest.approx(20.0, rel=1e-3)
    # sqrt(2 k T / C) with the 1.2 pF hold capacitor at 27 C
    assert found["ktc_noise_uv"][0] == pytest.approx(83.1, rel=0.01)


def test_post_script_without_temperature_fails(tmp_path):
    write_run(tmp_path, single_pole(20.0, 100e6), 1e-7 * single_pole(1.0, 100e6))
    result = run_script([POST], tmp_path, SIGNOFF_TEMP="")
    assert result.returncode != 0
    assert "SIGNOFF_TEMP" in result.stderr


def test_post_script_without_density_fails(tmp_path):
    write_table(tmp_path / "noise_gain.txt", ["frequency", "gain"], [FREQUENCY, single_pole(20.0, 1e8)])
    result = run_script([POST], tmp_path, SIGNOFF_TEMP="27")
    assert result.returncode != 0
    assert "noise_density.txt" in result.stderr
