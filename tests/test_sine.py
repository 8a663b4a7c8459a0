"""Sine conversion tests"""

from pathlib import Path

import numpy as np
import pytest

from tokavel.conversion import (code_record, crossings, ideal_code, missing_codes,
                                sample_times, setup_hold, supply_power, therm_timing,
                                window_mean)
from tokavel.spectrum import dynamic_figures
from tokavel.tables import MeasureError, read_table, write_table

from postrun import figures, run_script

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 2.5e-9
VDDA = 1.2
RAMP = 40e-12
FIRST_SAMPLE = 0.4e-9
THERM_DELAY = 0.2e-9
THERM_STAGGER = 5e-12
SUPPLIES = {"vdda": (VDDA, -10e-3), "vrt": (0.8, -1e-3), "vrb": (0.4, 1e-3),
            "vbsup": (1.2, -0.1e-3)}
SUPPLY_MW = 12.0 + 0.8 - 0.4 + 0.12


def logic(grid, edges, values, initial):
    """Ramped logic waveform whose half-level crossings fall on the given edges."""
    times, levels = [grid[0]], [initial * VDDA]
    for edge, value in zip(edges, values):
        times += [edge - RAMP / 2, edge + RAMP / 2]
        levels += [levels[-1], value * VDDA]
    return np.interp(grid, times, levels)


def sine_columns(periods=140, frequency=9.375e6, dbfs=0.5, registered=1.5, seed=7):
    """Columns of a sine.txt-like record from an ideal converter.

    The code of a sample is registered registered periods after it, and the
    thermometer bits of a sample settle THERM_DELAY plus THERM_STAGGER per bit
    after one period.
    """
    amplitude = 0.4 * 10 ** (dbfs / 20)
    samples = FIRST_SAMPLE + PERIOD * np.arange(periods)

    def vd(time):
        return amplitude * np.sin(2 * np.pi * frequency * time + 0.3)

    # Build a non-uniform grid through every ramp corner
    steps = np.random.default_rng(seed).uniform(10e-12, 40e-12, int(periods * PERIOD / 20e-12))
    grid = np.cumsum(steps)
    grid = grid[grid < periods * PERIOD]
    corners = [samples, samples + PERIOD / 2]
    codes = ideal_code(vd(samples))
    therm = (codes[:, None] > np.arange(31)[None, :]).astype(float)
    for bit in range(31):
        corners.append(samples + PERIOD + THERM_DELAY + bit * THERM_STAGGER)
    corners.append(samples + registered * PERIOD + 80e-12)
    corners = np.concatenate(corners)
    grid = np.unique(np.concatenate([[0.0], grid, corners - RAMP / 2, corners + RAMP / 2]))

    # Drive clocks, code bits and thermometer bits
    columns = {"time": grid, "vd": vd(grid)}
    columns["trk"] = logic(grid, np.sort(np.concatenate([samples, samples + PERIOD / 2])),
                           np.tile([0, 1], periods), 1)
    encclk_rise = samples + (registered % 1) * PERIOD
    columns["encclk"] = logic(grid, np.sort(np.concatenate([encclk_rise,
                                                            encclk_rise + PERIOD / 2])),
                              np.tile([1, 0], periods), 0)
    registers = samples + registered * PERIOD + 80e-12
    for bit in range(5):
        columns[f"b{bit}"] = logic(grid, registers, (codes >> bit) & 1, 0)
    for bit in range(31):
        changes = samples + PERIOD + THERM_DELAY + bit * THERM_STAGGER
        columns[f"t{bit}"] = logic(grid, changes, therm[:, bit], 0)

    # Hold the supplies constant
    for name, (voltage, current) in SUPPLIES.items():
        columns[name] = np.full(grid.size, voltage)
        columns[f"i{name}"] = np.full(grid.size, current)
    return columns


def write_sine(path, **options):
    columns = sine_columns(**options)
    write_table(path, list(columns), list(columns.values()))
    return columns


@pytest.fixture(scope="module")
def sine_table(tmp_path_factory):
    path = tmp_path_factory.mktemp("sine") / "sine.txt"
    write_sine(path)
    return read_table(path)





def test_edges_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    assert crossings(time, values, 0.3, rising=True) == pytest.approx([1.25])
    assert crossings(time, values, 0.3, rising=False) == pytest.approx([3.75])


def test_samples_on_trk_falling(sine_table):
    samples = sample_times(sine_table)
    assert samples[:3] == pytest.approx(FIRST_SAMPLE + PERIOD * np.arange(3), abs=1e-15)


def test_ideal_quantizer():
    vd = np.array([-1.0, -0.4, -0.3751, -0.375, -0.001, 0.0, 0.0249, 0.025, 0.375, 1.0])
    assert list(ideal_code(vd)) == [0, 0, 0, 1, 15, 16, 16, 17, 31, 31]


def test_latency_matches(sine_table):
    print("test_sine: code registered 1.5 periods after the sample")
    record = code_record(sine_table, 1.5)
    assert record["codes"].size == 128
    assert np.all(record["errors"] == 0)
    assert np.abs(record["edge_offset"]).max() < 1e-15
    assert missing_codes(record["codes"]) == 0


def test_latency_off_by_half(sine_table):
    record = code_record(sine_table, 2.0)
    print("test_sine: worst error at latency 2.0 is", np.abs(record["errors"]).max())
    assert np.abs(record["errors"]).max() >= 2


