"""Real-number model and its parameters"""

import shutil

import numpy as np
import pytest

from tokavel.conversion import PERIOD, ideal_code
from tokavel.model import (ARRAY_SLICES, COMP1_SCALE, COMP2_SCALE, INJECTED_CURRENT,
                           INJECTED_VOLTAGE, INPUT_STEP, LATENCY, averaging_weights,
                           clock_timing, comp1_gain, comp2_offsets, convert, injection_plan,
                           model_errors, model_thresholds, network_kernels, read_model_codes,
                           loaded_share, matched_copy, slew_rate, slice_offsets, sv_parameters, tag, track_constants)
from tokavel.tables import MeasureError, read_table, write_table
from tokavel.thresholds import LSB, MID_SLICE, SLICES

VD = np.round(np.arange(-0.5, 0.5001, 0.01), 10)


def table(tmp_path, name, columns):
    path = tmp_path / name
    write_table(path, list(columns), list(columns.values()))
    return read_table(path)


# Network run
def network_table(tmp_path, transimpedance, gains, input_gain, base=0.01):
    plan = injection_plan()
    out = np.full(plan["input"] + 1, base)
    for k, index in plan["preamp"].items():
        out[index] += transimpedance(k - MID_SLICE) * INJECTED_CURRENT
    for k, index in plan["comp1"].items():
        out[index] += gains(k - MID_SLICE) * INJECTED_VOLTAGE
    out[plan["input"]] += input_gain * INPUT_STEP
    return table(tmp_path, "network.txt", {"v-sweep": np.arange(out.size), "idx": np.arange(out.size),
                                           "o16": out})


def test_injection_plan_is_consecutive():
    plan = injection_plan()
    indices = sorted(list(plan["preamp"].values()) + list(plan["comp1"].values()))
    assert indices == list(range(1, plan["input"]))
    assert MID_SLICE in plan["preamp"] and MID_SLICE in plan["comp1"]


def test_network_kernels_known_answer(tmp_path):
    kernels = network_kernels(network_table(tmp_path, lambda y: 2e4 * 0.5 ** abs(y),
                                            lambda y: 4.0 * 0.25 ** abs(y), 17.0))
    assert kernels["input_gain"] == pytest.approx(17.0, rel=1e-6)
    assert kernels["transimpedance"][MID_SLICE] == pytest.approx(2e4, rel=1e-6)
    assert kernels["transimpedance"][MID_SLICE + 1] == pytest.approx(1e4, rel=1e-6)
    assert kernels["comp1_gain"][MID_SLICE - 1] == pytest.approx(1.0, rel=1e-6)


def test_network_kernels_refuse_a_falling_input(tmp_path):
    with pytest.raises(MeasureError, match="does not rise"):
        network_kernels(network_table(tmp_path, lambda y: 1.0, lambda y: 1.0, -3.0))


def test_network_kernels_refuse_missing_points(tmp_path):
    path = tmp_path / "short.txt"
    write_table(path, ["v-sweep", "idx", "o16"], [np.arange(5), np.arange(5), np.ones(5)])
    with pytest.raises(MeasureError, match="sweep indices"):
        network_kernels(read_table(path))


# Slice run
def slice_columns(offset, comp1_offset, gm=2.5e-4):
    columns = {"v-sweep": VD, "vd": VD}
    for k in ARRAY_SLICES:
        reference = (k - MID_SLICE) * 0.0245
        columns[f"i{tag(k)}"] = gm * 0.1 * np.tanh((VD - reference - offset(k)) / 0.1)
        columns[f"c{tag(k)}"] = np.tanh((VD * COMP1_SCALE - comp1_offset(k)) / 0.02)
        columns[f"r{tag(k)}"] = np.full(VD.size, reference)
    return columns


def test_slice_offsets_known_answer(tmp_path):
    offset = lambda k: 1e-3 * (k % 5 - 2)
    comp1_offset = lambda k: 2e-3 * (k % 3 - 1)
    result = slice_offsets(table(tmp_path, "slices.txt", slice_columns(offset, comp1_offset)))
    for k in (-3, 1, 16, 17, 35):
        assert result["preamp"][k] == pytest.approx(offset(k), abs=2e-5)
        assert result["comp1"][k] == pytest.approx(comp1_offset(k), abs=2e-5)
    assert result["transconductance"][MID_SLICE] == pytest.approx(
        2.5e-4 / np.cosh(-offset(MID_SLICE) / 0.1) ** 2, rel=0.01)
    assert result["transconductance"][MID_SLICE + 10] < 0.5 * result["transconductance"][MID_SLICE]


