#!/usr/bin/env python3
# Finger merge of an extracted netlist
"""Merges the parallel fingers that Magic writes one device each into multi-finger instances.

Fingers merge when model, gate, bulk, l, finger width and every other parameter agree and
their drain and source nets are the same pair in either order. The merged instance takes the
summed width and the finger count as ng, and the drain and source areas and perimeters summed
per net. Capacitors, resistors and every other line pass through unchanged."""

import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def spice(number):
    return f"{number:.6g}"


def logical_lines(text):
    """Join continuation lines, keeping their line numbers for errors."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((number, raw.rstrip()))
    return lines


def parse_mos(number, line):
    """Nets, model and parameters of an X line, or None for a device that is not a MOS."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    named = [word for word in words[1:] if "=" in word]
    if words[1:len(positional) + 1] != positional:
        raise NetlistError(f"line {number}: a parameter stands before a net in '{line}'")
    if not positional:
        raise NetlistError(f"line {number}: '{words[0]}' has no nets")
    model = positional[-1].lower()
    if not model.endswith(("nmos", "pmos")):
        return None
    if len(positional) != 5:
        raise NetlistError(f"line {number}: MOS '{words[0]}' has {len(positional) - 1} nets, not 4")
    parameters = {}
    for word in named:
        key, _, text = word.partition("=")
        if not key or not text:
            raise NetlistError(f"line {number}: cannot read the parameter '{word}'")
        parameters[key.lower()] = text
    for key in ("w", "l", *JUNCTION):
        if key not in parameters:
            raise NetlistError(f"line {number}: MOS '{words[0]}' has no {key}")
        value(parameters[key])
    drain, gate, source, bulk = positional[:4]
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
            "parameters": parameters}


def group_key(device):
    """Fingers of one device share this key."""
    parameters = device["parameters"]
    others = tuple(sorted((key, text) for key, text in parameters.items() if key not in ("l", "w", *JUNCTION)))
    return (device["model"], device["gate"], device["bulk"], frozenset((device["drain"], device["source"])),
            value(parameters["l"]), value(parameters["w"]), others)


def merge(fingers):
    """One instance line for a group of parallel fingers."""
    first = fingers[0]
    drain, source = first["drain"], first["source"]
    sums = dict.fromkeys(JUNCTION, 0.0)
    for finger in fingers:
        parameters = {key: value(finger["parameters"][key]) for key in JUNCTION}
        if finger["drain"] == drain:
            sums["ad"] += parameters["ad"]
            sums["pd"] += parameters["pd"]
            sums["as"] += parameters["as"]
            sums["ps"] += parameters["ps"]
        else:
            sums["ad"] += parameters["as"]
            sums["pd"] += parameters["ps"]
            sums["as"] += parameters["ad"]
            sums["ps"] += parameters["pd"]

    # Share a shorted device's diffusion between its terminals, since a zero area makes
    # the kit's model compute its own from w
    if drain == source:
        for one, other in (("ad", "as"), ("pd", "ps")):
            total = sums[one] + sums[other]
            sums[one] = sums[other] = total / 2

    width = sum(value(finger["parameters"]["w"]) for finger in fingers)
    words = [first["name"], drain, first["gate"], source, first["bulk"], first["model"]]
    for key, text in first["parameters"].items():
        if key == "w":
            words.append(f"w={spice(width)}")
        elif key in JUNCTION:
            words.append(f"{key}={spice(sums[key])}")
        else:
            words.append(f"{key}={text}")
    if "ng" in first["parameters"]:
        raise NetlistError(f"{first['name']} already has ng; only single fingers are merged")
    words.append(f"ng={len(fingers)}")
    return " ".join(words)


def merge_netlist(text):
    """Merged netlist text and the counts of MOS instances before and after."""
    out, groups, order, inside, count = [], {}, [], False, 0
    for number, line in logical_lines(text):
        words = line.split()
        if not words or line.startswith("*"):
            out.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise NetlistError(f"line {number}: nested .subckt")
            inside = True
            out.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends without .subckt")
            out += [merge(groups[key]) for key in order]
            groups, order, inside = {}, [], False
            out.append(line)
            continue
        if head[0] == "x":
            device = parse_mos(number, line)
            if device is not None:
                if not inside:
                    raise NetlistError(f"line {number}: MOS outside a subcircuit")
                key = group_key(device)
                if key not in groups:
                    groups[key] = []
                    order.append(key)
                groups[key].append(device)
                count += 1
                continue
            out.append(line)
            continue
        if head[0] in "cr" and len(words) >= 4:
            value(words[3])
            out.append(line)
            continue
        if head in (".end",):
            out.append(line)
            continue
        raise NetlistError(f"line {number}: cannot read '{line}'")
    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    merged = sum(1 for line in out if line.split() and line.split()[0].lower().startswith("x")
                 and parse_mos(0, line) is not None)
    if count == 0:
        raise NetlistError("the netlist holds no MOS device")
    return "\n".join(out) + "\n", count, merged


def main(source, target):
    print(f"merge_fingers: reading {source}", flush=True)
    text, before, after = merge_netlist(Path(source).read_text())
    header = (f"* Generated by scripts/merge_fingers.py from {Path(source).name}; "
              f"{before} MOS fingers merged into {after} instances\n")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(header + text)
    print(f"merge_fingers: {before} MOS fingers into {after} instances, wrote {target}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    try:
        main(sys.argv[1], sys.argv[2])
    except (NetlistError, OSError) as error:
        sys.exit(f"merge_fingers: error: {error}")
