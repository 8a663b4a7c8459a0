"""Preamplifier array crossing tests"""

from pathlib import Path

import numpy as np
import pytest

from postrun import figures, run_script
from tokavel.array import array_figures
from tokavel.tables import MeasureError, read_table, write_table
from tokavel.thresholds import ideal_thresholds

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post_array.py"
STEP = 0.02435


def write_sweep(path, crossings, gain=3.0, sign=1.0):
    vd = np.arange(-0.45, 0.45 + 1e-9, 0.005)
    names, columns = ["v-sweep", "vd"], [vd, vd]
    for k, crossing in enumerate(crossings, 1):
        names.append(f"a{k}")
        columns.append(sign * 0.3 * np.tanh(gain * (vd - crossing) / 0.3))
    write_table(path, names, columns)


def bowed(high, low):
    """Crossings on a 24.35 mV line with +high steps at slice 9 and -low at slice 24."""
    crossings = ideal_thresholds() / 0.025 * STEP
    crossings[8] += high * STEP
    crossings[23] -= low * STEP
    return crossings


def test_known_inl(tmp_path):
    print("test_array: planted INL of +0.30 and -0.12 steps")
    write_sweep(tmp_path / "array.txt", bowed(0.30, 0.12))
    result = array_figures(read_table(tmp_path / "array.txt"))
    assert result["step"] == pytest.approx(STEP, rel=1e-3)
    assert result["inl"][8] == pytest.approx(0.30, abs=0.01)
    assert result["inl"][23] == pytest.approx(-0.12, abs=0.01)
    assert result["worst"] == 9
    assert result["slopes"][15] == pytest.approx(3.0, rel=0.02)


@pytest.mark.parametrize("high, low", [(0.30, 0.12), (0.12, 0.30)])
def test_post_prints_both_extremes(tmp_path, high, low):
    print(f"test_array: post script with +{high} and -{low} steps")
    write_sweep(tmp_path / "array.txt", bowed(high, low))
    result = run_script([POST], tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["inl_lsb"] == pytest.approx([high, -low], abs=0.01)
    assert found["step_mv"] == pytest.approx([STEP * 1e3], rel=1e-3)


def test_inverted_outputs_fail(tmp_path):
    print("test_array: outputs that fall through zero")
    write_sweep(tmp_path / "array.txt", bowed(0.0, 0.0), sign=-1.0)
    result = run_script([POST], tmp_path)
    assert result.returncode != 0
    assert "falls" in result.stderr and "inl_lsb" not in result.stdout


def test_missing_slice_fails(tmp_path):
    print("test_array: slice 31 missing")
    vd = np.linspace(-0.45, 0.45, 50)
    write_table(tmp_path / "array.txt", ["v-sweep", "vd"] + [f"a{k}" for k in range(1, 31)],
                [vd, vd] + [vd - c for c in ideal_thresholds()[:30]])
    with pytest.raises(MeasureError, match="a31"):
        array_figures(read_table(tmp_path / "array.txt"))


def test_garbled_and_missing_files_fail(tmp_path):
    print("test_array: garbled and missing sweep files")
    result = run_script([POST], tmp_path)
    assert result.returncode != 0 and "not found" in result.stderr
    write_sweep(tmp_path / "array.txt", bowed(0.1, 0.1))
    lines = (tmp_path / "array.txt").read_text().splitlines()
    lines[50] = lines[50][:-30]
    (tmp_path / "array.txt").write_text("\n".join(lines) + "\n")
    result = run_script([POST], tmp_path)
    assert result.returncode != 0 and "array.txt:51" in result.stderr
    assert "inl_lsb" not in result.stdout
