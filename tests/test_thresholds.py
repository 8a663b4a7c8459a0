"""Threshold and linearity tests"""

from pathlib import Path

import numpy as np
import pytest

from postrun import figures, run_script
from tokavel.tables import MeasureError, read_table, write_table
from tokavel.thresholds import (LSB, dnl_inl, ideal_thresholds, slice_thresholds,
                                threshold_figures, zero_crossing)

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post_thresholds.py"


def sweep(points=1100, seed=1):
    steps = np.random.default_rng(seed).uniform(0.4e-3, 2.0e-3, points)
    vd = -0.6 + np.concatenate([[0.0], np.cumsum(steps)])
    return vd[vd <= 0.6]


def offsets(seed, sigma):
    return np.random.default_rng(seed).normal(0.0, sigma, 31)


# Diode currents at the crossings of slices 1, 16 and 31 (p and n sides), unequal and in no order
DIODE_UA = {"d1p": 9.1, "d1n": 6.2, "d16p": 7.3, "d16n": 11.8, "d31p": 8.4, "d31n": 5.9,
            "e1p": 2.2, "e1n": 3.1, "e16p": 0.4, "e16n": 2.6, "e31p": 5.5, "e31n": 1.7}


def write_sweep(path, averaged, unaveraged, gains, vd=None, diodes=DIODE_UA):
    vd = sweep() if vd is None else vd
    names = ["v-sweep", "vd"]
    columns = [vd * 1.001, vd]
    for name, value in diodes.items():
        # linear in vd, so the current at the crossing is the only value that reads as DIODE_UA
        k = int(name[1:-1])
        slope = 40e-6 if name.endswith("p") else -40e-6
        names.append(name)
        columns.append(value * 1e-6 + slope * (vd - averaged[k - 1]))
    for prefix, thresholds in (("a", averaged), ("u", unaveraged)):
        for k in range(31):
            names.append(f"{prefix}{k + 1}")
            columns.append(0.6 * np.tanh(gains[k] * (vd - thresholds[k]) / 0.6))
    write_table(path, names, columns)


def run_post(folder):
    return run_script([POST], folder)



def test_tanh_crossings_and_slopes(tmp_path):
    print("test_thresholds: tanh slices with known offsets")
    averaged = ideal_thresholds() + offsets(2, 3e-3)
    unaveraged = ideal_thresholds() + offsets(3, 9e-3)
    gains = np.full(31, 50.0)
    gains[0], gains[30] = 40.0, 60.0
    write_sweep(tmp_path / "thresholds.txt", averaged, unaveraged, gains)
    table = read_table(tmp_path / "thresholds.txt")

    found, slopes = slice_thresholds(table, "a")
    np.testing.assert_allclose(found, averaged, atol=2e-6)
    np.testing.assert_allclose(slopes, gains, rtol=5e-4)
    found, _ = slice_thresholds(table, "u")
    np.testing.assert_allclose(found, unaveraged, atol=2e-6)


def test_descending_sweep():
    vd = sweep()[::-1]
    threshold, slope = zero_crossing(vd, 0.3 * (vd - 0.0123))
    assert threshold == pytest.approx(0.0123, abs=1e-9)
    assert slope == pytest.approx(0.3)


def test_zero_on_a_sweep_point():
    vd = np.array([-0.2, -0.1, 0.0, 0.1])
    assert zero_crossing(vd, vd)[0] == 0.0


@pytest.mark.parametrize("output, message", [
    (lambda vd: vd + 1.0, "no zero crossing"),
    (lambda vd: np.sin(40 * vd), "sign changes"),
    (lambda vd: 0.0123 - vd, "falls"),
])
def test_bad_slice(output, message):
    vd = sweep()
    with pytest.raises(MeasureError, match=f"a7: .*{message}"):
        zero_crossing(vd, output(vd), "a7")


def test_missing_slice(tmp_path):
    vd = sweep()
    write_table(tmp_path / "t.txt", ["v-sweep", "vd", "a1"], [vd, vd, vd])
    with pytest.raises(MeasureError, match="a2"):
        slice_thresholds(read_table(tmp_path / "t.txt"), "a")


def test_endpoint_lsb():
    thresholds = 1.1 * ideal_thresholds() + 0.01
    dnl, inl = dnl_inl(thresholds)
    assert dnl.shape == (30,) and inl.shape == (31,)
    np.testing.assert_allclose(dnl, 0.0, atol=1e-12)
    np.testing.assert_allclose(inl, 0.0, atol=1e-12)


@pytest.mark.parametrize("early, late, worst", [(0.4, 0.2, 0), (0.2, 0.4, 28)])
def test_dnl_worst_either_end(early, late, worst):
    thresholds = ideal_thresholds()
    thresholds[1] += early * LSB
    thresholds[29] += late * LSB
    dnl, inl = dnl_inl(thresholds)
    assert np.argmax(dnl) == worst
    assert dnl.max() == pytest.approx(max(early, late))
    assert dnl.min() == pytest.approx(-max(early, late))
    assert inl[1] == pytest.approx(early) and inl[29] == pytest.approx(late)
    assert inl[0] == inl[30] == 0.0