def test_slice_offsets_refuse_a_sweep_without_zero(tmp_path):
    columns = slice_columns(lambda k: 0.0, lambda k: 0.0)
    columns["vd"] = columns["vd"] + 0.003
    with pytest.raises(MeasureError, match="vd = 0"):
        slice_offsets(table(tmp_path, "slices.txt", columns))


def test_slice_offsets_refuse_a_falling_slice(tmp_path):
    columns = slice_columns(lambda k: 0.0, lambda k: 0.0)
    columns["i16"] = -columns["i16"]
    with pytest.raises(MeasureError, match="preamplifier 16"):
        slice_offsets(table(tmp_path, "slices.txt", columns))


def test_comp2_offsets_known_answer(tmp_path):
    columns = {"v-sweep": VD, "vd": VD}
    for k in range(1, SLICES + 1):
        columns[f"s{k}"] = 1e-4 * np.tanh((VD * COMP2_SCALE - 1e-3 * (k - 16)) / 0.05)
    offsets = comp2_offsets(table(tmp_path, "comp2.txt", columns), range(1, SLICES + 1))
    assert offsets[1] == pytest.approx(-15e-3, abs=1e-5)
    assert offsets[31] == pytest.approx(15e-3, abs=1e-5)


# Averaging weights and thresholds
def test_averaging_weights_known_answer():
    kernels = {"input_gain": 10.0,
               "transimpedance": {MID_SLICE - 1: 1e4, MID_SLICE: 2e4, MID_SLICE + 1: 1e4},
               "comp1_gain": {MID_SLICE - 1: 1.0, MID_SLICE: 2.0, MID_SLICE + 1: 1.0}}
    weights = averaging_weights(kernels, {MID_SLICE - 1: 2.5e-4, MID_SLICE: 2.5e-4,
                                          MID_SLICE + 1: 2.5e-4})
    assert weights["preamp"] == pytest.approx({-1: 0.25, 0: 0.5, 1: 0.25})
    assert weights["comp1"] == pytest.approx({-1: 0.1, 0: 0.2, 1: 0.1})
    assert weights["preamp_gain"] == pytest.approx(2.5)


def test_averaging_weights_refuse_a_wrong_sum():
    kernels = {"input_gain": 5.0, "transimpedance": {MID_SLICE: 2e4},
               "comp1_gain": {MID_SLICE: 1.0}}
    with pytest.raises(MeasureError, match="sum to 2.000"):
        averaging_weights(kernels, {MID_SLICE: 5e-4})


def test_model_thresholds_filter_offsets():
    references = {k: (k - MID_SLICE) * LSB for k in range(1, SLICES + 1)}
    offsets = {"preamp": {k: 0.0 for k in ARRAY_SLICES}, "comp1": {k: 0.0 for k in ARRAY_SLICES}}
    offsets["preamp"][10] = 4e-3
    offsets["comp1"][20] = -2e-3
    weights = {"preamp": {-1: 0.25, 0: 0.5, 1: 0.25}, "comp1": {0: 0.5}}
    thresholds = model_thresholds(references, offsets, weights, {k: 0.0 for k in references})
    shift = thresholds - np.array([references[k] for k in range(1, SLICES + 1)])
    assert shift[10 - 1] == pytest.approx(2e-3)
    assert shift[9 - 1] == pytest.approx(1e-3)
    assert shift[11 - 1] == pytest.approx(1e-3)
    assert shift[20 - 1] == pytest.approx(-1e-3)
    assert np.count_nonzero(shift) == 4


def test_model_thresholds_drop_absent_neighbours():
    references = {k: 0.0 for k in range(1, SLICES + 1)}
    offsets = {"preamp": {k: 1e-3 for k in ARRAY_SLICES}, "comp1": {}}
    weights = {"preamp": {0: 0.5, 4: 0.5}, "comp1": {}}
    thresholds = model_thresholds(references, offsets, weights)
    assert thresholds[0] == pytest.approx(1e-3)
    assert thresholds[31 - 1] == pytest.approx(1e-3)
    weights = {"preamp": {0: 0.5, 5: 0.5}, "comp1": {}}
    assert model_thresholds(references, offsets, weights)[31 - 1] == pytest.approx(0.5e-3)


