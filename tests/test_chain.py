"""Comparator chain threshold tests"""

from pathlib import Path

import numpy as np
import pytest

from postrun import figures, run_script
from tokavel.chain import (chain_decisions, clocked_threshold, dc_crossings, phase_times,
                           split_sweeps)
from tokavel.tables import MeasureError, read_table, write_table

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post_chain.py"
PERIOD = 2.5e-9
VDDA = 1.08
TAU = 0.15e-9
GAIN = 8.0
GROWN = 0.1

# levels of the bench's staircase in mV: two settling periods, then up and back down
LEVELS = [-4, -4, -4, -3, -2, -1.5, -1, -0.5, 0, 0.5, 1, 1.5, 2, 3, 4,
          3, 2, 1.5, 1, 0.5, 0, -0.5, -1, -1.5, -2, -3, -4]

# phase edges after each rising clock edge, as (name, high from, high until) in ns
PHASES = [("trk", 0.69, 1.60), ("rstb", 1.76, 2.5 + 0.86), ("c1trk", 2.10, 2.5 + 0.39),
          ("c1ltch", 0.45, 2.17), ("c1eqb", 0.53, 2.12), ("c2clk", 1.69, 2.00)]


def intervals(time, spans):
    inside = np.zeros(time.size, dtype=bool)
    for start, stop in spans:
        inside |= (time >= start) & (time < stop)
    return inside


def chain_record(path, dc, shift, memory, levels=LEVELS, step=5e-12, equal_at=None):
    """Transient of the chain bench with a known clocked threshold.

    The first comparator starts each latch from GAIN times the distance of the
    level from its threshold, which is dc + shift - memory / 2 after a low
    decision and dc + shift + memory / 2 after a high one, and grows with TAU.
    """
    periods = len(levels) + 1
    # grid off the edges, so that every edge reads the same fraction of a step late
    time = np.arange(0.0, periods * PERIOD, step) + 1.3e-12
    bases = [k * PERIOD for k in range(-1, periods)]

    # Clock phases, every one a full period, the first reaching back before zero
    columns = {"time": time}
    for name, rise, fall in PHASES:
        high = intervals(time, [(base + rise * 1e-9, base + fall * 1e-9) for base in bases])
        columns[name] = high * VDDA

    # Staircase, changed 0.95 ns after the rising edge
    vd = np.full(time.size, dc + levels[0] * 1e-3)
    for k in range(1, len(levels)):
        vd[time >= k * PERIOD + 0.95e-9] = dc + levels[k] * 1e-3
    columns["vd"] = vd

    # First comparator and StrongARM, one sample at a time
    c1 = np.zeros(time.size)
    q = np.zeros(time.size)
    previous = -1
    for k, level in enumerate(levels):
        threshold = dc + shift + previous * memory / 2
        start = GAIN * (dc + level * 1e-3 - threshold)
        base = (k + 1) * PERIOD
        tracking = (time >= base + 0.05e-9) & (time < base + 0.45e-9)
        c1[tracking] = start
        latching = (time >= base + 0.45e-9) & (time < base + 2.17e-9)
        grown = start * np.exp((time[latching] - base - 0.45e-9) / TAU)
        c1[latching] = np.clip(grown, -0.5, 0.5)
        previous = 1 if start > 0 else -1
        q[time >= base + 1.79e-9] = VDDA if previous > 0 else 0.0
    qb = VDDA - q
    if equal_at is not None:
        stuck = (time > equal_at) & (time < equal_at + 0.8e-9)
        qb[stuck] = q[stuck]
    columns.update({"pre": c1 / 4, "c1": c1, "q": q, "qb": qb, "vdda": np.full(time.size, VDDA)})
    write_table(path, list(columns), list(columns.values()))


def dc_record(path, comp1, preamp, points=None):
    vd = np.arange(-25e-3, 25.5e-3, 1e-3) if points is None else points
    pre = 2.5 * (vd - preamp)
    c1 = 0.6 * np.tanh(30.0 * (vd - comp1) / 0.6)
    write_table(path, ["v-sweep", "vd", "pre", "c1"], [vd, vd, pre, c1])


def run_post(folder):
    return run_script([POST], folder)


