"""Power-by-block tests"""

import numpy as np
import pytest

from postrun import figures, run_script
from tokavel.power import BLOCKS, block_power
from tokavel.tables import MeasureError, read_table, write_table

PERIOD = 2.5e-9
VDDA = 1.2
# Mean currents drawn from vdda in amperes, each block unequal
DRAWN = {"ith": 0.94e-3, "ibias": 0.29e-3, "ipre": 6.0e-3, "ic1": 6.4e-3, "ic2": 0.11e-3,
         "iclk": 1.7e-3}
LADDER = 0.5e-3
BIAS_INPUT = 100e-6


def write_supplies(path, periods=10, drawn=DRAWN, unassigned=0.0, ladder=LADDER,
                   settle_extra=0.0, bad=None):
    """Supply table whose clock-generator current is a square wave at the clock.

    The clock generator draws twice its mean in the first half of each period
    and nothing in the second, so only an average over whole periods reads its
    mean. Before two periods every current is settle_extra larger."""
    time = np.linspace(0.0, periods * PERIOD, periods * 400 + 1)
    settling = np.where(time < 2 * PERIOD, settle_extra, 0.0)
    columns = {name: np.full_like(time, value) + settling for name, value in drawn.items()}
    if "iclk" in columns:
        phase = (time / PERIOD) % 1.0
        columns["iclk"] = np.where(phase < 0.5, 2 * drawn["iclk"], 0.0) + settling
    total = sum(columns.values()) + unassigned
    ones = np.ones_like(time)
    names = ["time", "vdda", "ivdda", *columns, "vrt", "ivrt", "vrb", "ivrb", "vbsup", "ivbsup"]
    values = [time, VDDA * ones, -total, *columns.values(), 0.9 * ones, -ladder * ones,
              0.4 * ones, ladder * ones, VDDA * ones, -BIAS_INPUT * ones]
    if bad is not None:
        values[names.index(bad)][len(time) // 2] = np.nan
    write_table(path, names, values)
    return path


def test_block_power_known_answer(tmp_path):
    print("test_power: block powers over eight periods from known currents")
    table = read_table(write_supplies(tmp_path / "supplies.txt"))
    power = block_power(table, 2 * PERIOD, 10 * PERIOD)
    assert set(power) == set(BLOCKS)
    assert power["th"] == pytest.approx(VDDA * 0.94e-3, rel=1e-6)
    assert power["preamp"] == pytest.approx(VDDA * 6.0e-3, rel=1e-6)
    assert power["comp1"] == pytest.approx(VDDA * 6.4e-3, rel=1e-6)
    assert power["comp2"] == pytest.approx(VDDA * 0.11e-3, rel=1e-6)
    # The square wave averages to its mean over whole periods
    assert power["clkgen"] == pytest.approx(VDDA * 1.7e-3, rel=1e-3)
    # Bias block with the 100 uA input, and the ladder across 0.5 V
    assert power["bias"] == pytest.approx(VDDA * (0.29e-3 + BIAS_INPUT), rel=1e-6)
    assert power["ladder"] == pytest.approx(0.5 * LADDER, rel=1e-6)


def test_block_power_window(tmp_path):
    print("test_power: current before the window does not count")
    table = read_table(write_supplies(tmp_path / "supplies.txt", settle_extra=5e-3))
    power = block_power(table, 2 * PERIOD, 10 * PERIOD)
    assert power["preamp"] == pytest.approx(VDDA * 6.0e-3, rel=1e-3)
    early = block_power(table, 0.0, 8 * PERIOD)
    assert early["preamp"] == pytest.approx(VDDA * (6.0e-3 + 5e-3 / 4), rel=1e-3)


def test_block_power_current_past_the_ammeters(tmp_path):
    print("test_power: vdda current that passes no block ammeter fails")
    table = read_table(write_supplies(tmp_path / "supplies.txt", unassigned=0.3e-3))
    with pytest.raises(MeasureError, match="ammeters add up"):
        block_power(table, 2 * PERIOD, 10 * PERIOD)


def test_block_power_reversed_ladder(tmp_path):
    print("test_power: a ladder that delivers power fails")
    table = read_table(write_supplies(tmp_path / "supplies.txt", ladder=-LADDER))
    with pytest.raises(MeasureError, match="ladder"):
        block_power(table, 2 * PERIOD, 10 * PERIOD)


def test_block_power_missing_column(tmp_path):
    drawn = {name: value for name, value in DRAWN.items() if name != "ic1"}
    table = read_table(write_supplies(tmp_path / "supplies.txt", drawn=drawn))
    with pytest.raises(MeasureError, match="ic1"):
        block_power(table, 2 * PERIOD, 10 * PERIOD)


def test_block_power_not_a_number(tmp_path):
    path = write_supplies(tmp_path / "supplies.txt", bad="ic2")
    with pytest.raises(MeasureError, match="ic2"):
        block_power(read_table(path), 2 * PERIOD, 10 * PERIOD)


def test_block_power_window_outside_run(tmp_path):
    table = read_table(write_supplies(tmp_path / "supplies.txt", periods=6))
    with pytest.raises(MeasureError, match="outside the data"):
        block_power(table, 2 * PERIOD, 10 * PERIOD)


def run_post(folder):
    return run_script(["benches/post_power.py"], folder)


def test_post_power(tmp_path):
    print("test_power: post script prints each block and the sum")
    write_supplies(tmp_path / "supplies.txt")
    result = run_post(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["power_th_mw"] == pytest.approx([1.128], rel=1e-4)
    assert found["power_bias_mw"] == pytest.approx([0.468], rel=1e-4)
    assert found["power_ladder_mw"] == pytest.approx([0.25], rel=1e-4)
    assert found["power_clkgen_mw"] == pytest.approx([2.04], rel=1e-3)
    total = VDDA * (sum(DRAWN.values()) + BIAS_INPUT) + 0.5 * LADDER
    assert found["power_total_mw"] == pytest.approx([total * 1e3], rel=1e-3)


def test_post_power_short_run(tmp_path):
    print("test_power: a run that stops before the averaged periods fails")
    write_supplies(tmp_path / "supplies.txt", periods=9)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "before the 8 averaged periods" in result.stderr
    assert "power_" not in result.stdout


def test_post_power_missing_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "power_" not in result.stdout


def test_post_power_garbled(tmp_path):
    print("test_power: a garbled supply table fails with no figure")
    path = write_supplies(tmp_path / "supplies.txt")
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[3], "x1.2e-3", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "power_" not in result.stdout
