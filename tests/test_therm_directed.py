"""Directed thermometer timing tests"""

import json
import re
from pathlib import Path

import numpy as np
import pytest

from tokavel.tables import write_table

from postrun import figures, run_script

CASES = Path(__file__).parent / "cases"
PERIOD = 2.5e-9
VDDA = 1.08
RAMP = 40e-12
LSB = 0.025
BITS = 31
# phases after the rising edge of each period
ENCCLK = 0.1e-9
TRK_RISE = 0.8e-9
INPUT_MOVE = 1.05e-9
TRK_FALL = 1.65e-9
C2CLK_RISE = 1.75e-9
C2CLK_FALL = 2.0e-9
READ = 0.4e-9


def logic(grid, edges, values, initial):
    """Ramped logic waveform whose half-level crossings fall on the given edges."""
    times, levels = [grid[0]], [initial * VDDA]
    for edge, value in sorted(zip(edges, values)):
        times += [edge - RAMP / 2, edge + RAMP / 2]
        levels += [levels[-1], value * VDDA]
    return np.interp(grid, times, levels)


def clock(grid, rises, falls):
    edges = np.r_[rises, falls]
    values = np.r_[np.ones(len(rises)), np.zeros(len(falls))]
    return logic(grid, edges, values, 0)


def steps(grid, times, values, initial):
    """Level that takes each value at its time."""
    index = np.searchsorted(np.asarray(times), grid, side="right")
    return np.r_[initial, values][index]


def directed_columns(case):
    """Columns of a therm_directed.txt record from an ideal converter.

    Sample k is held at the trk fall of period k, decided from the c2clk rise of period k + 1
    and registered at the encclk rise of period k + 2. Bit b is high above (b - 15) LSB, except
    therm15, which is high above the upward threshold after a low decision and above the
    downward one after a high decision. A bit changes other_delay_ps after the c2clk rise, unless
    the case gives it another delay.
    """
    levels = np.array(case["levels_mv"]) * 1e-3
    count = levels.size
    periods = np.arange(count + 2) * PERIOD

    # Decide every bit
    therm = levels[:, None] > ((np.arange(BITS) - 15) * LSB)[None, :]
    for k in range(count):
        previous = k > 0 and therm[k - 1, 15]
        threshold = case["threshold_down_mv"] if previous else case["threshold_up_mv"]
        therm[k, 15] = levels[k] > threshold * 1e-3
    for sample in case.get("flipped", []):
        therm[sample, 15] = not therm[sample, 15]
    delays = np.full((count, BITS), case["other_delay_ps"] * 1e-12)
    for sample, delay in case.get("therm15_delays_ps", {}).items():
        delays[int(sample), 15] = delay * 1e-12
    for faster in case.get("faster", []):
        delays[faster["sample"], faster["bit"]] = faster["delay_ps"] * 1e-12

    # Follow each search level to the read after its encoder edge
    search = [k for k in range(1, count) if abs(levels[k]) < 0.2 and abs(levels[k - 1]) > 0.2]
    up = [k for k in search if levels[k - 1] < 0]
    down = [k for k in search if levels[k - 1] > 0]
    reads = {"lvlup": (up, case["final_up_mv"]), "lvldn": (down, case["final_down_mv"])}

    # Grid through every ramp corner
    strobes = periods + C2CLK_RISE
    changes = np.r_[(strobes[1:count + 1, None] + delays).ravel(),
                    [strobes[glitch["sample"] + 1] + glitch[key] * 1e-12
                     for glitch in case.get("glitches", []) for key in ("start_ps", "end_ps")]]
    corners = np.concatenate([periods + TRK_RISE, periods + TRK_FALL, periods + INPUT_MOVE,
                              strobes, periods + C2CLK_FALL, periods + ENCCLK,
                              periods + ENCCLK + PERIOD / 2, changes])
    end = periods[-1] + PERIOD
    grid = np.unique(np.r_[0.0, end, np.linspace(0, end, 200),
                           (corners[:, None] + np.array([-RAMP / 2, 0, RAMP / 2])).ravel()])
    grid = grid[(grid >= 0) & (grid <= end)]

    # Write the columns
    columns = {"time": grid}
    moves = periods[1:count] + INPUT_MOVE
    columns["vd"] = np.interp(grid, np.r_[0.0, np.ravel(np.c_[moves, moves + 20e-12]), end],
                              np.r_[levels[0], np.ravel(np.c_[levels[:-1], levels[1:]]),
                                    levels[-1]])
    for name, (chosen, final) in reads.items():
        values = [levels[k] for k in chosen[1:]] + [final * 1e-3]
        columns[name] = steps(grid, [periods[k + 2] + READ for k in chosen], values,
                              levels[chosen[0]])
    columns["trk"] = clock(grid, periods + TRK_RISE, periods + TRK_FALL)
    columns["c2clk"] = clock(grid, strobes, periods + C2CLK_FALL)
    columns["encclk"] = clock(grid, periods + ENCCLK, periods + ENCCLK + PERIOD / 2)
    columns["c1p"] = np.full(grid.size, 0.8)
    columns["c1n"] = np.full(grid.size, 0.5)
    columns["vdda"] = np.full(grid.size, VDDA)
    for bit in range(BITS):
        changed = np.flatnonzero(therm[:, bit] != np.r_[False, therm[:-1, bit]])
        edges = list(strobes[changed + 1] + delays[changed, bit])
        values = list(therm[changed, bit].astype(float))
        for glitch in case.get("glitches", []):
            if glitch["bit"] == bit:
                held = float(therm[glitch["sample"], bit])
                edges += [strobes[glitch["sample"] + 1] + glitch[key] * 1e-12
                          for key in ("start_ps", "end_ps")]
                values += [1 - held, held]
        columns[f"t{bit}"] = logic(grid, edges, values, 0)
    return columns


