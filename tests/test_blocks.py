"""Block bench measurement tests"""

import numpy as np
import pytest

from postrun import ROOT, figures, run_script
from tokavel.blocks import gain_profile, latch_figures, reset_residue, track_window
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

STROBE = 1.2e-9
EDGE = 20e-12


def intervals(time, spans):
    """1 inside any of the [start, stop) spans, 0 elsewhere."""
    inside = np.zeros(time.size, dtype=bool)
    for start, stop in spans:
        inside |= (time >= start) & (time < stop)
    return inside


def latch_table(path, signs, decided=None, growth=4e9, start=1e-3, equal=0.0, regenerated=None,
                eq_ends=None, residues=None, quiet=5e-3, step_from=2, drop=()):
    """Latch bench record of len(signs) periods.

    The first comparator latches sample k - 1 at 20 ps into period k and grows as
    start * exp(growth t) with the sign regenerated[k - 1]; c2clk rises 1.2 ns after
    the latch edge. c1trk falls at each period boundary, c1eqb is low from 1.4 ns to
    eq_ends[k], and trk is high from 0.7 to 1.6 ns. From period step_from on, the held
    signal steps to the opposite full scale while trk is high, and the preamplifier
    difference at the trk fall is residues[k]; otherwise it is quiet.
    """
    periods = len(signs)
    time = np.arange(0.0, periods * PERIOD, 5e-12)
    decided = signs if decided is None else decided
    regenerated = signs if regenerated is None else regenerated
    growths = np.broadcast_to(np.asarray(growth, dtype=float), (periods,))
    eq_ends = [1.9e-9] * periods if eq_ends is None else eq_ends
    residues = [1e-3] * periods if residues is None else residues

    # Clock phases
    bases = [k * PERIOD for k in range(periods)]
    latching = [(base + EDGE, base + EDGE + PERIOD / 2) for base in bases[1:]]
    c1ltch = intervals(time, latching) * VDDA
    c2clk = intervals(time, [(a + STROBE, a + STROBE + PERIOD / 2) for a, _ in latching]) * VDDA
    c1trk = intervals(time, [(base + 1.45e-9, base + PERIOD) for base in bases]) * VDDA
    c1eqb = (1 - intervals(time, [(base + 1.4e-9, base + end)
                                  for base, end in zip(bases, eq_ends)])) * VDDA
    trk = intervals(time, [(base + 0.7e-9, base + 1.6e-9) for base in bases]) * VDDA

    # First comparator
    swing = np.zeros(time.size)
    for k, (first, last) in enumerate(latching):
        inside = (time >= first) & (time < last)
        swing[inside] = regenerated[k] * np.minimum(
            start * np.exp(growths[k] * (time[inside] - first)), 0.4)
    c1p = 0.65 + swing / 2
    c1n = 0.65 - swing / 2

    # SR latch output, set 0.1 ns after each strobe
    q = np.zeros(time.size)
    for k, (first, _) in enumerate(latching):
        q[time >= first + STROBE + 0.1e-9] = VDDA if decided[k] > 0 else 0.0
    qb = VDDA - q
    if equal:
        stuck = (time > 3.2 * PERIOD) & (time < 3.2 * PERIOD + equal)
        qb[stuck] = q[stuck]

    # Held signal and preamplifier output
    held = np.zeros(time.size)
    pre = np.zeros(time.size)
    for k, base in enumerate(bases):
        inside = (time >= base) & (time < base + PERIOD)
        held[inside] = 1e-3 * signs[k]
        pre[inside] = quiet
        if k >= step_from:
            held[(time >= base + 0.7e-9) & (time < base + 1.0e-9)] = -0.4 * signs[k - 1]
            pre[(time >= base + 1.5e-9) & (time < base + 1.7e-9)] = residues[k]

    columns = {"time": time, "c1trk": c1trk, "c1ltch": c1ltch, "c1eqb": c1eqb, "c2clk": c2clk,
               "trk": trk, "c1p": c1p, "c1n": c1n, "q": q, "qb": qb,
               "vdda": np.full(time.size, VDDA), "held": held,
               "pmidp": 0.6 + pre / 2, "pmidn": 0.6 - pre / 2}
    for name in drop:
        del columns[name]
    write_table(path, list(columns), list(columns.values()))
    return read_table(path)


def alternating(time):
    return 1 if int(np.floor(time / PERIOD)) % 2 == 1 else -1


SIGNS = [1, -1, 1, -1, 1, -1]


def test_latch_known_swing_and_regeneration(tmp_path):
    print("latch: swing at the strobe and time to 0.1 V")
    table = latch_table(tmp_path / "latch.txt", SIGNS)
    result = latch_figures(table, alternating)
    # swing at 1.2 ns is 1 mV e^4.8 = 121.5 mV, 0.1 V is reached after ln(100)/4e9 = 1.151 ns
    assert result["swing_v"] == pytest.approx(1e-3 * np.exp(4.8), rel=0.02)
    assert result["regeneration_s"] == pytest.approx(np.log(100) / 4e9, abs=10e-12)
    assert result["tau_s"] == pytest.approx(1 / 4e9, rel=0.03)
    assert result["errors"] == 0
    assert result["decisions"] == result["regenerated"] == 5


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


