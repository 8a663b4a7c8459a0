#!/usr/bin/env python3
"""Encoder gates for ngspice"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = "rtl/encoder.sv"
OUTPUT = ROOT / "benches" / "encoder_xspice.inc"
COMMAND = "python3 scripts/encoder_xspice.py (make encoder)"
SUBCIRCUIT = "encoder_xspice"

# Pins of the encoder in the converter benches, in order
PORTS = (["clk", "rst_n"] + [f"therm{k}" for k in range(31)]
         + [f"code{k}" for k in range(5)])

# Delays
# XSPICE delays default to 1 ns, 40 % of the clock period, so every one is set
# here. d_dff adds its rise or fall delay to clk_delay, so a register output
# follows its clock by 10 ps in all.
BRIDGE_DELAY = "10p"
GATE_DELAY = "10p"
FLOP_DELAY = "5p"
OUTPUT_EDGE = "20p"
LOAD = "1f"

GATES = {"$_NOT_": "encoder_not", "$_AND_": "encoder_and",
         "$_OR_": "encoder_or", "$_XOR_": "encoder_xor"}
FLOPS = {"$_DFF_PN0_": "reset", "$_DFF_PN1_": "set"}

SYNTHESIS = """read_slang {source}
synth -top encoder
abc -g AND,OR,XOR
opt_clean
dfflegalize -cell $_DFF_PN0_ x -cell $_DFF_PN1_ x
opt_clean
write_json {json}
rename encoder encoder_gates
write_verilog -noattr {verilog}
"""


class NetlistError(Exception):
    pass


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def synthesise(folder):
    """Run Yosys on the RTL and return the JSON and Verilog netlists it wrote."""
    if not shutil.which("yosys"):
        raise NetlistError("yosys not found")
    script = folder / "synth.ys"
    netlist = folder / "encoder_gates.json"
    verilog = folder / "encoder_gates.v"
    script.write_text(SYNTHESIS.format(source=SOURCE, json=netlist, verilog=verilog))
    print(f"encoder_xspice: synthesising {SOURCE}", flush=True)
    done = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-s", str(script)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise NetlistError(f"yosys failed:\n{done.stdout}{done.stderr}")
    return netlist, verilog


def load_module(path):
    try:
        design = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    modules = design.get("modules", {}) if isinstance(design, dict) else {}
    if "encoder" not in modules:
        raise NetlistError(f"{path} holds no module 'encoder'")
    return modules["encoder"]


class Translation:
    """XSPICE instances of one Yosys gate netlist."""

    def __init__(self, module):
        self.names = {}
        self.inputs = {}
        self.outputs = {}
        self.drivers = {}
        self.lines = []
        self.inverted = {}

        # Name the port bits
        pins = []
        for port, body in module.get("ports", {}).items():
            bits = body["bits"]
            for index, bit in enumerate(bits):
                pin = f"{port}{index}" if len(bits) > 1 else port
                pins.append(pin)
                if not isinstance(bit, int):
                    raise NetlistError(f"port bit {pin} is tied to constant {bit}")
                if body["direction"] == "input":
                    self.inputs[pin] = bit
                    self.name(bit, f"{pin}_d")
                elif body["direction"] == "output":
                    if bit in self.outputs.values() or bit in self.inputs.values():
                        raise NetlistError(f"output {pin} shares its net with another port")
                    self.outputs[pin] = bit
                    self.name(bit, f"{pin}_d")
                else:
                    raise NetlistError(f"port {port} is {body['direction']}")
        if sorted(pins) != sorted(PORTS):
            raise NetlistError(f"ports are {' '.join(pins)}, not those of the converter benches")

        # Name the remaining nets after the RTL where Yosys kept a name
        for net, body in sorted(module.get("netnames", {}).items()):
            if body.get("hide_name"):
                continue
            bits = body["bits"]
            for index, bit in enumerate(bits):
                if isinstance(bit, int) and bit not in self.names:
                    self.name(bit, f"{net}{index}" if len(bits) > 1 else net)

        cells = list(module.get("cells", {}).values())
        for cell in cells:
            if cell["type"] not in GATES and cell["type"] not in FLOPS:
                raise NetlistError(f"cell type {cell['type']} has no XSPICE model here")
        flops = [cell for cell in cells if cell["type"] in FLOPS]
        gates = [cell for cell in cells if cell["type"] in GATES]

        for cell in cells:
            output = self.bits(cell, "Q" if cell["type"] in FLOPS else "Y")[0]
            if output in self.drivers or output in self.inputs.values():
                raise NetlistError(f"net {self.net(output)} has two drivers")
            self.drivers[output] = cell

        # Write the registers, then the gates
        for cell in sorted(flops, key=lambda cell: natural(self.net(self.bits(cell, "Q")[0]))):
            self.flop(cell)
        for cell in sorted(gates, key=lambda cell: natural(self.net(self.bits(cell, "Y")[0]))):
            self.gate(cell)

        # Check that every net has a driver
        driven = set(self.drivers) | set(self.inputs.values())
        for pin, bit in self.outputs.items():
            if bit not in driven:
                raise NetlistError(f"output {pin} has no driver")
        for cell in cells:
            for port, bits in cell["connections"].items():
                if cell["port_directions"][port] == "input" and bits[0] not in driven:
                    raise NetlistError(f"net {self.net(bits[0])} has no driver")

    def name(self, bit, text):
        self.names[bit] = text

    def net(self, bit):
        if bit not in self.names:
            self.names[bit] = f"n{bit}"
        return self.names[bit]

    def bits(self, cell, port):
        bits = cell["connections"].get(port)
        if not bits or len(bits) != 1:
            raise NetlistError(f"{cell['type']} has no single-bit {port} connection")
        if not isinstance(bits[0], int):
            raise NetlistError(f"{cell['type']} {port} is tied to constant {bits[0]}")
        return bits

    def flop(self, cell):
        data, clock, control, output = (self.bits(cell, port)[0] for port in "DCRQ")

        # Invert the active-low control once for every flip-flop it reaches
        if control not in self.inverted:
            inverted = f"{self.net(control)}_inverted"
            self.inverted[control] = inverted
            self.lines.append(f"a{inverted} {self.net(control)} {inverted} encoder_not")
        control = self.inverted[control]

        if FLOPS[cell["type"]] == "reset":
            set_pin, reset_pin = "NULL", control
        else:
            set_pin, reset_pin = control, "NULL"
        name = self.net(output)
        self.lines.append(f"a{name} {self.net(data)} {self.net(clock)} {set_pin} {reset_pin} "
                          f"{name} NULL encoder_dff")

    def gate(self, cell):
        name = self.net(self.bits(cell, "Y")[0])
        model = GATES[cell["type"]]
        if cell["type"] == "$_NOT_":
            self.lines.append(f"a{name} {self.net(self.bits(cell, 'A')[0])} {name} {model}")
        else:
            inputs = " ".join(self.net(self.bits(cell, port)[0]) for port in "AB")
            self.lines.append(f"a{name} [{inputs}] {name} {model}")


def wrap(words, width=90):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word if line else word
    return lines + [line]


def vector(names):
    names = list(names)
    return [f"[{names[0]}", *names[1:-1], f"{names[-1]}]"]


def subcircuit(translation):
    inputs = [pin for pin in PORTS if pin in translation.inputs]
    outputs = [pin for pin in PORTS if pin in translation.outputs]
    text = [
        "* Encoder in XSPICE gates",
        f"* Generated by {COMMAND} from {SOURCE} through Yosys; edit those, not this file.",
        "",
        "* The bridges drive and sense relative to ground, so vss must be held at 0 V.",
        "* vdd is not used inside. The logic levels follow vddd.",
        "",
    ]
    text += wrap([".subckt", SUBCIRCUIT, *PORTS, "vdd", "vss", "params:", "vddd=1.2"])

    text += ["", "* Slice the analog inputs"]
    text += wrap(["ainput", *vector(inputs), *vector(f"{pin}_d" for pin in inputs),
                  "encoder_slicer"])
    text += [".model encoder_slicer adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}",
             f"+ rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}"]

    text += ["", "* Gate models"]
    for model, kind in (("encoder_not", "d_inverter"), ("encoder_and", "d_and"),
                        ("encoder_or", "d_or"), ("encoder_xor", "d_xor")):
        text.append(f".model {model} {kind} rise_delay={GATE_DELAY} fall_delay={GATE_DELAY} "
                    f"input_load={LOAD}")

    # Start the registers unknown
    # A missing or wrong reset then gives codes at vddd/2 in the converter
    # benches rather than plausible zeros.
    text += ["* Registers start unknown until reset",
             f".model encoder_dff d_dff clk_delay={FLOP_DELAY} set_delay={FLOP_DELAY} "
             f"reset_delay={FLOP_DELAY}",
             f"+ rise_delay={FLOP_DELAY} fall_delay={FLOP_DELAY} ic=2",
             f"+ data_load={LOAD} clk_load={LOAD} set_load={LOAD} reset_load={LOAD}"]
    text += ["", "* Logic"] + translation.lines

    text += ["", "* Drive the code outputs"]
    text += wrap(["aoutput", *vector(f"{pin}_d" for pin in outputs), *vector(outputs),
                  "encoder_driver"])
    text += [".model encoder_driver dac_bridge out_low=0 out_high={vddd}",
             f"+ out_undef={{0.5*vddd}} input_load={LOAD} t_rise={OUTPUT_EDGE} "
             f"t_fall={OUTPUT_EDGE}"]
    text += ["", f".ends {SUBCIRCUIT}"]
    return "\n".join(text) + "\n"


def replace(path, text):
    """Write text to path through a private file, so a reader never sees half of it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, scratch = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.chmod(scratch, 0o644)
    os.replace(scratch, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", help=f"XSPICE subcircuit to write (default {OUTPUT})")
    parser.add_argument("--verilog", help="gate-level Verilog to write")
    parser.add_argument("--netlist", help="translate this Yosys JSON netlist instead of the RTL")
    options = parser.parse_args()
    if not options.output and not options.verilog:
        options.output = str(OUTPUT)

    try:
        with tempfile.TemporaryDirectory() as scratch:
            if options.netlist:
                netlist, verilog = Path(options.netlist), None
                if options.verilog:
                    raise NetlistError("--verilog needs the RTL, not --netlist")
            else:
                netlist, verilog = synthesise(Path(scratch))
            try:
                translation = Translation(load_module(netlist))
            except (KeyError, TypeError, IndexError) as error:
                raise NetlistError(f"{netlist} is not a Yosys netlist ({error!r})") from None
            if options.verilog:
                replace(options.verilog, verilog.read_text())
                print(f"encoder_xspice: wrote {options.verilog}", flush=True)
    except NetlistError as error:
        print(f"encoder_xspice: error: {error}", file=sys.stderr, flush=True)
        return 1

    if options.output:
        replace(options.output, subcircuit(translation))
        print(f"encoder_xspice: wrote {options.output} with {len(translation.lines)} instances",
              flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
