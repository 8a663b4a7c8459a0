"""Block bench measurement tests"""

import numpy as np
import pytest

from postrun import ROOT, figures, run_script
from tokavel.blocks import gain_profile, latch_figures
from tokavel.conversion import overdrive_decisions
from tokavel.tables import MeasureError, read_table, write_table

PERIOD = 2.5e-9
VDDA = 1.2


# Track-and-hold gain

def test_gain_of_a_straight_line():
    print("gain: straight line of slope 0.97")
    vd = np.linspace(-0.45, 0.45, 181)
    result = gain_profile(vd, 0.97 * vd + 0.01, 0.42)
    assert result["mid"] == pytest.approx(0.97, abs=1e-9)
    assert result["min"] == pytest.approx(0.97, abs=1e-9)


@pytest.mark.parametrize("side", [1, -1])
def test_gain_finds_compression_at_either_end(side):
    print(f"gain: compression at the {'top' if side > 0 else 'bottom'}")
    vd = np.linspace(-0.45, 0.45, 181)
    vout = 0.98 * vd - side * 0.5 * np.clip(side * vd - 0.3, 0, None) ** 2
    result = gain_profile(vd, vout, 0.42)
    assert result["mid"] == pytest.approx(0.98, abs=1e-6)
    # slope at 0.4175 is 0.98 - (0.4175 - 0.3) = 0.8625
    assert result["min"] == pytest.approx(0.8625, abs=2e-3)


def test_gain_sign_and_order():
    print("gain: inverted output and reversed sweep")
    vd = np.linspace(0.45, -0.45, 91)
    result = gain_profile(vd, -0.5 * vd, 0.42)
    assert result["mid"] == pytest.approx(-0.5)


def test_gain_rejects_short_sweep():
    print("gain: sweep narrower than the span")
    vd = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(MeasureError, match="does not cover"):
        gain_profile(vd, vd, 0.42)


def test_gain_rejects_repeated_points():
    print("gain: repeated sweep points")
    with pytest.raises(MeasureError, match="distinct"):
        gain_profile([0, 0, 0, 0, 0], [0, 0, 0, 0, 0], 0.1)


# Comparator latch