@pytest.mark.parametrize("slow", [0, 3])
def test_latch_counts_a_period_that_never_regenerates(tmp_path, slow):
    # q is right in every period, so the one error is the first comparator's
    print(f"latch: the first comparator of period {slow + 1} never regenerates")
    growths = [4e9] * len(SIGNS)
    growths[slow] = 1e8
    table = latch_table(tmp_path / "latch.txt", SIGNS, growth=growths)
    result = latch_figures(table, alternating)
    assert result["errors"] == 1
    assert result["regenerated"] == result["decisions"] - 1 == 4
    assert result["swing_v"] == pytest.approx(1e-3 * np.exp(4.8), rel=0.02)
    assert result["regeneration_s"] == pytest.approx(np.log(100) / 4e9, abs=10e-12)


def test_latch_counts_a_period_that_regenerates_the_wrong_way(tmp_path):
    print("latch: the first comparator of period 3 regenerates against its sample")
    regenerated = list(SIGNS)
    regenerated[2] = -regenerated[2]
    table = latch_table(tmp_path / "latch.txt", SIGNS, regenerated=regenerated)
    result = latch_figures(table, alternating)
    assert result["errors"] == 1
    assert result["swing_v"] > 0.1


def test_latch_without_a_small_start_has_no_time_constant(tmp_path):
    # every period starts at 50 mV and reaches 0.1 V after ln(2)/4e9 = 173 ps
    print("latch: no period starts below 30 mV")
    table = latch_table(tmp_path / "latch.txt", SIGNS, start=0.05)
    result = latch_figures(table, alternating)
    assert result["tau_s"] is None
    assert result["errors"] == 0
    assert result["regeneration_s"] == pytest.approx(np.log(2) / 4e9, abs=10e-12)


def test_latch_that_never_regenerates_fails(tmp_path):
    print("latch: no period regenerates")
    table = latch_table(tmp_path / "latch.txt", [1, -1, 1, -1], growth=1e8)
    with pytest.raises(MeasureError, match="right sign"):
        latch_figures(table, alternating)


def test_latch_swapped_sign_in_every_period_fails(tmp_path):
    print("latch: every period regenerates against its sample")
    table = latch_table(tmp_path / "latch.txt", [-1, 1, -1, 1, -1, 1])
    with pytest.raises(MeasureError, match="right sign"):
        latch_figures(table, alternating)


@pytest.mark.parametrize("bad", [1, 3])
def test_latch_counts_a_wrong_decision_early_or_late(tmp_path, bad):
    print(f"latch: wrong second-comparator decision in period {bad}")
    decided = list(SIGNS)
    decided[bad] = -decided[bad]
    table = latch_table(tmp_path / "latch.txt", SIGNS, decided=decided)
    assert latch_figures(table, alternating)["errors"] == 1


def test_latch_measures_equal_outputs(tmp_path):
    print("latch: q and qb equal for 200 ps")
    table = latch_table(tmp_path / "latch.txt", SIGNS, equal=200e-12)
    assert latch_figures(table, alternating)["equal_s"] == pytest.approx(200e-12, abs=10e-12)


def test_latch_missing_column(tmp_path):
    print("latch: missing qb column")
    table = latch_table(tmp_path / "latch.txt", SIGNS, drop=["qb"])
    with pytest.raises(MeasureError, match="qb"):
        latch_figures(table, alternating)


# Preamplifier reset residue

@pytest.mark.parametrize("residues", [[0, 0, 0.8e-3, -1.1e-3, 0.5e-3, 0.3e-3],
                                      [0, 0, 0.3e-3, 0.5e-3, -1.1e-3, 0.8e-3]])
def test_reset_residue_takes_the_largest_after_a_step(tmp_path, residues):
    # the quiet periods hold 5 mV at their trk falls, which must not count
    print(f"reset residue: {[round(value * 1e3, 1) for value in residues[2:]]} mV after steps")
    table = latch_table(tmp_path / "latch.txt", SIGNS, residues=residues)
    assert reset_residue(table, 0.4) == pytest.approx(1.1e-3, abs=0.02e-3)


def test_reset_residue_needs_a_step(tmp_path):
    print("reset residue: no full-scale step in the record")
    table = latch_table(tmp_path / "latch.txt", SIGNS, step_from=len(SIGNS))
    with pytest.raises(MeasureError, match="full-scale step"):
        reset_residue(table, 0.4)