def decisions_of(levels, threshold):
    """Decisions and regeneration times of a latch starting from GAIN times the distance."""
    start = GAIN * (np.asarray(levels) - threshold)
    regeneration = TAU * np.log(GROWN / np.abs(start))
    return np.where(start > 0, 1, -1), regeneration, np.full(start.size, TAU)


# DC crossings

@pytest.mark.parametrize("comp1, preamp, offset", [(2.3e-3, 1.9e-3, 1.0e-3),
                                                  (1.9e-3, 2.3e-3, -1.0e-3)])
def test_dc_crossings_and_comp1_offset(tmp_path, comp1, preamp, offset):
    print(f"chain: DC crossings, first comparator at {comp1 * 1e3} mV, preamplifier at "
          f"{preamp * 1e3} mV")
    dc_record(tmp_path / "chain_dc.txt", comp1, preamp)
    result = dc_crossings(read_table(tmp_path / "chain_dc.txt"))
    assert result["threshold"] == pytest.approx(comp1, abs=1e-6)
    assert result["preamp_threshold"] == pytest.approx(preamp, abs=1e-9)
    assert result["preamp_gain"] == pytest.approx(2.5, rel=1e-6)
    assert result["comp1_offset"] == pytest.approx(offset, abs=1e-6)


def test_dc_crossing_outside_the_sweep(tmp_path):
    print("chain: DC threshold beyond the sweep")
    dc_record(tmp_path / "chain_dc.txt", 30e-3, 0.0)
    with pytest.raises(MeasureError, match="no zero crossing"):
        dc_crossings(read_table(tmp_path / "chain_dc.txt"))


# Clocked threshold of one sweep

@pytest.mark.parametrize("threshold", [0.37e-3, -1.62e-3])
@pytest.mark.parametrize("direction", [1, -1])
def test_clocked_threshold_known_answer(threshold, direction):
    print(f"chain: sweep {'up' if direction > 0 else 'down'} across {threshold * 1e3} mV")
    levels = np.array([-4, -3, -2, -1.5, -1, -0.5, 0, 0.5, 1, 1.5, 2, 3, 4])[::direction] * 1e-3
    decisions, regeneration, tau = decisions_of(levels, threshold)
    found = clocked_threshold(levels, decisions, regeneration, tau)
    assert found == pytest.approx(threshold, abs=1e-6)


def test_clocked_threshold_takes_the_first_change_only():
    print("chain: decisions that toggle after the first change")
    levels = np.array([-1.0, -0.5, 0.0, 0.5, 1.0]) * 1e-3
    decisions = np.array([-1, 1, -1, 1, 1])
    regeneration = np.full(5, 0.5e-9)
    found = clocked_threshold(levels, decisions, regeneration, np.full(5, TAU))
    assert found == pytest.approx(-0.75e-3, abs=1e-9)


@pytest.mark.parametrize("direction, expected", [(1, -0.5e-3), (-1, 0.0)])
def test_clocked_threshold_period_that_never_grew(direction, expected):
    print("chain: the level beside the change never reaches the swing")
    levels = np.array([-1.0, -0.5, 0.0, 0.5])[::direction] * 1e-3
    decisions = np.array([-1, -1, 1, 1])[::direction]
    regeneration = np.array([0.4e-9, np.nan, 0.6e-9, 0.4e-9])
    found = clocked_threshold(levels, decisions, regeneration, np.full(4, TAU))
    assert found == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("levels, decisions, message", [
    ([-1, 0, 1], [1, 1, 1], "lies below"),
    ([-1, 0, 1], [-1, -1, -1], "lies above"),
    ([1, 0, -1], [-1, -1, -1], "lies above"),
    ([1, 0, -1], [1, 1, 1], "lies below"),
    ([-1, 1, 0], [-1, 1, 1], "rise or fall"),
    ([-1, 0, 1], [-1, 0, 1], "must be"),
])
def test_clocked_threshold_fails_rather_than_clips(levels, decisions, message):
    print(f"chain: sweep {levels} deciding {decisions}")
    levels = np.array(levels) * 1e-3
    with pytest.raises(MeasureError, match=message):
        clocked_threshold(levels, decisions, np.full(3, 0.5e-9), np.full(3, TAU))