# Track-and-hold and clock
def test_track_constants_of_one_pole():
    frequency = 100e6
    tau = np.array([60e-12, 120e-12])
    response = 1.0 / (1.0 + 2j * np.pi * frequency * tau)
    assert track_constants(frequency, response.real, response.imag) == pytest.approx(tau)


def test_track_constants_refuse_a_lead():
    with pytest.raises(MeasureError, match="leads"):
        track_constants(100e6, [0.9], [0.1])
    with pytest.raises(MeasureError, match="90 degrees"):
        track_constants(100e6, [-0.1], [-0.5])


def square(time, rise, fall, vdd=1.2):
    return np.where((time >= rise) & (time < fall), vdd, 0.0)


def clock_waves():
    # clock falls at 1.25 ns and rises at 2.5 ns; trk holds from 1.7 to 2.65 ns
    time = np.arange(0, 5.2e-9, 1e-12)
    trk = np.where((time < 1.7e-9) | (time > 2.65e-9), 1.2, 0.0)
    c1ltch = square(time, 1.85e-9, 3.4e-9)
    c2clk = square(time, 4.07e-9, 4.5e-9)
    return time, trk, c1ltch, c2clk


def test_clock_timing_known_answer():
    time, trk, c1ltch, c2clk = clock_waves()
    timing = clock_timing(time, trk, c1ltch, c2clk, 1.2, 1.25e-9)
    assert timing["trk_delay"] == pytest.approx(0.45e-9, abs=2e-12)
    assert timing["latch"] == pytest.approx(1.85e-9, abs=2e-12)
    assert timing["latch_delay"] == pytest.approx(0.6e-9, abs=2e-12)
    assert timing["track_delay"] == pytest.approx(0.15e-9, abs=2e-12)
    assert timing["c2clk_delay"] == pytest.approx(1.57e-9, abs=2e-12)


def test_clock_timing_refuses_a_track_that_never_returns():
    time, trk, c1ltch, c2clk = clock_waves()
    with pytest.raises(MeasureError, match="trk does not rise"):
        clock_timing(time, np.where(time < 1.7e-9, 1.2, 0.0), c1ltch, c2clk, 1.2, 1.25e-9)


def test_clock_timing_refuses_a_strobe_before_the_latch():
    time, trk, c1ltch, c2clk = clock_waves()
    with pytest.raises(MeasureError, match="c2clk"):
        clock_timing(time, trk, c2clk, c1ltch, 1.2, 1.25e-9)


def test_slew_rate_known_answer():
    # a ramp of 0.5 V/ns from 1 ns, and the same ramp falling
    time = np.linspace(0, 3e-9, 3001)
    ramp = np.clip((time - 1e-9) * 0.5e9, 0.0, 0.6)
    assert slew_rate(time, ramp, 0.5e-9, 0.6) == pytest.approx(0.5e9, rel=1e-2)
    assert slew_rate(time, 0.6 - ramp, 0.5e-9, 0.0) == pytest.approx(0.5e9, rel=1e-2)


def test_slew_rate_leaves_out_the_feedthrough():
    # a jump of 0.1 V at the edge, then 0.2 V/ns
    time = np.linspace(0, 5e-9, 5001)
    output = np.where(time < 1e-9, 0.0, np.clip(0.1 + (time - 1e-9) * 0.2e9, 0.0, 0.6))
    assert slew_rate(time, output, 0.5e-9, 0.6) == pytest.approx(0.2e9, rel=1e-2)


def test_slew_rate_of_a_step_that_stops_short():
    # 0.5 V/ns up to 0.5 V of a 0.6 V step, and 0.1 V/ns when the data ends at 0.39 V
    time = np.linspace(0, 3e-9, 3001)
    stops = np.clip((time - 1e-9) * 0.5e9, 0.0, 0.5)
    assert slew_rate(time, stops, 0.5e-9, 0.6) == pytest.approx(0.5e9, rel=1e-2)
    slow = np.clip((time - 1e-9) * 0.2e9, 0.0, 0.6)
    assert slew_rate(time, slow, 0.5e-9, 0.6) == pytest.approx(0.2e9, rel=1e-2)


def test_slew_rate_refuses_bad_steps():
    time = np.linspace(0, 3e-9, 3001)
    ramp = np.clip((time - 1e-9) * 0.5e9, 0.0, 0.6)
    with pytest.raises(MeasureError, match="30 %"):
        slew_rate(time, ramp, 0.5e-9, -0.6)
    with pytest.raises(MeasureError, match="30 %"):
        slew_rate(time, 0.1 * ramp, 0.5e-9, 0.6)
    with pytest.raises(MeasureError, match="too small"):
        slew_rate(time, ramp, 0.5e-9, 0.0)
    with pytest.raises(MeasureError, match="no data"):
        slew_rate(time, ramp, 2.9995e-9, 0.6)


