#!/usr/bin/env python3
# Standard-cell delay tables

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

CELLS = {
    "sg13g2_inv_1": True,
    "sg13g2_inv_2": True,
    "sg13g2_inv_4": True,
    "sg13g2_buf_1": False,
    "sg13g2_buf_2": False,
    "sg13g2_buf_4": False,
    "sg13g2_dlygate4sd1_1": False,
    "sg13g2_dlygate4sd2_1": False,
    "sg13g2_dlygate4sd3_1": False,
}
LOADS_FF = (5.0, 10.0, 20.0)
RAMP_PS = 50.0
EDGE_AT_PS = 200.0
HALF_PERIOD_PS = 2000.0
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")


def instance(index, load_index):
    return f"x{index}_{load_index}"


def check_ports(netlist):
    """Read each cell's port order from the kit netlist, to avoid wiring by assumption."""
    text = netlist.read_text()
    for cell in CELLS:
        match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise kit.KitError(f"{cell} not found in {netlist}")
        ports = match.group(1).split()
        if [port.upper() for port in ports[1:]] != ["A", "VDD", "VSS"]:
            raise kit.KitError(f"{cell}: unexpected ports {ports}")


def build_deck(corner):
    setting = kit.CORNERS[corner]
    vdd = setting["vdd"]
    ramp = RAMP_PS * 1e-12
    stop = (EDGE_AT_PS + 2 * HALF_PERIOD_PS) * 1e-12
    lines = [
        f"* standard-cell delay, {corner}",
        f".lib {kit.model_lib()} {setting['lib']}",
        f".include {kit.stdcell_netlist()}",
        ".option method=gear reltol=1e-4",
        f".temp {setting['temp']}",
        f"vdd vdd 0 {vdd}",
        f"vin in 0 pulse(0 {vdd} {EDGE_AT_PS}p {ramp} {ramp} "
        f"{HALF_PERIOD_PS - RAMP_PS}p {2 * HALF_PERIOD_PS}p)",
    ]
    for index, cell in enumerate(CELLS):
        for load_index, load in enumerate(LOADS_FF):
            name = instance(index, load_index)
            lines.append(f"{name} out{name} in vdd 0 {cell}")
            lines.append(f"c{name} out{name} 0 {load}f")

    # Name every output edge so the parser can map it back to cell and load.
    high, mid, low = 0.9 * vdd, 0.5 * vdd, 0.1 * vdd
    for index, (cell, inverting) in enumerate(CELLS.items()):
        for load_index in range(len(LOADS_FF)):
            name = instance(index, load_index)
            node = f"v(out{name})"
            for edge, input_edge in (("rise", "fall" if inverting else "rise"),
                                     ("fall", "rise" if inverting else "fall")):
                lines.append(f".meas tran d{name}_{edge} trig v(in) val={mid} {input_edge}=1 "
                             f"targ {node} val={mid} {edge}=1")
                first, second = (low, high) if edge == "rise" else (high, low)
                lines.append(f".meas tran s{name}_{edge} trig {node} val={first} {edge}=1 "
                             f"targ {node} val={second} {edge}=1")
    lines += [".control", "set num_threads=1", f"tran 1p {stop}", ".endc", ".end", ""]
    return "\n".join(lines)


def measure_corner(corner):
    started = time.monotonic()
    kit.progress(f"delay: {corner} running ngspice")
    _, log = kit.run_ngspice(build_deck(corner), f"delay_{corner}", [])
    values = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))

    rows = []
    for index, cell in enumerate(CELLS):
        for load_index, load in enumerate(LOADS_FF):
            name = instance(index, load_index)
            for edge in ("rise", "fall"):
                delay = values.get(f"d{name}_{edge}")
                slew = values.get(f"s{name}_{edge}")
                if delay is None or slew is None or delay <= 0 or slew <= 0:
                    raise kit.KitError(f"{corner} {cell} {load} fF {edge}: measurement failed")
                rows.append((cell, corner, load, edge, delay * 1e12, slew * 1e12))
    kit.progress(f"delay: {corner} measured {len(rows)} edges in {time.monotonic() - started:.1f} s")
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Measure standard-cell delays at each corner.")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    options = parser.parse_args(argv)
    check_ports(kit.stdcell_netlist())
    kit.TABLES.mkdir(parents=True, exist_ok=True)

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(measure_corner, kit.CORNERS))

    path = kit.TABLES / "delay.csv"
    with path.open("w") as handle:
        handle.write(kit.header("sizing/delay.py", argv) + "\n")
        handle.write(f"# input ramp {RAMP_PS:g} ps 0 to 100 %, delay 50 % to 50 %, "
                     "slew 10 to 90 % of the output, edge names the output edge\n")
        handle.write("cell,corner,load_ff,edge,delay_ps,slew_ps\n")
        for rows in results:
            for cell, corner, load, edge, delay, slew in rows:
                handle.write(f"{cell},{corner},{load:g},{edge},{delay:.2f},{slew:.2f}\n")
    kit.progress(f"delay: wrote {path.name} in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except kit.KitError as error:
        print(f"delay: error: {error}", file=sys.stderr)
        sys.exit(1)
