"""Encoder RTL and d_cosim checks"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "scripts" / "encoder_check.sh"
SMOKE_DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
COSIM_INCLUDE = ROOT / "benches" / "encoder_cosim.inc"

# Codes expected in the smoke deck, in pattern order
SMOKE_CODES = [4, 31, 3, 15, 16, 0]


def require(tool):
    assert shutil.which(tool), f"{tool} is not installed"


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.M)}


def run_check(bench, build):
    require("iverilog")
    require("vvp")
    environment = dict(os.environ, ENCODER_BUILD=str(build))
    print(f"running encoder_check.sh {bench}")
    result = subprocess.run(["bash", str(CHECK), bench], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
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


def test_cosim_smoke(tmp_path):
    require("ngspice")

    # Mirror the repository layout that $ROOT points at
    (tmp_path / "benches").mkdir()
    run_check("cosim", tmp_path / "build" / "encoder")
    include = COSIM_INCLUDE.read_text().replace("$ROOT", str(tmp_path))
    (tmp_path / "benches" / "encoder_cosim.inc").write_text(include)
    deck = tmp_path / "cosim_smoke.sp"
    deck.write_text(SMOKE_DECK.read_text().replace("$ROOT", str(tmp_path)))

    print("running ngspice on cosim_smoke.sp")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                                capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice timed out")
    log = result.stdout + result.stderr
    assert result.returncode == 0, log

    # ngspice still finishes when the Icarus image is missing or its ports
    # differ, so look for d_cosim's own warnings as well
    assert "Unable to open input file" not in log, log
    assert "mismatched XSPICE/co-simulator" not in log, log

    measured = {int(index): float(value) for index, value in
                re.findall(r"^code_(\d+)\s*=\s*(\S+)", log, re.M)}
    assert sorted(measured) == list(range(len(SMOKE_CODES))), log
    for index, code in enumerate(SMOKE_CODES):
        print(f"pattern {index}: code {measured[index]:g}, expected {code}")
        assert measured[index] == pytest.approx(code, abs=0.01)
