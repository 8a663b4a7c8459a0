"""Overdrive recovery tests"""

from pathlib import Path

import numpy as np
import pytest

from tokavel.conversion import latch_skew, overdrive_decisions
from tokavel.tables import MeasureError, read_table, write_table

from postrun import figures, run_script

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 2.5e-9
VDDA = 1.2
RAMP = 40e-12
FIRST_SAMPLE = 0.3e-9
SKEW = 40e-12


def logic(grid, edges, values, initial):
    times, levels = [grid[0]], [initial * VDDA]
    for edge, value in zip(edges, values):
        times += [edge - RAMP / 2, edge + RAMP / 2]
        levels += [levels[-1], value * VDDA]
    return np.interp(grid, times, levels)


def overdrive_columns(periods=48, flipped=()):
    """Alternate full scale and a half LSB across mid-scale, then mirror."""
    samples = FIRST_SAMPLE + PERIOD * np.arange(periods)
    half = periods // 2
    inputs = np.where(np.arange(periods) % 2 == 0, 0.4, -0.0125)
    inputs[half:] *= -1
    decisions = (inputs > 0).astype(float)
    decisions[list(flipped)] = 1 - decisions[list(flipped)]

    grid = np.unique(np.concatenate([
        np.arange(0.0, (periods + 2.5) * PERIOD, 25e-12),
        samples - RAMP / 2, samples + RAMP / 2]))
    steps = samples[:-1] + 0.6 * PERIOD
    columns = {"time": grid}
    columns["vd"] = np.interp(grid, np.r_[0.0, np.repeat(steps, 2) + np.tile([0, 1e-10], periods - 1)],
                              np.r_[inputs[0], np.repeat(inputs[:-1], 2)[1:], inputs[-1]])
    columns["trk"] = logic(grid, np.sort(np.r_[samples, samples + PERIOD / 2]),
                           np.tile([0, 1], periods), 1)
    columns["c1ltch"] = logic(grid, np.sort(np.r_[samples + PERIOD / 2 - SKEW,
                                                  samples + PERIOD - 0.1e-9]),
                              np.tile([1, 0], periods), 0)
    columns["encclk"] = logic(grid, np.sort(np.r_[samples + PERIOD / 2, samples + PERIOD]),
                              np.tile([1, 0], periods), 0)
    columns["t15"] = logic(grid, samples + PERIOD + 50e-12, decisions, 0)
    columns["vdda"] = np.full(grid.size, VDDA)
    return columns


def write_overdrive(path, **options):
    columns = overdrive_columns(**options)
    write_table(path, list(columns), list(columns.values()))


def run_post(folder, **environment):
    return run_script(["benches/post_overdrive.py"], folder, **environment)



def test_input_pattern(tmp_path):
    write_overdrive(tmp_path / "overdrive.txt")
    table = read_table(tmp_path / "overdrive.txt")
    result = overdrive_decisions(table)
    print("test_overdrive: judged inputs in mV", result["vd"][:3] * 1e3, result["vd"][-3:] * 1e3)
    np.testing.assert_allclose(result["vd"][:12], -0.0125)
    np.testing.assert_allclose(result["vd"][12:], 0.0125)
    assert (result["positive"], result["negative"], result["errors"]) == (12, 12, 0)


@pytest.mark.parametrize("flipped, errors", [((1, 3), 2), ((3, 45), 2), ((45,), 1)])
def test_wrong_decisions(tmp_path, flipped, errors):
    write_overdrive(tmp_path / "overdrive.txt", flipped=flipped)
    result = overdrive_decisions(read_table(tmp_path / "overdrive.txt"))
    assert result["errors"] == errors


def test_latch_skew(tmp_path):
    write_overdrive(tmp_path / "overdrive.txt")
    assert latch_skew(read_table(tmp_path / "overdrive.txt")) == pytest.approx(SKEW, abs=1e-15)


def test_post_overdrive(tmp_path):
    write_overdrive(tmp_path / "overdrive.txt", flipped=(5,))
    result = run_post(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert figures(result.stdout) == {"errors": [1], "decisions": [24],
                                      "skew_ps": [pytest.approx(40.0, abs=1e-3)]}

    # Read before the latch holds the decision
    early = run_post(tmp_path, SIGNOFF_DECISION_READ="0.9")
    assert early.returncode == 0
    assert figures(early.stdout)["errors"] == [24]


def test_post_overdrive_too_few(tmp_path):
    write_overdrive(tmp_path / "overdrive.txt", periods=28)
    result = run_post(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "each sign" in result.stderr
    assert "errors" not in figures(result.stdout)


def test_post_overdrive_garbled(tmp_path):
    write_overdrive(tmp_path / "overdrive.txt")
    text = (tmp_path / "overdrive.txt").read_text().replace("\n", "\n 1.0e-9\n", 1)
    (tmp_path / "overdrive.txt").write_text(text)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "overdrive.txt:2" in result.stderr


def test_missing_latch_output(tmp_path):
    columns = overdrive_columns()
    del columns["t15"]
    write_table(tmp_path / "overdrive.txt", list(columns), list(columns.values()))
    with pytest.raises(MeasureError, match="t15"):
        overdrive_decisions(read_table(tmp_path / "overdrive.txt"))
    assert run_post(tmp_path).returncode != 0