def loaded_waves(second=True):
    # c1ltch rises at 1.85 ns and, if second, at 4.35 ns; the loaded pair holds 0.26 V until
    # 4 ns and 0.25 V after, and the copies hold 0.7 + 0.9 * level
    time = np.arange(0, 5.7e-9, 1e-12)
    c1ltch = square(time, 1.85e-9, 3.4e-9) + (square(time, 4.35e-9, 5.9e-9) if second else 0.0)
    loaded = np.where(time < 4e-9, 0.26, 0.25)
    levels = np.linspace(-0.24, 0.24, 9)
    copies = [np.full(time.size, 0.7 + 0.9 * level) for level in levels]
    return time, c1ltch, loaded, levels, copies


def test_loaded_share_known_answer():
    time, c1ltch, loaded, levels, copies = loaded_waves()
    share = loaded_share(time, c1ltch, 1.2, 1.85e-9, loaded, levels, copies, 0.3)
    assert share == pytest.approx(0.25 / 0.27, rel=1e-6)


def test_loaded_share_refuses_bad_runs():
    time, c1ltch, loaded, levels, copies = loaded_waves(second=False)
    with pytest.raises(MeasureError, match="second time"):
        loaded_share(time, c1ltch, 1.2, 1.85e-9, loaded, levels, copies, 0.3)
    time, c1ltch, loaded, levels, copies = loaded_waves()
    with pytest.raises(MeasureError, match="plausible"):
        loaded_share(time, c1ltch, 1.2, 1.85e-9, 0.3 * loaded, levels, copies, 0.3)
    with pytest.raises(MeasureError, match="span"):
        loaded_share(time, c1ltch, 1.2, 1.85e-9, loaded, levels, copies, 0.6)
    flat = [np.full(time.size, 0.7)] * len(levels)
    with pytest.raises(MeasureError, match="copies hold"):
        loaded_share(time, c1ltch, 1.2, 1.85e-9, loaded, levels, flat, 0.3)


def test_comp1_gain_known_answer():
    time = np.linspace(0, 5e-9, 501)
    gain = comp1_gain(time, np.full(501, 0.6), np.full(501, -0.6), 4e-9, 2e-4)
    assert gain == pytest.approx(3000.0)
    with pytest.raises(MeasureError, match="sign"):
        comp1_gain(time, np.full(501, -0.6), np.full(501, 0.6), 4e-9, 2e-4)


# Parameters and codes
def ideal_parameters(thresholds=None):
    levels = np.array([-0.3, 0.0, 0.3])
    return {"levels": levels, "vcm": 0.21, "trk_delay": 0.0, "latch_delay": 0.1e-9,
            "track_delay": 0.1e-9, "c2clk_delay": 1.0e-9, "noise": 0.0, "slew_up": 1e12,
            "slew_down": 1e12, "hold_share": 1.0, "seed": 1, "tau": np.full(3, 1e-12), "follow": np.full(3, 1e-12),
            "held": levels,
            "thresholds": (np.arange(1, SLICES + 1) - MID_SLICE) * LSB
            if thresholds is None else thresholds}


def test_sv_parameters_refuse_bad_values():
    text = sv_parameters(ideal_parameters(), "test")
    assert "THRESHOLDS [0:30]" in text and "localparam int LEVEL_COUNT = 3;" in text
    broken = ideal_parameters()
    broken["noise"] = float("nan")
    with pytest.raises(MeasureError, match="noise"):
        sv_parameters(broken, "test")
    with pytest.raises(MeasureError, match="30 thresholds"):
        sv_parameters(ideal_parameters(np.zeros(30)), "test")


