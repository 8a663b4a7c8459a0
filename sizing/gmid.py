#!/usr/bin/env python3
# gm/ID table sweep

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

DEVICES = ("nmos", "pmos")
LENGTHS_UM = (0.13, 0.3, 0.5, 1.0)
WIDTH_UM = 10.0
FINGERS = 4
VDS_LOW = 0.3
STEP = 0.01

PARAMETERS = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cgb", "cgsol", "cgdol", "vth", "vdss")
COLUMNS = ("vgs", "vds", "id", "gm", "gds", "cgg", "cgs", "cgd", "cgb", "cgsol", "cgdol",
           "vth", "vdsat", "gm_id", "id_w", "ft", "gain")
UNITS = ("V", "V", "A", "S", "S", "F", "F", "F", "F", "F", "F",
         "V", "V", "1/V", "uA/um", "Hz", "V/V")


def length_tag(length):
    return f"{length:.2f}".replace(".", "p")


def table_name(device, length, corner):
    return f"{device}_l{length_tag(length)}_{corner}.csv"


def instance(device, index, bias):
    return f"x{device[0]}{index}{bias}"


def probe(device, index, bias, parameter):
    return f"@n.{instance(device, index, bias)}.nsg13_lv_{device}[{parameter}]"


def vds_sets(vdd):
    return {"h": round(vdd / 2, 4), "l": VDS_LOW}


def build_deck(corner):
    setting = kit.CORNERS[corner]
    vdd = setting["vdd"]
    biases = vds_sets(vdd)
    lines = [
        f"* gm/ID sweep, {corner}",
        f".lib {kit.model_lib()} {setting['lib']}",
        ".option method=gear reltol=1e-4",
        f".temp {setting['temp']}",
        "vgn gn 0 0",
        "egp gp 0 gn 0 -1",
    ]

    # Place pMOS with source and bulk at ground and negative gate and drain,
    # so that both types share one sweep with VSB = 0.
    for bias, vds in biases.items():
        lines.append(f"vdn{bias} dn{bias} 0 {vds}")
        lines.append(f"vdp{bias} dp{bias} 0 {-vds}")
    for bias in biases:
        for index, length in enumerate(LENGTHS_UM):
            for device in DEVICES:
                drain = f"d{device[0]}{bias}"
                gate = f"g{device[0]}"
                lines.append(f"{instance(device, index, bias)} {drain} {gate} 0 0 "
                             f"sg13_lv_{device} w={WIDTH_UM}u l={length}u ng={FINGERS}")

    probes = [probe(device, index, bias, parameter)
              for device in DEVICES for index in range(len(LENGTHS_UM))
              for bias in biases for parameter in PARAMETERS]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "option numdgt=8"]
    for start in range(0, len(probes), 8):
        lines.append("save " + " ".join(probes[start:start + 8]))
    lines.append(f"dc vgn 0 {vdd} {STEP}")
    for device in DEVICES:
        for index in range(len(LENGTHS_UM)):
            for bias in biases:
                vectors = " ".join(probe(device, index, bias, parameter) for parameter in PARAMETERS)
                lines.append(f"wrdata {instance(device, index, bias)}.txt {vectors}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_wrdata(text, name):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError as error:
            raise kit.KitError(f"{name} line {number}: unparsed '{line.strip()}'") from error
        if len(values) != 1 + len(PARAMETERS):
            raise kit.KitError(f"{name} line {number}: {len(values)} fields")
        rows.append(values)
    return rows


def derive(vgs, vds, values):
    record = dict(zip(PARAMETERS, values))
    current = abs(record["ids"])
    gm = abs(record["gm"])
    gds = abs(record["gds"])

    # PSP reports cgg without the overlap and fringe terms, so they are
    # added back for fT (this matches the model's own fug output).
    gate_total = abs(record["cgg"]) + abs(record["cgsol"]) + abs(record["cgdol"])
    return [
        vgs, vds, current, gm, gds, record["cgg"], record["cgs"], record["cgd"], record["cgb"],
        record["cgsol"], record["cgdol"], abs(record["vth"]), abs(record["vdss"]),
        gm / current if current > 0 else math.nan,
        current / WIDTH_UM * 1e6,
        gm / (2 * math.pi * gate_total) if gate_total > 0 else math.nan,
        gm / gds if gds > 0 else math.nan,
    ]


def sweep_corner(corner, argv):
    started = time.monotonic()
    setting = kit.CORNERS[corner]
    vdd = setting["vdd"]
    biases = vds_sets(vdd)
    expected = int(round(vdd / STEP)) + 1
    outputs = [f"{instance(device, index, bias)}.txt"
               for device in DEVICES for index in range(len(LENGTHS_UM)) for bias in biases]
    kit.progress(f"gmid: {corner} running ngspice")
    texts, _ = kit.run_ngspice(build_deck(corner), f"gmid_{corner}", outputs)

    written = []
    for device in DEVICES:
        for index, length in enumerate(LENGTHS_UM):
            rows = []
            for bias, vds in biases.items():
                name = f"{instance(device, index, bias)}.txt"
                data = parse_wrdata(texts[name], name)
                if len(data) != expected:
                    raise kit.KitError(f"{corner} {name}: {len(data)} rows, expected {expected}")
                rows += [derive(abs(row[0]), vds, row[1:]) for row in data]
            path = kit.TABLES / table_name(device, length, corner)
            with path.open("w") as handle:
                handle.write(kit.header("sizing/gmid.py", argv) + "\n")
                handle.write(f"# device sg13_lv_{device}, w {WIDTH_UM} um, ng {FINGERS}, "
                             f"l {length} um, corner {corner} ({setting['lib']}, "
                             f"{vdd} V, {setting['temp']} C), vsb 0, magnitudes for pmos\n")
                handle.write("# units " + ",".join(UNITS) + "\n")
                handle.write(",".join(COLUMNS) + "\n")
                for row in rows:
                    handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
            written.append(path)
    kit.progress(f"gmid: {corner} wrote {len(written)} tables in {time.monotonic() - started:.1f} s")
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Sweep sg13_lv MOS and write gm/ID tables.")
    parser.add_argument("--corner", action="append", choices=sorted(kit.CORNERS),
                        help="corner to run (repeatable, default all)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    options = parser.parse_args(argv)
    corners = options.corner or list(kit.CORNERS)
    kit.TABLES.mkdir(parents=True, exist_ok=True)

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda corner: sweep_corner(corner, argv), corners))
    count = sum(len(result) for result in results)
    kit.progress(f"gmid: {count} tables, {time.monotonic() - started:.1f} s total")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except kit.KitError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        sys.exit(1)
