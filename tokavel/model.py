"""Parameters of the real-number model from block simulations"""

import subprocess
from pathlib import Path

import numpy as np

from .conversion import PERIOD, RECORD, crossings, ideal_code
from .spectrum import dynamic_figures
from .tables import MeasureError
from .thresholds import MID_SLICE, SLICES, zero_crossing

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = ("model/tokavel_model.sv", "model/tokavel_model_tb.sv", "rtl/encoder.sv")

# register edge of a code after its sample, as in the converter benches
LATENCY = 2.5

# slices of the arrays, ends included
ARRAY_FIRST = -3
ARRAY_LAST = 35
ARRAY_SLICES = tuple(range(ARRAY_FIRST, ARRAY_LAST + 1))

# injections of the network run
PREAMP_REACH = 8
COMP1_REACH = 3
INJECTED_CURRENT = 1e-7
INJECTED_VOLTAGE = 1e-4
INPUT_STEP = 1e-4

# sweep scales of the slice run
COMP1_SCALE = 0.1
COMP2_SCALE = 0.1


def matched_copy(netlist, cell, suffix="_matched"):
    """A cell's subcircuit from a netlist, renamed, with mismatch off in each kit device.

    The kit's devices draw their mismatch only while mm_ok is 1, so mm_ok=0 on
    each device line gives a copy at nominal matching inside a mismatch sample.
    """
    lines = netlist.splitlines()
    starts = [k for k, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise MeasureError(f"the netlist defines subcircuit {cell} {len(starts)} times, not once")
    out = []
    for line in lines[starts[0]:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            out.append(f".ends {cell}{suffix}")
            break
        if words and words[0].lower() == ".subckt":
            out.append(" ".join([words[0], cell + suffix, *words[2:]]))
        elif words and words[0].startswith("+"):
            raise MeasureError(f"subcircuit {cell}: continued lines are not handled")
        elif any(word.startswith(("sg13_lv_", "sg13_hv_", "cap_cmim")) for word in words[1:]):
            out.append(line + " mm_ok=0")
        else:
            out.append(line)
    else:
        raise MeasureError(f"subcircuit {cell} has no .ends")
    return "\n".join(out) + "\n"


def tag(slice_number):
    return f"m{-slice_number}" if slice_number < 0 else str(slice_number)


def injection_plan():
    """Sweep index of each perturbation of the network run.

    Index 0 is the unperturbed point. Then come currents into the preamplifier
    outputs of slices 16 -/+ PREAMP_REACH, series voltages at the first-comparator
    inputs of slices 16 -/+ COMP1_REACH, and last a step of the held input.
    """
    preamp = [MID_SLICE + y for y in range(-PREAMP_REACH, PREAMP_REACH + 1)]
    comp1 = [MID_SLICE + y for y in range(-COMP1_REACH, COMP1_REACH + 1)]
    index = 1
    plan = {"preamp": {}, "comp1": {}}
    for slice_number in preamp:
        plan["preamp"][slice_number] = index
        index += 1
    for slice_number in comp1:
        plan["comp1"][slice_number] = index
        index += 1
    plan["input"] = index
    return plan


def network_kernels(table, plan=None):
    """Responses of slice 16's first-comparator output to each injection.

    Returns the transimpedance to each preamplifier output current (V/A), the
    gain from each first-comparator input offset (V/V) and the gain from the
    held input (V/V), all at slice 16's balance.
    """
    plan = plan or injection_plan()
    table.require(["idx", "o16"])
    index = np.rint(table["idx"]).astype(int)
    out = table["o16"]
    points = plan["input"] + 1
    if index.size != points or np.any(index != np.arange(points)):
        raise MeasureError(f"{table.path}: expected sweep indices 0..{points - 1}")

    base = out[0]
    gain = (out[plan["input"]] - base) / INPUT_STEP
    if not gain > 0:
        raise MeasureError(f"{table.path}: slice 16 does not rise with the input "
                           f"(gain {gain:.3g})")
    preamp = {k: (out[i] - base) / INJECTED_CURRENT for k, i in plan["preamp"].items()}
    comp1 = {k: (out[i] - base) / INJECTED_VOLTAGE for k, i in plan["comp1"].items()}
    return {"transimpedance": preamp, "comp1_gain": comp1, "input_gain": float(gain)}


def slice_offsets(table):
    """Raw offsets and transconductances of the unaveraged slices.

    The preamplifiers' output currents (i<tag>) cross zero at their thresholds,
    taken against their own tap difference (r<tag>) at the crossing. The first
    comparators (c<tag>) see COMP1_SCALE of the sweep at their inputs.
    """
    vd = table["vd"]
    centre = int(np.argmin(np.abs(vd)))
    if abs(vd[centre]) > 1e-9:
        raise MeasureError(f"{table.path}: the sweep has no point at vd = 0")
    preamp, transconductance, comp1 = {}, {}, {}
    for slice_number in ARRAY_SLICES:
        name = tag(slice_number)
        current = table[f"i{name}"]
        crossing, _ = zero_crossing(vd, current, f"preamplifier {slice_number}")
        reference = float(np.interp(crossing, vd, table[f"r{name}"]))
        preamp[slice_number] = crossing - reference
        transconductance[slice_number] = float(np.gradient(current, vd)[centre])
        crossing, _ = zero_crossing(vd, table[f"c{name}"], f"first comparator {slice_number}")
        comp1[slice_number] = crossing * COMP1_SCALE
    return {"preamp": preamp, "transconductance": transconductance, "comp1": comp1}


def comp2_offsets(table, slices):
    """Input offsets of the StrongARMs' pairs, where their drain currents (s<tag>) balance."""
    vd = table["vd"]
    offsets = {}
    for slice_number in slices:
        name = tag(slice_number)
        crossing, _ = zero_crossing(vd, table[f"s{name}"], f"second comparator {slice_number}")
        offsets[slice_number] = crossing * COMP2_SCALE
    return offsets


def averaging_weights(kernels, transconductance):
    """Weights h(y) of the two networks at slice 16.

    A preamplifier offset at slice 16 + y moves threshold 16 by h_pre(y) times
    itself, and a first-comparator input offset by h_comp1(y) times itself. Both
    are normalised by the gain from the held input, so h_pre sums to about one
    and h_comp1 to the inverse of the preamplifier gain.
    """
    gain = kernels["input_gain"]
    pre = {}
    for slice_number, impedance in kernels["transimpedance"].items():
        if slice_number not in transconductance:
            raise MeasureError(f"no transconductance for slice {slice_number}")
        pre[slice_number - MID_SLICE] = impedance * transconductance[slice_number] / gain
    comp1 = {k - MID_SLICE: v / gain for k, v in kernels["comp1_gain"].items()}
    total = sum(pre.values())
    if not 0.8 < total < 1.2:
        raise MeasureError(f"preamplifier weights sum to {total:.3f}, not about 1: the "
                           "injections and the input step disagree")
    return {"preamp": pre, "comp1": comp1, "preamp_sum": total,
            "preamp_gain": 1.0 / sum(comp1.values())}


def model_thresholds(references, offsets, weights, comp2_referred=None):
    """Thresholds of slices 1..31 at the track-and-hold output.

    Each is its own tap difference plus the raw offsets of its neighbours
    weighted as at slice 16; neighbours beyond the array's ends are absent.
    """
    thresholds = np.empty(SLICES)
    for k in range(1, SLICES + 1):
        shift = 0.0
        for y, weight in weights["preamp"].items():
            if k + y in offsets["preamp"]:
                shift += weight * offsets["preamp"][k + y]
        for y, weight in weights["comp1"].items():
            if k + y in offsets["comp1"]:
                shift += weight * offsets["comp1"][k + y]
        if comp2_referred is not None:
            shift += comp2_referred[k]
        thresholds[k - 1] = references[k] + shift
    return thresholds


def track_constants(frequency, real, imag):
    """First-order time constants from the hold node's response at one frequency."""
    real = np.asarray(real, dtype=float)
    imag = np.asarray(imag, dtype=float)
    if frequency <= 0 or real.shape != imag.shape or real.size == 0:
        raise MeasureError("track response: need a positive frequency and matching parts")
    if np.any(real <= 0):
        raise MeasureError("track response: more than 90 degrees of lag")
    phase = np.arctan2(imag, real)
    if np.any(phase > 0):
        raise MeasureError("track response: the hold node leads its input")
    return -np.tan(phase) / (2.0 * np.pi * frequency)


def clock_timing(time, trk, c1ltch, c2clk, vdd, clock_fall):
    """Phase edges of the first period from a clock that falls at clock_fall.

    trk's fall and c1ltch's rise count from the clock's fall, trk's rise and
    c2clk's rise from the clock's next rise.
    """
    level = 0.5 * vdd
    rise = 2.0 * clock_fall
    falls = crossings(time, trk, level, rising=False)
    falls = falls[falls > clock_fall]
    if falls.size == 0:
        raise MeasureError("trk does not fall after the clock")
    hold = float(falls[0])
    latch = crossings(time, c1ltch, level)
    latch = latch[latch > hold]
    if latch.size == 0:
        raise MeasureError("c1ltch does not rise after trk falls")
    track = crossings(time, trk, level)
    track = track[track > hold]
    if track.size == 0:
        raise MeasureError("trk does not rise after it falls")
    strobe = crossings(time, c2clk, level)
    strobe = strobe[strobe > latch[0]]
    if strobe.size == 0:
        raise MeasureError("c2clk does not rise after c1ltch")
    if not hold < rise < track[0]:
        raise MeasureError("trk does not hold across the clock's rise")
    return {"hold": hold, "latch": float(latch[0]), "strobe": float(strobe[0]),
            "trk_delay": hold - clock_fall, "latch_delay": float(latch[0]) - clock_fall,
            "track_delay": float(track[0]) - rise, "c2clk_delay": float(strobe[0]) - rise}


def slew_rate(time, output, start, target):
    """Mean rate of a stepped output over the middle of its step (V/s).

    The step runs from the output's value at start towards target. The rate is
    taken from the crossing of 30 % of the step to that of 70 %, or to the end
    of the data where the output never gets to 70 %, so that the capacitive
    feedthrough at the edge is left out.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    after = time >= start
    if np.count_nonzero(after) < 3:
        raise MeasureError("slew: no data after the step")
    time, output = time[after], output[after]
    initial = output[0]
    step = target - initial
    if abs(step) < 1e-3:
        raise MeasureError(f"slew: a step of {step * 1e3:.3g} mV is too small to time")
    progress = (output - initial) / step
    first = np.flatnonzero(progress >= 0.3)
    if first.size == 0:
        raise MeasureError("slew: the output does not reach 30 % of its step")
    begin = first[0]
    reached = np.flatnonzero(progress[begin:] >= 0.7)
    end = begin + reached[0] if reached.size else time.size - 1
    if not time[end] > time[begin]:
        raise MeasureError("slew: the step's middle has no duration")
    rate = (output[end] - output[begin]) / (time[end] - time[begin])
    if not rate * step > 0:
        raise MeasureError("slew: the output moves against its step")
    return float(abs(rate))


def held_levels(time, outputs, when):
    """Held outputs of the track-and-hold copies at one instant."""
    return np.array([float(np.interp(when, time, out)) for out in outputs])


def loaded_share(time, c1ltch, vdd, first_latch, loaded, levels, copies, step):
    """Held difference of the loaded pair over that of the unloaded copies, at the second latch.

    The loaded pair holds +step/2 and -step/2 about the common mode with the
    arrays as its load; the unloaded copies hold the single-ended levels, and
    their difference at +/-step/2 is interpolated from them. Both are read when
    c1ltch rises the period after first_latch, once the pair has been through
    one hold and one track.
    """
    rises = crossings(time, c1ltch, 0.5 * vdd)
    rises = rises[rises > first_latch + 0.5 * PERIOD]
    if rises.size == 0:
        raise MeasureError("loaded share: c1ltch does not rise a second time")
    when = float(rises[0])
    levels = np.asarray(levels, dtype=float)
    if not (levels[0] <= -step / 2 and step / 2 <= levels[-1]):
        raise MeasureError("loaded share: the copies' levels do not span the loaded input")
    held = held_levels(time, copies, when)
    unloaded = float(np.interp(step / 2, levels, held) - np.interp(-step / 2, levels, held))
    if not unloaded > 0:
        raise MeasureError(f"loaded share: the copies hold {unloaded * 1e3:.3g} mV across "
                           f"{step * 1e3:g} mV")
    share = float(np.interp(when, time, loaded)) / unloaded
    if not 0.5 < share < 1.5:
        raise MeasureError(f"loaded share: {share:.3f} of the unloaded difference is not "
                           "a plausible load effect")
    return share


def comp1_gain(time, positive, negative, when, step):
    """Regenerated swing per input volt at the strobe, from a +step and a -step copy."""
    if step <= 0:
        raise MeasureError("comp1 gain: the step must be positive")
    high = float(np.interp(when, time, positive))
    low = float(np.interp(when, time, negative))
    if not high > 0 > low:
        raise MeasureError(f"comp1 gain: swings {high:.3g} and {low:.3g} V do not follow "
                           "the input's sign")
    return (high - low) / (2.0 * step)


def sv_real_array(name, values):
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError(f"{name}: values are missing or not all finite")
    lines = [f"real {name} [0:{len(values) - 1}];", "initial begin"]
    lines += [f"    {name}[{k}] = {v:.9g};" for k, v in enumerate(values)]
    lines.append("end")
    return "\n".join(lines)


def sv_parameters(parameters, source):
    """Text of the model's parameter include."""
    lines = [f"// Generated by {source} from the block runs of this sample; do not edit",
             f"localparam int LEVEL_COUNT = {len(parameters['levels'])};"]
    for name in ("vcm", "trk_delay", "latch_delay", "track_delay", "c2clk_delay", "noise",
                 "slew_up", "slew_down", "hold_share"):
        value = float(parameters[name])
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        lines.append(f"localparam real {name.upper()} = {value:.9g};")
    lines.append(f"localparam int NOISE_SEED = {int(parameters['seed'])};")
    if any(len(parameters[name]) != len(parameters["levels"]) for name in ("tau", "follow", "held")):
        raise MeasureError("the track-and-hold tables differ in length")
    if len(parameters["thresholds"]) != SLICES:
        raise MeasureError(f"{len(parameters['thresholds'])} thresholds, not {SLICES}")
    for name in ("levels", "tau", "follow", "held", "thresholds"):
        lines.append(sv_real_array(name.upper(), parameters[name]))
    return "\n".join(lines) + "\n"


def read_model_codes(path, count):
    """Register edges (s) and codes written by the model's testbench."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read codes ({error})") from None
    if rows.shape[1] != 2 or rows.shape[0] < count:
        raise MeasureError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns, "
                           f"{count} rows of two needed")
    codes = rows[:, 1]
    if np.any(codes != np.rint(codes)) or codes.min() < 0 or codes.max() > 31:
        raise MeasureError(f"{path}: codes must be whole numbers from 0 to 31")
    edges = rows[:, 0] * 1e-9
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{path}: register edges do not increase")
    return {"edges": edges, "codes": codes.astype(int)}


def model_errors(record, fin, amplitude, period, latency, count, sample_delay=0.0):
    """Last count codes, with the ideal code of the input at each code's sampling instant.

    The model registers a code on the clock's rising edge, latency periods after the falling
    edge that starts its sample, and it samples sample_delay (its trk delay) after that falling
    edge.
    """
    edges = record["edges"][-count:]
    codes = record["codes"][-count:]
    if edges.size < count:
        raise MeasureError(f"{edges.size} codes, {count} needed")
    if np.any(np.abs(np.diff(edges) - period) > 1e-3 * period):
        raise MeasureError("register edges are not one period apart")
    vd = amplitude * np.sin(2.0 * np.pi * fin * (edges - latency * period + sample_delay))
    reference = ideal_code(vd)
    return {"codes": codes, "reference": reference, "errors": codes - reference}


def simulate(folder, fin, amplitude, codes_name, count=RECORD):
    """Run the model in Icarus on the parameters in folder; returns register edges and codes."""
    folder = Path(folder).resolve()
    if not (folder / "model_params.svh").is_file():
        raise MeasureError(f"{folder}: no model_params.svh")
    binary = folder / "tokavel_model"
    if not binary.is_file() or binary.stat().st_mtime < (folder / "model_params.svh").stat().st_mtime:
        command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(binary)]
        command += [str(ROOT / source) for source in MODEL_SOURCES]
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    codes = folder / codes_name
    codes.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+fin={fin}", f"+amplitude={amplitude}",
                             f"+count={count}", f"+codes={codes_name}"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / f"{Path(codes_name).stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "codes written" not in result.stdout:
        raise MeasureError(f"the model's simulation failed: {result.stdout.strip()[-300:]}")
    return read_model_codes(codes, count)


def convert(folder, fin, amplitude, codes_name, count=RECORD, sample_delay=0.0):
    """SNDR, ENOB and largest code error of one sine record through the model.

    The code error is taken against the input sample_delay after each sampling clock edge.
    """
    record = simulate(folder, fin, amplitude, codes_name, count)
    errors = model_errors(record, fin, amplitude, PERIOD, LATENCY, count, sample_delay)
    figures = dynamic_figures(errors["codes"])
    figures.update(errors)
    figures["max_error_lsb"] = int(np.abs(errors["errors"]).max())
    return figures