def test_reset_residue_missing_column(tmp_path):
    print("reset residue: missing pmidn column")
    table = latch_table(tmp_path / "latch.txt", SIGNS, drop=["pmidn"])
    with pytest.raises(MeasureError, match="pmidn"):
        reset_residue(table, 0.4)


# First-comparator track window

@pytest.mark.parametrize("eq_ends", [[1.9e-9, 2.1e-9] * 3, [2.1e-9, 1.9e-9] * 3])
def test_track_window_takes_the_shortest(tmp_path, eq_ends):
    print(f"track window: equaliser ends at {eq_ends[0] * 1e9:g} and {eq_ends[1] * 1e9:g} ns")
    table = latch_table(tmp_path / "latch.txt", SIGNS, eq_ends=eq_ends)
    # c1trk falls at 2.5 ns into each period
    assert track_window(table) == pytest.approx(0.4e-9, abs=10e-12)


def test_track_window_is_negative_when_the_equaliser_outlasts_track(tmp_path):
    print("track window: c1eqb rises 0.1 ns after c1trk falls")
    table = latch_table(tmp_path / "latch.txt", SIGNS, eq_ends=[2.6e-9] * len(SIGNS))
    assert track_window(table) == pytest.approx(-0.1e-9, abs=10e-12)


def test_track_window_needs_an_equaliser_pulse(tmp_path):
    print("track window: c1eqb never falls")
    table = latch_table(tmp_path / "latch.txt", SIGNS, eq_ends=[1.4e-9] * len(SIGNS))
    with pytest.raises(MeasureError, match="equaliser"):
        track_window(table)


def test_track_window_missing_column(tmp_path):
    print("track window: missing c1eqb column")
    table = latch_table(tmp_path / "latch.txt", SIGNS, drop=["c1eqb"])
    with pytest.raises(MeasureError, match="c1eqb"):
        track_window(table)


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
    (PAIRS, "1", 0), (PAIRS, "0", 4), (ALTERNATING, "0", 0), (ALTERNATING, "1", 4)])
def test_post_latch_patterns(tmp_path, signs, repeat, errors):
    # all seven latch periods are judged; the last has no later edge to read q before, but
    # its first comparator regenerates against the expected sign
    print(f"post_latch: pattern {signs[:4]} judged with repeat={repeat}")
    latch_table(tmp_path / "latch.txt", signs)
    result = run_script([POST_LATCH], tmp_path, SIGNOFF_REPEAT=repeat)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert figures(result.stdout)["errors"] == [errors]


def test_post_latch_prints_the_reset_and_track_figures(tmp_path):
    print("post_latch: residue and track window of a known record")
    residues = [0, 0, 0.8e-3, -1.1e-3, 0.5e-3, 0.3e-3, 0.2e-3, 0.1e-3]
    latch_table(tmp_path / "latch.txt", ALTERNATING, residues=residues)
    result = run_script([POST_LATCH], tmp_path, SIGNOFF_REPEAT="0")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["reset_residue_mv"] == [pytest.approx(1.1, abs=0.02)]
    assert found["track_window_ps"] == [pytest.approx(600, abs=10)]


def test_post_latch_counts_a_period_that_never_regenerates(tmp_path):
    print("post_latch: one period without regeneration is one more error")
    growths = [4e9] * len(ALTERNATING)
    growths[4] = 1e8
    latch_table(tmp_path / "latch.txt", ALTERNATING, growth=growths)
    result = run_script([POST_LATCH], tmp_path, SIGNOFF_REPEAT="0")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert figures(result.stdout)["errors"] == [1]


@pytest.mark.parametrize("column", ["pmidp", "c1eqb"])
def test_post_latch_fails_without_a_column(tmp_path, column):
    print(f"post_latch: record without {column}")
    latch_table(tmp_path / "latch.txt", ALTERNATING, drop=[column])
    result = run_script([POST_LATCH], tmp_path, SIGNOFF_REPEAT="0")
    assert result.returncode != 0
    assert column in result.stderr
    assert "errors" not in result.stdout


def test_post_latch_fails_on_a_garbled_record(tmp_path):
    print("post_latch: a record with a field that is not a number")
    latch_table(tmp_path / "latch.txt", ALTERNATING)
    lines = (tmp_path / "latch.txt").read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[3], "nan(ind)", 1)
    (tmp_path / "latch.txt").write_text("\n".join(lines) + "\n")
    result = run_script([POST_LATCH], tmp_path, SIGNOFF_REPEAT="0")
    assert result.returncode != 0
    assert "errors" not in result.stdout


def test_post_latch_rejects_other_repeat(tmp_path):
    print("post_latch: repeat other than 0 or 1")
    latch_table(tmp_path / "latch.txt", PAIRS)
    result = run_script([POST_LATCH], tmp_path, SIGNOFF_REPEAT="0.5")
    assert result.returncode != 0
    assert "repeat must be 0 or 1" in result.stderr
    assert "errors" not in result.stdout