def test_read_model_codes_refuses_garbled_files(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("5.0 3\n7.5 x\n")
    with pytest.raises(MeasureError, match="cannot read"):
        read_model_codes(path, 2)
    path.write_text("5.0 3\n7.5 32\n")
    with pytest.raises(MeasureError, match="0 to 31"):
        read_model_codes(path, 2)
    with pytest.raises(MeasureError, match="rows"):
        read_model_codes(path, 3)
    with pytest.raises(MeasureError, match="cannot read"):
        read_model_codes(tmp_path / "absent.txt", 2)


def test_model_errors_use_the_latency():
    edges = PERIOD * np.arange(10, 138)
    fin, amplitude = 9.375e6, 0.4
    codes = ideal_code(amplitude * np.sin(2 * np.pi * fin * (edges - LATENCY * PERIOD)))
    record = {"edges": edges, "codes": codes}
    assert np.all(model_errors(record, fin, amplitude, PERIOD, LATENCY, 128)["errors"] == 0)
    late = model_errors(record, fin, amplitude, PERIOD, LATENCY + 1, 128)["errors"]
    assert np.abs(late).max() >= 1


def test_model_errors_take_the_sampling_delay():
    # a 190.625 MHz record at 0.378 V peak moves up to 5.4 LSB in the 300 ps sampling delay
    edges = PERIOD * np.arange(10, 138)
    fin, amplitude, delay = 190.625e6, 0.37762, 0.3e-9
    codes = ideal_code(amplitude * np.sin(2 * np.pi * fin * (edges - LATENCY * PERIOD + delay)))
    record = {"edges": edges, "codes": codes}
    assert np.all(model_errors(record, fin, amplitude, PERIOD, LATENCY, 128, delay)["errors"] == 0)
    assert np.abs(model_errors(record, fin, amplitude, PERIOD, LATENCY, 128)["errors"]).max() >= 2
    early = model_errors(record, fin, amplitude, PERIOD, LATENCY, 128, -delay)["errors"]
    assert np.abs(early).max() >= 4


def icarus():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"


def test_ideal_model_converts_without_error(tmp_path):
    icarus()
    (tmp_path / "model_params.svh").write_text(sv_parameters(ideal_parameters(), "test"))
    low = convert(tmp_path, 9.375e6, 0.42371, "low.txt")
    assert low["max_error_lsb"] == 0
    # The model tracks in 4 ps steps, 1.8 mV at this slope, so a sample on a threshold may flip
    high = convert(tmp_path, 190.625e6, 0.37762, "high.txt")
    assert high["max_error_lsb"] <= 1
    assert np.count_nonzero(high["errors"]) <= 3
    assert 29.5 < high["sndr_db"] < 32.5


def test_model_sees_a_shifted_threshold(tmp_path):
    icarus()
    thresholds = (np.arange(1, SLICES + 1) - MID_SLICE) * LSB
    thresholds[20] += 0.8 * LSB
    (tmp_path / "model_params.svh").write_text(sv_parameters(ideal_parameters(thresholds), "test"))
    low = convert(tmp_path, 9.375e6, 0.42371, "low.txt")
    assert low["max_error_lsb"] == 1
    assert np.any(low["errors"] == -1) and not np.any(low["errors"] == 1)


def test_model_runs_from_a_relative_folder(tmp_path, monkeypatch):
    icarus()
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "model_params.svh").write_text(sv_parameters(ideal_parameters(), "test"))
    monkeypatch.chdir(tmp_path)
    low = convert("run", 9.375e6, 0.42371, "low.txt")
    assert low["max_error_lsb"] == 0


NETLIST = """* cells
.subckt other a b
xm a b a a sg13_lv_nmos w=1u l=0.13u
.ends other
.subckt comp1 inp inn outp vss
xi1 outp inp st vss sg13_lv_nmos w=16u l=0.3u ng=4
xnp inp outp cap_cmim w=2.2u l=2.2u
rl outp vss 1k
.ends comp1
"""


def test_matched_copy_known_answer():
    copy = matched_copy(NETLIST, "comp1").splitlines()
    assert copy[0] == ".subckt comp1_matched inp inn outp vss"
    assert copy[1].endswith("ng=4 mm_ok=0")
    assert copy[2].endswith("l=2.2u mm_ok=0")
    assert copy[3] == "rl outp vss 1k"
    assert copy[-1] == ".ends comp1_matched"
    assert not any("xm a b" in line for line in copy)


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace(".subckt comp1 ", ".subckt comp2 "), "0 times"),
    (NETLIST + NETLIST.split("* cells\n")[1], "2 times"),
    (NETLIST.replace(".ends comp1\n", ""), "no .ends"),
    (NETLIST.replace("ng=4\n", "\n+ ng=4\n"), "continued"),
])
def test_matched_copy_refuses_bad_netlists(netlist, message):
    with pytest.raises(MeasureError, match=message):
        matched_copy(netlist, "comp1")
