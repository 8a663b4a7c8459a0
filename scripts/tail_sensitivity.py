#!/usr/bin/env python3
"""Threshold shift of slice 31 for 1 % more tail current in one of its pairs."""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LSB = 25e-3
SCALE = 1.01


def thresholds(project, corner):
    """Run the nominal threshold sweep in a project folder and return slice thresholds in volts."""
    out = project / "build" / "tail_sensitivity"
    command = ["signoff", "sim", "signoff/tokavel.toml", "thresholds", "--corner", corner,
               "--samples", "0", "--out", str(out)]
    done = subprocess.run(command, cwd=project, capture_output=True, text=True, timeout=600)
    log = out / "spec" / "thresholds" / corner / "post.log"
    if done.returncode != 0 or not log.is_file():
        raise SystemExit(f"tail_sensitivity: thresholds run failed in {project}:\n{done.stdout}{done.stderr}")
    match = re.search(r"averaged thresholds in mV: (.*)", log.read_text())
    if not match:
        raise SystemExit(f"tail_sensitivity: no thresholds in {log}")
    values = [float(word) * 1e-3 for word in match[1].split()]
    if len(values) != 31:
        raise SystemExit(f"tail_sensitivity: {len(values)} thresholds in {log}, 31 expected")
    return values


def copy_project(folder):
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)


def scale_tail(folder):
    """Give slice 31 a preamplifier whose first tail is SCALE times wider."""
    preamp = (folder / "ip" / "preamp.sp").read_text()
    body = re.search(r"(?ms)^\.subckt preamp .*?^\.ends preamp", preamp)[0]
    width = re.search(r"(?m)^xta sa vbn vss vss sg13_lv_nmos w=([\d.]+)u", body)
    wider = body.replace(f"w={width[1]}u", f"w={float(width[1]) * SCALE:.4g}u", 1)
    wider = wider.replace(".subckt preamp ", ".subckt preamp_tail ").replace(".ends preamp", ".ends preamp_tail")
    array = folder / "ip" / "preamp_array.sp"
    text = array.read_text()
    text, count = re.subn(r"(?m)^(xs31 .*) preamp$", r"\1 preamp_tail", text)
    if count != 1:
        raise SystemExit("tail_sensitivity: slice 31 not found in the preamplifier array")
    array.write_text(text + wider + "\n")


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    with tempfile.TemporaryDirectory() as scratch:
        plain, scaled = Path(scratch, "plain"), Path(scratch, "scaled")
        for folder in (plain, scaled):
            copy_project(folder)
        scale_tail(scaled)
        print(f"tail_sensitivity: nominal sweeps at {corner}", flush=True)
        before = thresholds(plain, corner)
        after = thresholds(scaled, corner)
    shift = (after[30] - before[30]) / LSB
    print(f"tail_sensitivity: slice 31 moves by {shift:+.4f} LSB for {SCALE - 1:.0%} more tail current")
    print(f"tail_shift31_lsb = {shift:.6g}")


if __name__ == "__main__":
    main()
