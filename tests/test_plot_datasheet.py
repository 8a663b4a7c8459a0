"""Datasheet plot tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

from test_model import icarus, ideal_parameters
from tokavel.model import sv_parameters
from tokavel.power import BLOCKS
from tokavel.tables import MeasureError, write_table
from tokavel.thresholds import ideal_thresholds

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import plot_datasheet  # noqa: E402


def write_sample(folder, averaged, unaveraged):
    folder.mkdir(parents=True)
    vd = np.arange(-0.45, 0.4501, 0.005)
    names = ["v-sweep", "vd"]
    columns = [vd, vd]
    for prefix, thresholds in (("a", averaged), ("u", unaveraged)):
        for k, threshold in enumerate(thresholds, 1):
            names.append(f"{prefix}{k}")
            columns.append(0.6 * np.tanh(50.0 * (vd - threshold) / 0.6))
    write_table(folder / "thresholds.txt", names, columns)


def write_thresholds_run(run, corner, scale, samples=3, ratio=0.4):
    # The averaged offsets are ratio times the unaveraged ones, so every sample's sigma ratio is ratio
    for sample in range(1, samples + 1):
        offsets = np.random.default_rng(sample).normal(0.0, scale, 31)
        write_sample(run / "spec" / "thresholds" / f"{corner}_sample_{sample}",
                     ideal_thresholds() + ratio * offsets, ideal_thresholds() + offsets)
    return run


def write_log(run, bench, corner, text, log="post.log"):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)
    return folder


# Power of each block in mW, unequal
POWER = {"th": 1.16, "bias": 0.46, "ladder": 0.24, "preamp": 7.45, "comp1": 7.73, "comp2": 0.98,
         "clkgen": 4.68}


def write_power_run(run, corners, scale=1.0, total=None):
    for corner in corners:
        parts = {block: value * scale for block, value in POWER.items()}
        printed = sum(parts.values()) if total is None else total
        text = "".join(f"power_{block}_mw = {value}\n" for block, value in parts.items())
        write_log(run, "power", corner, text + f"power_total_mw = {printed}\n")
    return run


def write_all_corners(run, samples=3, **scales):
    for corner, scale in (("tt", 5e-3), ("ss_cold", 6e-3), ("ff_hot", 7e-3)):
        write_thresholds_run(run, corner, scales.get(corner, scale), samples.get(corner, 3)
                             if isinstance(samples, dict) else samples)
    return run


def test_sigma_ratio_known_answer(tmp_path):
    print("test_plot_datasheet: averaged offsets at 0.4 of the unaveraged give a ratio of 0.4")
    run = write_all_corners(tmp_path / "run", tt=8e-3)
    data = plot_datasheet.load_thresholds(run, 3)
    summary = plot_datasheet.threshold_summary(data["tt"])
    assert summary["ratio"] == pytest.approx([0.4] * 3, rel=0.02)

    # Errors are from the endpoint line, in mV
    errors = summary["unaveraged"]["error_mv"]
    assert errors.shape == (3, 31)
    assert errors[:, 0] == pytest.approx(0.0, abs=0.01)
    assert np.std(errors) == pytest.approx(8.0, rel=0.3)
    assert summary["averaged"]["error_mv"] == pytest.approx(0.4 * errors, abs=0.1)


def test_worst_corner_either_order(tmp_path):
    print("test_plot_datasheet: the worst corner does not depend on the order of the runs")
    data = plot_datasheet.load_thresholds(write_all_corners(tmp_path / "a", tt=4e-3,
                                                            ff_hot=9e-3), 3)
    mild = plot_datasheet.threshold_summary(data["tt"])
    strong = plot_datasheet.threshold_summary(data["ff_hot"])
    assert plot_datasheet.worst_corner({"tt": mild, "ff_hot": strong}) == "ff_hot"
    assert plot_datasheet.worst_corner({"ff_hot": strong, "tt": mild}) == "ff_hot"
    assert plot_datasheet.worst_corner({"tt": strong, "ff_hot": mild}) == "tt"


def test_missing_sample_fails(tmp_path):
    run = write_all_corners(tmp_path / "run", samples={"ss_cold": 2})
    with pytest.raises(MeasureError, match="2 samples at ss_cold, 3 expected"):
        plot_datasheet.load_thresholds(run, 3)


def test_garbled_sample_fails(tmp_path):
    run = write_all_corners(tmp_path / "run")
    path = run / "spec" / "thresholds" / "tt_sample_2" / "thresholds.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5][:40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="fields"):
        plot_datasheet.load_thresholds(run, 3)


def test_nominal_folders_are_skipped_and_corners_required(tmp_path):
    print("test_plot_datasheet: nominal runs beside the samples are skipped, a missing corner fails")
    run = write_all_corners(tmp_path / "run")
    write_sample(run / "spec" / "thresholds" / "tt", ideal_thresholds(), ideal_thresholds())
    assert set(plot_datasheet.load_thresholds(run, 3)) == {"tt", "ss_cold", "ff_hot"}
    partial = write_thresholds_run(tmp_path / "partial", "tt", 5e-3)
    with pytest.raises(MeasureError, match="no thresholds samples at ss_cold, ff_hot"):
        plot_datasheet.load_thresholds(partial, 3)


def test_load_power_known_answer(tmp_path):
    run = write_power_run(tmp_path / "power", ["tt", "ss_cold", "ff_hot"])
    breakdown = plot_datasheet.load_power(run)
    assert list(breakdown) == ["tt", "ss_cold", "ff_hot"]
    assert breakdown["tt"]["comp1"] == pytest.approx(7.73)
    assert list(breakdown["tt"]) == list(BLOCKS)


def test_load_power_refuses_a_wrong_total_and_a_missing_corner(tmp_path):
    run = write_power_run(tmp_path / "power", ["tt", "ss_cold", "ff_hot"], total=30.0)
    with pytest.raises(MeasureError, match="add up to"):
        plot_datasheet.load_power(run)
    run = write_power_run(tmp_path / "other", ["tt", "ff_hot"])
    with pytest.raises(MeasureError, match="no power run at ss_cold"):
        plot_datasheet.load_power(run)


def test_load_codes_refuses_a_short_or_garbled_record(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(["16"] * 127) + "\n")
    with pytest.raises(MeasureError, match="127 codes"):
        plot_datasheet.load_codes(tmp_path)
    path.write_text("\n".join(["16"] * 127 + ["x"]) + "\n")
    with pytest.raises(MeasureError, match="codes.txt"):
        plot_datasheet.load_codes(tmp_path)


def test_model_sweep_ideal_parameters(tmp_path):
    print("test_plot_datasheet: the ideal model's SNDR at 190.625 MHz is a 5-bit quantizer's")
    icarus()
    folder = tmp_path / "model" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_params.svh").write_text(sv_parameters(ideal_parameters(), "test"))
    sweep = plot_datasheet.model_sweep(tmp_path / "model", ["tt"], cycles=(61,))
    frequency, sndr = sweep["tt"]["points"][0]
    assert frequency == pytest.approx(190.625e6)
    assert 30.0 < sndr < 32.5
    assert 25.0 < sweep["tt"]["lf_sndr_db"] < 32.5


def sine_codes(amplitude=15.4):
    samples = np.arange(128)
    return np.clip(np.floor(16 + amplitude * np.sin(2 * np.pi * 61 * samples / 128)), 0, 31)


def test_plots_written(tmp_path, monkeypatch):
    print("test_plot_datasheet: every plot is written and small")
    signoff = write_all_corners(tmp_path / "signoff")
    folder = write_log(signoff, "sine_hf", "tt", "sndr_db = 30.9\n")
    np.savetxt(folder / "codes.txt", sine_codes(), fmt="%d")
    power = write_power_run(tmp_path / "power", ["tt", "ss_cold", "ff_hot"])
    agreement = tmp_path / "agreement"
    for corner, sndr in (("tt", 28.2), ("ss_cold", 29.6), ("ff_hot", 27.8)):
        write_log(agreement / "transistor", "sine_lf", corner, f"sndr_db = {sndr}\n")

    # The model's Icarus runs are tested above; here its sweep is a fixed table
    def fixed_sweep(run):
        assert run == agreement / "model"
        points = np.array([[9.375e6, 31.0], [190.625e6, 30.5]])
        return {corner: {"points": points, "lf_sndr_db": 27.0}
                for corner in ("tt", "ss_cold", "ff_hot")}
    monkeypatch.setattr(plot_datasheet, "model_sweep", fixed_sweep)

    corner_run = tmp_path / "sine_ss_cold"
    write_log(corner_run, "sine_hf", "ss_cold", "sndr_db = 30.2\n")
    out = tmp_path / "doc"
    status = plot_datasheet.main(["--signoff", str(signoff), "--samples", "3", "--power",
                                  str(power), "--agreement", str(agreement), "--sine",
                                  str(corner_run), "--source", "abc1234", "--out", str(out)])
    assert status == 0
    for name in ("threshold_error", "threshold_linearity", "averaging_ratio", "power_breakdown",
                 "spectrum_tt", "sndr_frequency"):
        path = out / f"{name}.png"
        assert path.is_file()
        assert 5_000 < path.stat().st_size < 100_000


def test_missing_power_run_fails(tmp_path, capsys):
    signoff = write_all_corners(tmp_path / "signoff")
    status = plot_datasheet.main(["--signoff", str(signoff), "--samples", "3", "--power",
                                  str(tmp_path / "nothing"), "--agreement",
                                  str(tmp_path / "agreement"), "--source", "abc1234",
                                  "--out", str(tmp_path / "doc")])
    assert status != 0
    assert "no power run at tt" in capsys.readouterr().err


def test_second_sine_at_one_corner_fails(tmp_path, capsys, monkeypatch):
    signoff = write_all_corners(tmp_path / "signoff")
    folder = write_log(signoff, "sine_hf", "tt", "sndr_db = 30.9\n")
    np.savetxt(folder / "codes.txt", sine_codes(), fmt="%d")
    power = write_power_run(tmp_path / "power", ["tt", "ss_cold", "ff_hot"])
    agreement = tmp_path / "agreement"
    for corner in ("tt", "ss_cold", "ff_hot"):
        write_log(agreement / "transistor", "sine_lf", corner, "sndr_db = 28.0\n")
    monkeypatch.setattr(plot_datasheet, "model_sweep", lambda run: {})
    again = tmp_path / "again"
    write_log(again, "sine_hf", "tt", "sndr_db = 31.0\n")
    status = plot_datasheet.main(["--signoff", str(signoff), "--samples", "3", "--power",
                                  str(power), "--agreement", str(agreement), "--sine",
                                  str(again), "--source", "abc1234", "--out",
                                  str(tmp_path / "doc")])
    assert status != 0
    assert "a second sine_hf run at tt" in capsys.readouterr().err