def test_record_choice(sine_table):
    last = code_record(sine_table, 1.5)
    early = code_record(sine_table, 1.5, skip_periods=3)
    assert early["samples"][0] == pytest.approx(FIRST_SAMPLE + 3 * PERIOD, abs=1e-15)
    assert last["samples"][-1] <= sine_table.scale[-1] - 2.0 * PERIOD
    assert last["samples"][-1] > sine_table.scale[-1] - 3.0 * PERIOD
    with pytest.raises(MeasureError, match="complete samples"):
        code_record(sine_table, 1.5, skip_periods=20)


def test_missing_codes():
    assert missing_codes(np.arange(32)) == 0
    assert missing_codes(np.r_[np.arange(5), np.arange(7, 31)]) == 3


def test_power_constant(sine_table):
    start = 10 * PERIOD
    power = supply_power(sine_table, start, start + 128 * PERIOD)
    assert power * 1e3 == pytest.approx(SUPPLY_MW, rel=1e-9)


def test_power_ramp():
    time = np.sort(np.random.default_rng(3).uniform(0.0, 10.0, 200))
    time = np.r_[0.0, time, 10.0]
    current = -(1.0 + 0.5 * time)
    mean = window_mean(time, -1.2 * current, 2.0, 6.0)
    assert mean == pytest.approx(1.2 * (1.0 + 0.5 * 4.0))
    with pytest.raises(MeasureError, match="outside"):
        window_mean(time, current, 2.0, 11.0)


@pytest.mark.parametrize("mirrored", [False, True])
def test_setup_hold_worst(mirrored):
    edges = np.array([10.0, 20.0, 30.0, 40.0])
    changes = np.array([9.5, 12.0, 17.0, 23.0, 27.0, 34.0, 38.0, 41.5])
    expected = (0.5, 1.5)
    if mirrored:
        edges, changes = 50.0 - edges[::-1], 50.0 - changes[::-1]
        expected = (1.5, 0.5)
    setup, hold = setup_hold(edges, changes)
    print("test_sine: setup", setup, "hold", hold)
    assert (setup, hold) == pytest.approx(expected)


def test_setup_hold_without_changes():
    with pytest.raises(MeasureError):
        setup_hold(np.array([1.0, 2.0]), np.array([]))


def test_therm_timing(sine_table):
    record = code_record(sine_table, 1.5)
    setup, hold = therm_timing(sine_table, record["edges"])
    assert setup == pytest.approx(PERIOD / 2 - THERM_DELAY - 30 * THERM_STAGGER, abs=1e-15)
    assert hold == pytest.approx(PERIOD / 2 + THERM_DELAY, abs=1e-15)


def test_post_sine(tmp_path):
    write_sine(tmp_path / "sine.txt", registered=2.5)
    result = run_script(["benches/post_sine.py"], tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["samples"] == [128]
    assert found["missing_codes"] == [0]
    assert found["max_error_lsb"] == [0]
    assert found["analog_mw"] == pytest.approx([SUPPLY_MW], rel=1e-6)
    assert found["therm_setup_ns"] == pytest.approx([0.9], abs=1e-6)
    assert found["therm_hold_ns"] == pytest.approx([1.45], abs=1e-6)
    assert 27.0 < found["sndr_db"][0] < 28.5
    assert found["enob"] == pytest.approx([(found["sndr_db"][0] - 1.76) / 6.02], abs=1e-4)
    assert len(found["sfdr_db"]) == 1
    codes = np.loadtxt(tmp_path / "codes.txt", dtype=int)
    assert codes.size == 128
    assert dynamic_figures(codes)["sndr_db"] == pytest.approx(found["sndr_db"][0], abs=1e-4)

    # Check the plot from the saved codes
    plot = run_script(["scripts/plot_spectrum.py", str(tmp_path), str(tmp_path / "s.png")],
                      tmp_path)
    print(plot.stdout, plot.stderr)
    assert plot.returncode == 0
    assert (tmp_path / "s.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    # Check the latency parameter
    wrong = run_script(["benches/post_sine.py"], tmp_path, SIGNOFF_LATENCY="1.5")
    assert wrong.returncode == 0
    assert figures(wrong.stdout)["max_error_lsb"][0] >= 2


def test_post_sine_garbled(tmp_path):
    write_sine(tmp_path / "sine.txt", periods=136)
    lines = (tmp_path / "sine.txt").read_text().splitlines()
    fields = lines[500].split()
    fields[3] = "1.2e-0.3"
    lines[500] = " ".join(fields)
    (tmp_path / "sine.txt").write_text("\n".join(lines) + "\n")
    result = run_script(["benches/post_sine.py"], tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "sine.txt:501" in result.stderr and "'encclk'" in result.stderr
    assert not figures(result.stdout)


def test_post_sine_missing_column(tmp_path):
    columns = sine_columns(periods=136)
    del columns["ivrb"]
    write_table(tmp_path / "sine.txt", list(columns), list(columns.values()))
    result = run_script(["benches/post_sine.py"], tmp_path, SIGNOFF_LATENCY="1.5")
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "ivrb" in result.stderr


def test_plot_from_sine(sine_table, tmp_path):
    folder = sine_table.path.parent
    result = run_script(["scripts/plot_spectrum.py", str(folder), str(tmp_path / "s.png"),
                         "--latency", "1.5"], folder)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "sine.txt" in result.stdout
    assert (tmp_path / "s.png").stat().st_size > 1000


def test_post_sine_without_folder(tmp_path):
    result = run_script(["benches/post_sine.py"], tmp_path / "absent")
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_plot_garbled_codes(tmp_path):
    (tmp_path / "codes.txt").write_text("3\n4\nx5\n")
    result = run_script(["scripts/plot_spectrum.py", str(tmp_path), str(tmp_path / "s.png")],
                        tmp_path)
    assert result.returncode != 0
    assert "codes.txt:3" in result.stderr
    assert not (tmp_path / "s.png").exists()