def write_case(folder, case, drop=()):
    columns = directed_columns(case)
    names = [name for name in columns if name not in drop]
    write_table(folder / "therm_directed.txt", names, [columns[name] for name in names])


def load(name):
    return json.loads((CASES / name).read_text())


def run_post(folder):
    return run_script(["benches/post_therm_directed.py"], folder)


def progress(stdout, pattern):
    """Numbers of the first progress line that matches pattern."""
    for line in stdout.splitlines():
        match = re.search(pattern, line)
        if match:
            return [float(group) for group in match.groups()]
    raise AssertionError(f"no line matches {pattern!r}")


def fails(folder, message):
    result = run_post(folder)
    assert result.returncode != 0
    assert message in result.stderr, result.stderr
    assert not figures(result.stdout)


@pytest.mark.parametrize("name", ["therm_directed_slow_down.json", "therm_directed_slow_up.json"])
def test_known_answer(tmp_path, name):
    case = load(name)
    expected = case["expected"]
    write_case(tmp_path, case)
    result = run_post(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    # Figures
    found = figures(result.stdout)
    assert found == {
        "therm_setup_directed_ns": [pytest.approx(expected["therm_setup_directed_ns"], abs=2e-3)],
        "therm_hold_directed_ns": [pytest.approx(expected["therm_hold_directed_ns"], abs=2e-3)],
    }

    # Progress lines
    number = r"([-+]?\d+\.\d+)"
    for direction in ("upward", "downward"):
        final, move, threshold, width = progress(
            result.stdout, rf"{direction} search ends at {number} mV, {number} uV from its last "
                           rf"sample, threshold {number} mV bracketed within {number} uV")
        assert final == pytest.approx(expected[f"{direction}_final_mv"], abs=1e-5)
        assert move == pytest.approx(expected[f"{direction}_move_uv"], abs=0.01)
        assert threshold == pytest.approx(expected[f"{direction}_threshold_mv"], abs=1e-5)
        assert width == pytest.approx(expected[f"{direction}_width_uv"], abs=0.01)
    slowest = re.search(r"slowest therm15 change in the (\w+) sample", result.stdout)
    assert slowest and slowest[1] == expected["slowest"]
    delay, setup, residue = progress(
        result.stdout, rf"{number} ps after c2clk, setup {number} ns, residue {number} uV")
    assert delay == pytest.approx(expected["slowest_delay_ps"], abs=0.5)
    assert setup == pytest.approx(expected["therm_setup_directed_ns"], abs=2e-3)
    assert residue == pytest.approx(expected["slowest_residue_uv"], abs=0.01)

    # No progress line may read as a figure
    for line in result.stdout.splitlines():
        assert "=" not in line or re.fullmatch(r"\w+ = \S+", line), line


def test_late_change_gives_negative_setup(tmp_path):
    case = load("therm_directed_slow_down.json")
    case["therm15_delays_ps"]["15"] = 900
    write_case(tmp_path, case)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["therm_setup_directed_ns"] == [pytest.approx(0.85 - 0.9, abs=2e-3)]
    assert found["therm_hold_directed_ns"] == [pytest.approx(1.72, abs=2e-3)]


def test_glitch_counts_both_ends(tmp_path):
    case = load("therm_directed_slow_down.json")
    case["glitches"] = [{"sample": 10, "bit": 3, "start_ps": 50, "end_ps": 700}]
    write_case(tmp_path, case)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["therm_setup_directed_ns"] == [pytest.approx(0.85 - 0.7, abs=2e-3)]
    assert found["therm_hold_directed_ns"] == [pytest.approx(1.65 + 0.05, abs=2e-3)]


def test_missing_record_fails(tmp_path):
    fails(tmp_path, "file not found")


def test_garbled_record_fails(tmp_path):
    (tmp_path / "therm_directed.txt").write_text(
        (CASES / "therm_directed_garbled.txt").read_text())
    fails(tmp_path, "not a number")


@pytest.mark.parametrize("column", ["c2clk", "lvlup", "t15"])
def test_missing_column_fails(tmp_path, column):
    write_case(tmp_path, load("therm_directed_slow_down.json"), drop=(column,))
    fails(tmp_path, column)


def test_sample_without_change_fails(tmp_path):
    case = load("therm_directed_slow_down.json")
    case["levels_mv"][5] = -400
    write_case(tmp_path, case)
    fails(tmp_path, "no thermometer bit changes for the sample at")


def test_unbracketed_search_fails(tmp_path):
    case = load("therm_directed_slow_down.json")
    case["threshold_up_mv"] = -10.0
    write_case(tmp_path, case)
    fails(tmp_path, "upward search did not decide both ways in its last 3 samples")


def test_search_bracketed_only_early_fails(tmp_path):
    case = load("therm_directed_slow_down.json")
    case["threshold_up_mv"] = -5.0
    write_case(tmp_path, case)
    fails(tmp_path, "upward search did not decide both ways in its last 3 samples")


def test_non_monotonic_search_fails(tmp_path):
    case = load("therm_directed_slow_down.json")
    case["flipped"] = [9]
    write_case(tmp_path, case)
    fails(tmp_path, "not monotonic")


def test_moving_search_fails(tmp_path):
    case = load("therm_directed_slow_down.json")
    case["final_down_mv"] = 3.1
    write_case(tmp_path, case)
    fails(tmp_path, "downward search still moves by +0.2000 mV")