def latch_table(path, signs, decided=None, growth=4e9, start=1e-3, equal=0.0):
    """Latch phases from each rising c1ltch edge; the swing grows as exp(growth t)."""
    periods = len(signs)
    time = np.arange(0.0, periods * PERIOD, 5e-12)
    phase = np.mod(time, PERIOD) - 20e-12
    index = np.minimum((time // PERIOD).astype(int), periods - 1)
    latch = (phase >= 0) & (phase < PERIOD / 2) & (time >= PERIOD)
    c1ltch = np.where(latch, VDDA, 0.0)
    c2clk = np.where((phase >= 0.5e-9) & (phase < 0.5e-9 + PERIOD / 2) & (time >= PERIOD), VDDA, 0.0)
    sign = np.array(signs, dtype=float)[np.maximum(index - 1, 0)]
    swing = np.where(latch, np.minimum(start * np.exp(growth * phase), 0.4), 0.0) * sign
    c1p = 0.65 + swing / 2
    c1n = 0.65 - swing / 2
    decided = signs if decided is None else decided
    q_level = np.array([1.0 if value > 0 else 0.0 for value in decided])[np.maximum(index - 1, 0)]
    update = (time >= PERIOD) & (phase >= 0.6e-9)
    q = np.zeros(time.size)
    for k in range(time.size):
        q[k] = q_level[k] if update[k] else (q[k - 1] if k else 0.0)
    q *= VDDA
    qb = VDDA - q
    if equal:
        stuck = (time > 3.2 * PERIOD) & (time < 3.2 * PERIOD + equal)
        qb[stuck] = q[stuck]
    columns = {"time": time, "c1ltch": c1ltch, "c2clk": c2clk, "c1p": c1p, "c1n": c1n,
               "q": q, "qb": qb, "vdda": np.full(time.size, VDDA)}
    write_table(path, list(columns), list(columns.values()))
    return read_table(path)


def alternating(time):
    return 1 if int(np.floor(time / PERIOD)) % 2 == 1 else -1


def test_latch_known_swing_and_regeneration(tmp_path):
    print("latch: swing at the strobe and time to 0.1 V")
    table = latch_table(tmp_path / "latch.txt", [1, -1, 1, -1, 1, -1])
    result = latch_figures(table, alternating)
    # swing at 0.5 ns is 1 mV e^2 = 7.39 mV, 0.1 V is reached after ln(100)/4e9 = 1.151 ns
    assert result["swing_v"] == pytest.approx(1e-3 * np.exp(2.0), rel=0.02)
    assert result["regeneration_s"] == pytest.approx(np.log(100) / 4e9, abs=10e-12)
    assert result["tau_s"] == pytest.approx(1 / 4e9, rel=0.03)
    assert result["errors"] == 0


@pytest.mark.parametrize("growths", [(4e9, 2e9), (2e9, 4e9)])
def test_regeneration_tau_takes_the_slowest_period(growths):
    print(f"latch: time constants 1/{growths[0]:g} and 1/{growths[1]:g} s, slowest kept")
    time = np.arange(0.0, 3e-9, 2e-12)
    taus = []
    for growth in growths:
        from tokavel.blocks import regeneration_tau
        taus.append(regeneration_tau(time, 1e-3 * np.exp(growth * time)))
    assert taus[0] == pytest.approx(1 / growths[0], rel=0.03)
    assert max(taus) == pytest.approx(0.5e-9, rel=0.03)


def test_regeneration_tau_ignores_a_large_start():
    print("latch: a swing that starts above 30 mV gives no time constant")
    from tokavel.blocks import regeneration_tau
    time = np.arange(0.0, 2e-9, 2e-12)
    assert regeneration_tau(time, 0.05 * np.exp(4e9 * time)) is None
    assert regeneration_tau(time, -1e-3 * np.exp(4e9 * time)) == pytest.approx(0.25e-9, rel=0.03)


def test_latch_swapped_sign_is_negative(tmp_path):
    print("latch: decisions of the wrong sign")
    table = latch_table(tmp_path / "latch.txt", [-1, 1, -1, 1, -1, 1])
    result = latch_figures(table, alternating)
    assert result["swing_v"] < 0
    assert result["errors"] >= 4


@pytest.mark.parametrize("bad", [1, 3])
def test_latch_counts_a_wrong_decision_early_or_late(tmp_path, bad):
    print(f"latch: wrong second-comparator decision in period {bad}")
    signs = [1, -1, 1, -1, 1, -1]
    decided = list(signs)
    decided[bad] = -decided[bad]
    table = latch_table(tmp_path / "latch.txt", signs, decided=decided)
    assert latch_figures(table, alternating)["errors"] == 1


def test_latch_measures_equal_outputs(tmp_path):
    print("latch: q and qb equal for 200 ps")
    table = latch_table(tmp_path / "latch.txt", [1, -1, 1, -1, 1, -1], equal=200e-12)
    assert latch_figures(table, alternating)["equal_s"] == pytest.approx(200e-12, abs=10e-12)


def test_latch_that_never_regenerates_fails(tmp_path):
    print("latch: no regeneration")
    table = latch_table(tmp_path / "latch.txt", [1, -1, 1, -1], growth=1e8)
    with pytest.raises(MeasureError, match="never reaches"):
        latch_figures(table, alternating)


def test_latch_missing_column(tmp_path):
    print("latch: missing qb column")
    path = tmp_path / "latch.txt"
    time = np.linspace(0, 1e-8, 50)
    write_table(path, ["time", "c1ltch", "c2clk", "c1p", "c1n", "q", "vdda"], [time] * 7)
    with pytest.raises(MeasureError, match="qb"):
        latch_figures(read_table(path), alternating)


# Overdrive samples at the threshold itself

def test_overdrive_skips_samples_on_the_threshold(tmp_path):
    print("overdrive: a sample exactly at the threshold is not judged")
    time = np.arange(0.0, 10 * PERIOD, 10e-12)
    phase = np.mod(time, PERIOD)
    trk = np.where(phase < PERIOD / 2, VDDA, 0.0)
    vd = np.where((time // PERIOD) % 2 == 0, 0.0, 0.0125)
    t15 = np.zeros(time.size)
    path = tmp_path / "overdrive.txt"
    write_table(path, ["time", "vd", "trk", "t15", "vdda"], [time, vd, trk, t15, np.full(time.size, VDDA)])
    result = overdrive_decisions(read_table(path), PERIOD)
    assert np.all(np.abs(result["vd"]) > 1e-3)
    assert result["positive"] > 0 and result["negative"] == 0
    assert result["errors"] == result["positive"]


# Latch post script and its sample patterns

POST_LATCH = ROOT / "benches" / "post_latch.py"
PAIRS = [1, 1, -1, -1, 1, 1, -1, -1]
ALTERNATING = [1, -1, 1, -1, 1, -1, 1, -1]


@pytest.mark.parametrize("signs, repeat, errors", [
    (PAIRS, "1", 0), (PAIRS, "0", 3), (ALTERNATING, "0", 0), (ALTERNATING, "1", 3)])
def test_post_latch_patterns(tmp_path, signs, repeat, errors):
    # the last of the seven latch edges has no later edge to read q before, so six are judged
    print(f"post_latch: pattern {signs[:4]} judged with repeat={repeat}")
    latch_table(tmp_path / "latch.txt", signs)
    result = run_script([POST_LATCH], tmp_path, SIGNOFF_REPEAT=repeat)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert figures(result.stdout)["errors"] == [errors]


def test_post_latch_rejects_other_repeat(tmp_path):
    print("post_latch: repeat other than 0 or 1")
    latch_table(tmp_path / "latch.txt", PAIRS)
    result = run_script([POST_LATCH], tmp_path, SIGNOFF_REPEAT="0.5")
    assert result.returncode != 0
    assert "repeat must be 0 or 1" in result.stderr
    assert "errors" not in result.stdout