def test_sigma_ratio_and_shifts():
    ideal = ideal_thresholds()
    pattern = np.tile([1.0, -1.0], 16)[:31]
    pattern[0] = pattern[30] = 0.0
    slopes = np.full(31, 50.0)
    slopes[0], slopes[30] = 25.0, 75.0
    averaged = ideal + 1e-3 * pattern + 0.5 * LSB
    unaveraged = ideal + 4e-3 * pattern
    result = threshold_figures(averaged, unaveraged, slopes)
    assert result["sigma_ratio"] == pytest.approx(0.25)
    assert result["avg_sigma_mv"] == pytest.approx(1.0 * np.std(pattern))
    assert result["raw_sigma_mv"] == pytest.approx(4.0 * np.std(pattern))
    assert result["shift1_lsb"] == pytest.approx(0.5)
    assert result["shift31_lsb"] == pytest.approx(0.5)
    assert result["slope1_ratio"] == pytest.approx(0.5)
    assert result["slope31_ratio"] == pytest.approx(1.5)
    assert result["step_mv"] == pytest.approx(25.0)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_endpoint_step_and_gain_error():
    ideal = ideal_thresholds()
    flat = np.full(31, 50.0)

    # Compress the span by 2 %, then widen it by 4 %, about mid-scale
    for scale, step, error in [(0.98, 24.5, -2.0), (1.04, 26.0, 4.0)]:
        result = threshold_figures(ideal * scale, ideal + 1e-3 * np.sin(np.arange(31)), flat)
        print(f"scale {scale}: step {result['step_mv']:.3f} mV, gain error {result['gain_error_pct']:.3f} %")
        assert result["step_mv"] == pytest.approx(step)
        assert result["gain_error_pct"] == pytest.approx(error)

    # Shift every threshold: the step and the gain are unchanged
    shifted = threshold_figures(ideal + 0.01, ideal + 1e-3 * np.sin(np.arange(31)), flat)
    assert shifted["step_mv"] == pytest.approx(25.0)
    assert shifted["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_post_thresholds(tmp_path):
    averaged = ideal_thresholds() + offsets(4, 2e-3)
    averaged[0] -= 0.3 * LSB
    averaged[30] += 0.2 * LSB
    unaveraged = ideal_thresholds() + offsets(5, 6e-3)
    write_sweep(tmp_path / "thresholds.txt", averaged, unaveraged, np.full(31, 50.0))
    result = run_post(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0

    found = figures(result.stdout)
    expected = threshold_figures(averaged, unaveraged, np.full(31, 50.0))
    assert len(found["dnl_lsb"]) == 2 and len(found["inl_lsb"]) == 2
    assert found["dnl_lsb"] == pytest.approx([expected["dnl"].max(), expected["dnl"].min()],
                                             abs=1e-3)
    assert found["inl_lsb"] == pytest.approx([expected["inl"].max(), expected["inl"].min()],
                                             abs=1e-3)
    assert found["shift1_lsb"] == pytest.approx([-0.3 + offsets(4, 2e-3)[0] / LSB], abs=1e-3)
    for name in ("sigma_ratio", "avg_sigma_mv", "raw_sigma_mv", "shift31_lsb",
                 "slope1_ratio", "slope31_ratio", "step_mv"):
        assert found[name] == pytest.approx([expected[name]], rel=1e-3), name
    assert found["diode_ua"] == pytest.approx([11.8, 5.9], abs=0.01)
    assert found["comp1_diode_ua"] == pytest.approx([5.5, 0.4], abs=0.01)


def test_diode_currents_either_order(tmp_path):
    print("test_thresholds: the extremes do not depend on which slice holds them")
    averaged = ideal_thresholds() + offsets(6, 2e-3)
    swapped = {"d1p": 12.5, "d1n": 9.0, "d16p": 4.4, "d16n": 9.0, "d31p": 9.0, "d31n": 9.0,
               "e1p": 1.0, "e1n": 1.0, "e16p": 1.0, "e16n": 1.0, "e31p": 0.2, "e31n": 3.3}
    write_sweep(tmp_path / "thresholds.txt", averaged, averaged + 1e-3, np.full(31, 50.0),
                diodes=swapped)
    result = run_post(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert figures(result.stdout)["diode_ua"] == pytest.approx([12.5, 4.4], abs=0.01)
    assert figures(result.stdout)["comp1_diode_ua"] == pytest.approx([3.3, 0.2], abs=0.01)


def test_diode_current_missing(tmp_path):
    averaged = ideal_thresholds()
    partial = {"d1p": 9.0, "d1n": 9.0, "d16p": 9.0, "d16n": 9.0, "d31p": 9.0}
    write_sweep(tmp_path / "thresholds.txt", averaged, averaged + 1e-3, np.full(31, 50.0),
                diodes=partial)
    result = run_post(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "d31n" in result.stderr
    assert "diode_ua" not in result.stdout


def test_post_thresholds_garbled(tmp_path):
    averaged = ideal_thresholds()
    write_sweep(tmp_path / "thresholds.txt", averaged, averaged + 1e-3, np.full(31, 50.0))
    lines = (tmp_path / "thresholds.txt").read_text().splitlines()
    lines[200] = lines[200][:-20]
    (tmp_path / "thresholds.txt").write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "thresholds.txt:201" in result.stderr
    assert "dnl_lsb" not in result.stdout


def test_post_thresholds_missing_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stderr