def test_split_sweeps():
    print("chain: staircase split at its peak")
    up, down = split_sweeps(np.array(LEVELS[2:]) * 1e-3)
    assert list(up) == list(range(13))
    assert list(down) == list(range(12, 25))
    with pytest.raises(MeasureError, match="one peak"):
        split_sweeps(np.array([0, 1, 2, 1, 2, 0]) * 1e-3)
    with pytest.raises(MeasureError, match="one peak"):
        split_sweeps(np.array([0, 1, 2, 3]) * 1e-3)


# Decisions traced through the phases

def test_decisions_follow_their_samples(tmp_path):
    print("chain: each decision traced back to its own sample")
    chain_record(tmp_path / "chain_tran.txt", 0.0, 0.3e-3, 0.0)
    table = read_table(tmp_path / "chain_tran.txt")
    result = chain_decisions(table)
    assert result["level"] * 1e3 == pytest.approx(LEVELS, abs=1e-9)
    assert result["sample"][0] == pytest.approx(1.6e-9, abs=5e-12)
    assert list(result["decision"]) == [1 if level > 0.3 else -1 for level in LEVELS]
    assert result["tau"][7] == pytest.approx(TAU, rel=1e-3)
    times = phase_times(table, PERIOD, 2 * PERIOD)
    assert times["trk_fall"] == pytest.approx(1.6e-9, abs=5e-12)
    assert times["c1ltch_rise"] == pytest.approx(0.45e-9, abs=5e-12)
    assert times["c2clk_rise"] == pytest.approx(1.69e-9, abs=5e-12)


def test_decisions_with_q_and_qb_equal(tmp_path):
    print("chain: q and qb equal when read")
    chain_record(tmp_path / "chain_tran.txt", 0.0, 0.3e-3, 0.0, equal_at=5 * PERIOD + 1.9e-9)
    with pytest.raises(MeasureError, match="q and qb are both"):
        chain_decisions(read_table(tmp_path / "chain_tran.txt"))


# Post script

@pytest.mark.parametrize("dc, shift, memory", [(2.3e-3, 0.8e-3, 1.0e-3),
                                               (-4.1e-3, -1.2e-3, -0.7e-3)])
def test_post_chain_known_thresholds(tmp_path, dc, shift, memory):
    print(f"chain: post script, clocked {shift * 1e3} mV from DC, memory {memory * 1e3} mV")
    dc_record(tmp_path / "chain_dc.txt", dc, dc - 0.4e-3)
    chain_record(tmp_path / "chain_tran.txt", dc, shift, memory)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["dc_threshold_mv"] == pytest.approx([dc * 1e3], abs=1e-3)
    assert found["clocked_threshold_mv"] == pytest.approx([(dc + shift) * 1e3], abs=1e-3)
    assert found["clocked_minus_dc_mv"] == pytest.approx([shift * 1e3], abs=1e-3)
    assert found["clocked_minus_dc_lsb"] == pytest.approx([shift / 25e-3], abs=1e-4)
    assert found["after_low_minus_dc_mv"] == pytest.approx([(shift - memory / 2) * 1e3], abs=1e-3)
    assert found["after_high_minus_dc_mv"] == pytest.approx([(shift + memory / 2) * 1e3], abs=1e-3)
    assert found["memory_mv"] == pytest.approx([memory * 1e3], abs=1e-3)
    assert found["comp1_offset_mv"] == pytest.approx([1.0], abs=1e-3)


def test_post_chain_threshold_beyond_the_staircase(tmp_path):
    print("chain: clocked threshold 5 mV from DC")
    dc_record(tmp_path / "chain_dc.txt", 0.0, 0.0)
    chain_record(tmp_path / "chain_tran.txt", 0.0, 5e-3, 0.0)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "lies above" in result.stderr
    assert "clocked_threshold_mv" not in figures(result.stdout)


def test_post_chain_short_record(tmp_path):
    print("chain: record that ends before the staircase does")
    dc_record(tmp_path / "chain_dc.txt", 0.0, 0.0)
    chain_record(tmp_path / "chain_tran.txt", 0.0, 0.3e-3, 0.0, levels=LEVELS[:20])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "20 decisions, 27 expected" in result.stderr


