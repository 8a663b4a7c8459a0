"""Encoder RTL, gate netlist and XSPICE checks"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tokavel.conversion import crossings
from tokavel.tables import read_table

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "scripts" / "encoder_check.sh"
GENERATOR = ROOT / "scripts" / "encoder_xspice.py"
XSPICE_INCLUDE = ROOT / "benches" / "encoder_xspice.inc"
CASES = ROOT / "tests" / "cases"

VDD = 1.2
PERIOD = 2.5e-9
EDGE = 20e-12
RESET_PERIODS = 4
READ_DELAY = 1e-9

# Patterns held in reset and the periods after it in which code must read 0
RESET_PATTERN = 0x7FFFFFFF
RESET_READS = 3

# Patterns applied after reset, one a period, with their codes
# Every thermometer code is applied, the one-bit codes first so that swapped
# code bits show. A lone high comparator must give 0, and a stray one above the
# transition is ignored. In a model of the present netlist, these patterns give
# a wrong code for any one of its 144 gates turned from an inverter into a
# buffer, AND into OR, OR into AND, or XOR into OR.
THERMOMETER_ORDER = [1, 2, 4, 8, 16, 31, 0, 15, 30, 29, 27, 23, 3, 5, 6, 7, 9, 10, 11, 12, 13,
                     14, 17, 18, 19, 20, 21, 22, 24, 25, 26, 28]
SMOKE = ([((1 << ones) - 1, ones) for ones in THERMOMETER_ORDER]
         + [(0x00000017, 3), (0x00200000, 0), (0x04000000, 0), (0x00000400, 0),
            (0x00020000, 0), (0x00400000, 0), (0x08000000, 0)])

# Clock to code at half of vdd, bridges and flip-flop included
CLOCK_TO_CODE = (20e-12, 45e-12)


def require(tool):
    assert shutil.which(tool), f"{tool} is not installed"


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.M)}


def run_check(bench, build):
    for tool in ("iverilog", "vvp", "yosys"):
        require(tool)
    environment = dict(os.environ, ENCODER_BUILD=str(build), PYTHON=sys.executable)
    print(f"running encoder_check.sh {bench}")
    result = subprocess.run(["bash", str(CHECK), bench], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


def test_encoder_vectors(tmp_path):
    values = run_check("tb", tmp_path)
    assert "failures" in values and "vectors" in values
    assert values["vectors"] >= 1000
    assert values["failures"] == 0


def test_encoder_reset(tmp_path):
    values = run_check("reset", tmp_path)
    assert "unknown_outputs" in values
    assert values["unknown_outputs"] == 0


def pwl(levels, times):
    """PWL text of a logic level that steps at the given times with EDGE ramps."""
    points = [(0.0, levels[0])]
    for time, before, after in zip(times, levels, levels[1:]):
        if after != before:
            points += [(time, before), (time + EDGE, after)]
    return " ".join(f"{time * 1e12:.0f}p {level * VDD:g}" for time, level in points)


def smoke_deck(include):
    """Deck that holds reset with RESET_PATTERN, then applies SMOKE."""
    release = RESET_PERIODS * PERIOD
    patterns = [RESET_PATTERN] + [pattern for pattern, _ in SMOKE] + [0]
    changes = [release + PERIOD * n for n in range(len(patterns) - 1)]
    stop = release + PERIOD * (len(SMOKE) + 2)
    lines = ["Encoder XSPICE smoke test", f".include {include}", "",
             f"vvdd vdd 0 dc {VDD}", "vvss vss 0 dc 0",
             f"vclk clk 0 pulse(0 {VDD} {PERIOD / 2 * 1e9:g}n {EDGE * 1e12:g}p "
             f"{EDGE * 1e12:g}p {(PERIOD / 2 - EDGE) * 1e12:g}p {PERIOD * 1e9:g}n)",
             f"vrst rst_n 0 pwl({pwl([0, 1], [release])})"]
    for bit in range(31):
        levels = [(pattern >> bit) & 1 for pattern in patterns]
        lines.append(f"vtherm{bit} therm{bit} 0 pwl({pwl(levels, changes)})")
    therm = " ".join(f"therm{bit}" for bit in range(31))
    codes = " ".join(f"code{bit}" for bit in range(5))
    lines += [f"xencoder clk rst_n {therm} {codes} vdd vss encoder_xspice vddd={VDD}",
              ".control", "set num_threads=1", f"tran 1p {stop * 1e9:g}n 0 2p",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata codes.txt v(clk) " + " ".join(f"v(code{bit})" for bit in range(5)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_smoke(folder, include):
    """Run the smoke deck on an include file and return the code table."""
    require("ngspice")
    deck = folder / "smoke.sp"
    deck.write_text(smoke_deck(include))
    print(f"running ngspice on {deck.name} with {include.name}")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice timed out")
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"(?im)^\s*error", log), log
    return read_table(folder / "codes.txt")


def read_bits(table, time):
    """Code bits at one time, or None for a bit between the logic levels."""
    bits = []
    for bit in range(5):
        level = np.interp(time, table.scale, table[f"v(code{bit})"]) / VDD
        bits.append(1 if level > 0.9 else 0 if level < 0.1 else None)
    return bits


def code_errors(table):
    """Messages for every read that does not give the expected code."""
    errors = []
    edges = crossings(table.scale, table["v(clk)"], 0.5 * VDD)
    assert edges.size == RESET_PERIODS + len(SMOKE) + 2, f"{edges.size} clock edges"
    reads = [(edges[n + 1] + READ_DELAY, RESET_PATTERN, 0) for n in range(RESET_READS)]
    reads += [(edges[RESET_PERIODS + n + 1] + READ_DELAY, pattern, code)
              for n, (pattern, code) in enumerate(SMOKE)]
    for time, pattern, code in reads:
        bits = read_bits(table, time)
        if None in bits:
            errors.append(f"therm {pattern:#010x}: code bits {bits} at {time * 1e9:.2f} ns")
            continue
        value = sum(bit << index for index, bit in enumerate(bits))
        print(f"therm {pattern:#010x}: code {value}, expected {code}")
        if value != code:
            errors.append(f"therm {pattern:#010x}: code {value}, expected {code}")
    return errors


def clock_to_code(table):
    """Shortest and longest delay from a clock edge to a code bit change."""
    edges = crossings(table.scale, table["v(clk)"], 0.5 * VDD)
    delays = []
    for bit in range(5):
        column = table[f"v(code{bit})"]
        for rising in (True, False):
            for change in crossings(table.scale, column, 0.5 * VDD, rising):
                before = edges[edges <= change]
                if before.size:
                    delays.append(change - before[-1])
    assert delays, "no code bit changes"
    return min(delays), max(delays)


def test_xspice_codes(tmp_path):
    table = run_smoke(tmp_path, XSPICE_INCLUDE)
    assert code_errors(table) == []
    shortest, longest = clock_to_code(table)
    print(f"clock to code {shortest * 1e12:.1f} to {longest * 1e12:.1f} ps")
    assert CLOCK_TO_CODE[0] < shortest <= longest < CLOCK_TO_CODE[1]


BUFFER = ".model encoder_buffer d_buffer rise_delay=10p fall_delay=10p input_load=1f"


def buffer_in_place(text, line):
    """Replace the inverter on one line by a buffer of the same delay."""
    text = text.replace(line, line.replace(" encoder_not", " encoder_buffer"))
    return text.replace(".ends", BUFFER + "\n.ends")


def swap_code_bits(text):
    return text.replace("[code0 code1 code2", "[code1 code0 code2")


def swap_therm_bits(text):
    return text.replace("therm3_d therm4_d", "therm4_d therm3_d", 1)


def drop_inverter(text):
    line = next(line for line in text.splitlines()
                if line.endswith(" encoder_not") and "rst_n" not in line)
    return buffer_in_place(text, line)


def reset_polarity(text):
    line = next(line for line in text.splitlines()
                if line.endswith(" encoder_not") and "rst_n" in line)
    return buffer_in_place(text, line)


def set_on_reset(text):
    return text.replace("NULL rst_n_d_inverted", "rst_n_d_inverted NULL")


def slow_register(text):
    return text.replace("clk_delay=5p", "clk_delay=1n")


@pytest.mark.parametrize("change", [swap_code_bits, swap_therm_bits, drop_inverter,
                                    reset_polarity, set_on_reset, slow_register])
def test_xspice_smoke_catches(tmp_path, change):
    """A copy of the subcircuit with one deliberate fault must fail the smoke test."""
    text = XSPICE_INCLUDE.read_text()
    faulty = change(text)
    assert faulty != text, f"{change.__name__} changed nothing"
    include = tmp_path / "faulty.inc"
    include.write_text(f"* Deliberate test bug: {change.__name__}\n" + faulty)
    table = run_smoke(tmp_path, include)
    errors = code_errors(table)
    shortest, longest = clock_to_code(table)
    timing = CLOCK_TO_CODE[0] < shortest <= longest < CLOCK_TO_CODE[1]
    print(f"{change.__name__}: {len(errors)} wrong reads, clock to code "
          f"{shortest * 1e12:.1f} to {longest * 1e12:.1f} ps")
    assert errors or not timing


def run_generator(*arguments):
    print("running encoder_xspice.py", *arguments)
    return subprocess.run([sys.executable, str(GENERATOR), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("case, message", [
    ("unknown_cell", "cell type $_MUX_ has no XSPICE model"),
    ("missing_port", "not those of the converter benches"),
    ("garbled", "cannot read"),
    ("absent", "cannot read"),
])
def test_generator_rejects(tmp_path, case, message):
    netlist = CASES / f"encoder_{case}.json"
    output = tmp_path / "encoder_xspice.inc"
    result = run_generator("--netlist", netlist, "--output", output)
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