def test_post_chain_staircase_off_centre(tmp_path):
    print("chain: staircase not centred on the DC threshold")
    dc_record(tmp_path / "chain_dc.txt", 1e-3, 1e-3)
    chain_record(tmp_path / "chain_tran.txt", 0.0, 0.3e-3, 0.0)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not on the DC threshold" in result.stderr


@pytest.mark.parametrize("missing", ["chain_dc.txt", "chain_tran.txt"])
def test_post_chain_missing_file(tmp_path, missing):
    print(f"chain: {missing} missing")
    dc_record(tmp_path / "chain_dc.txt", 0.0, 0.0)
    chain_record(tmp_path / "chain_tran.txt", 0.0, 0.3e-3, 0.0)
    (tmp_path / missing).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "file not found" in result.stderr
    assert not figures(result.stdout)


def test_post_chain_garbled_transient(tmp_path):
    print("chain: a garbled row in the transient")
    dc_record(tmp_path / "chain_dc.txt", 0.0, 0.0)
    path = tmp_path / "chain_tran.txt"
    chain_record(path, 0.0, 0.3e-3, 0.0)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[3], "1.0e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not figures(result.stdout)


def test_post_chain_missing_column(tmp_path):
    print("chain: the DC sweep without the first comparator")
    write_table(tmp_path / "chain_dc.txt", ["v-sweep", "vd", "pre"],
                [np.linspace(-0.02, 0.02, 41)] * 2 + [np.linspace(-0.05, 0.05, 41)])
    chain_record(tmp_path / "chain_tran.txt", 0.0, 0.3e-3, 0.0)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing column" in result.stderr


# Summary of a run with samples

def write_samples(folder, rows):
    for number, row in enumerate(rows, 1):
        run = folder / f"ss_cold_sample_{number}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(
            "post_chain: progress\n" + "".join(f"{name} = {value}\n" for name, value in row.items()))


def sample_row(dc, difference):
    return {"dc_threshold_mv": dc, "clocked_threshold_mv": dc + difference,
            "clocked_minus_dc_mv": difference, "after_low_minus_dc_mv": difference - 0.5,
            "after_high_minus_dc_mv": difference + 0.5, "memory_mv": 1.0, "comp1_offset_mv": 0.2}


@pytest.mark.parametrize("differences, largest", [([0.4, -1.1, 0.7], 1.1), ([-0.4, 1.1, -0.7], 1.1)])
def test_summary_of_samples(tmp_path, differences, largest):
    print(f"chain: summary of differences {differences}")
    write_samples(tmp_path, [sample_row(1.0 + k, value) for k, value in enumerate(differences)])
    result = run_script([POST, "--summary", tmp_path, "--samples", "3"], tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    sigma = np.std(differences, ddof=1)
    assert [float(word) for word in lines[-5].split()[1:4]] == pytest.approx(
        [np.std([1.0, 2.0, 3.0], ddof=1), np.std(np.add([1, 2, 3], differences), ddof=1), sigma],
        abs=1e-3)
    assert "either sign = 1.600 mV = 0.064 LSB" in lines[-2]
    assert f"largest |clocked - DC| = {largest:.3f} mV = {largest / 25:.3f} LSB" in lines[-1]


def test_summary_with_a_sample_missing(tmp_path):
    print("chain: summary with two of three samples")
    write_samples(tmp_path, [sample_row(1.0, 0.1), sample_row(2.0, 0.2)])
    result = run_script([POST, "--summary", tmp_path, "--samples", "3"], tmp_path)
    assert result.returncode != 0
    assert "2 sample folders, 3 expected" in result.stderr


def test_summary_with_a_figure_missing(tmp_path):
    print("chain: summary of a sample whose post failed")
    rows = [sample_row(1.0, 0.1), sample_row(2.0, 0.2), sample_row(3.0, 0.3)]
    del rows[1]["clocked_minus_dc_mv"]
    write_samples(tmp_path, rows)
    result = run_script([POST, "--summary", tmp_path, "--samples", "3"], tmp_path)
    assert result.returncode != 0
    assert "no clocked_minus_dc_mv" in result.stderr
