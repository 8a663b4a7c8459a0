#!/usr/bin/env python3
# Preamplifier array layout

import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "ip"))
import generate  # noqa: E402

GRID = 0.005
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
LABEL = 25

# Device rules (um)
CONT_SIZE, CONT_PITCH = 0.16, 0.36
DIFFUSION = 0.44          # between gates, contact 0.14 from poly each side
EDGE = 0.15               # Activ beyond an end contact's centre
COLUMN = 0.21             # Metal1 over a diffusion, holds a Via1
HEAD = 0.30               # poly head around a gate contact
VIA_SIZE = 0.19
TRACK, TRACK_PITCH = 0.30, 0.60
BUS, BUS_PITCH = 0.26, 0.50
TIE = 1.0                 # tie Activ height
RAIL = 1.4                # supply rail on Metal2
ISLAND_GAP = 1.0
MARGIN = 0.8
SPINE_GAP = 0.9
CLOSING = 1.0             # closing wire width

# Slice floor plan, bottom to top; a supply diffusion needs the tie just below its row
PAIRS = [("xa1", "xa2"), ("xb1", "xb2")]
PLAN = [
    ("tie", "vss"),
    ("row", [("xta", "xtb")]),
    ("tie", "vss"),
    ("row", [PAIRS[0], ("xrn",), PAIRS[1]]),
    ("tie", "vss"),
    ("well", None),
    ("tie", "vdda"),
    ("row", [("xcp", "xcn")]),
    ("tie", "vdda"),
    ("row", [("xdp", "xdn"), ("xrs",)]),
]
RAILS = {"inp": "thp", "inn": "thn", "rstb": "rstb", "rst": "rst", "vbn": "vbn", "vbp": "vbp"}
# Gate tracks of the pair row, the reset phase flanked by the two taps and the held inputs
# outermost, so its swing reaches thp and thn alike
GATE_ORDER = ["inp", "refp", "rst", "refn", "inn"]
# Gate columns that cross the held inputs' rails alike, so a phase edge reaches thp and thn equally
BALANCED = {"rst"}
SUPPLIES = ("vss", "vdda")
SIDES = ("outp", "outn")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, level, x, y):
    square(cell, VIA[level], x, y, VIA_SIZE)


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the value '{text}'")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ng: int

    @property
    def finger(self):
        return snap(self.w * 1e6 / self.ng)

    @property
    def length(self):
        return snap(self.l * 1e6)

    @property
    def dummy(self):
        return self.ng == 1 and self.gate == self.bulk and self.bulk in (self.drain, self.source)

    def other(self, net):
        return self.source if net == self.drain else self.drain


def read_slice(path):
    """Devices of the preamp subcircuit, with sizes from its x lines; dummies have gate and one side on the bulk."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split(";")[0].split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip() and not text.startswith("*"):
            lines.append(text.strip())
    devices, inside = {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "preamp":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            nets = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nets) != 5 or "mos" not in nets[4]:
                raise ValueError(f"{path}: '{words[0]}' is not a four-terminal MOS")
            device = Device(words[0].lower(), nets[0], nets[1], nets[2], nets[3], nets[4], si(values["w"]),
                            si(values["l"]), int(values.get("ng", "1")))
            if abs(device.finger * device.ng / (device.w * 1e6) - 1) > 0.002:
                raise ValueError(f"{device.name}: w/ng is not on the {GRID} um grid")
            devices[device.name] = device
    if not devices:
        raise ValueError(f"{path}: no preamp subcircuit")
    return devices


def resistor_size():
    values = dict(word.split("=") for word in generate.PREAMP_R1.split())
    return snap(si(values["w"]) * 1e6), snap(si(values["l"]) * 1e6)


def apart(nets, spacer=None):
    """Order tracks so that outp and outn are not neighbours, with the spacer between them if nothing else is."""
    if not set(SIDES) <= set(nets) or abs(nets.index(SIDES[0]) - nets.index(SIDES[1])) > 1:
        return nets
    others = [net for net in nets if net not in SIDES] or [spacer]
    if others[0] is None:
        return nets
    return [SIDES[0], others[0], SIDES[1]] + others[1:]


def fingers(devices, alternate):
    """Diffusion nets and gate devices of one island, dummies at both ends (None) with their outer side on the bulk."""
    first = devices[0]
    if first.bulk not in SUPPLIES:
        raise ValueError(f"{first.name} has its bulk on {first.bulk}, not on a supply")
    for one in devices:
        if (one.finger, one.length, one.ng, one.model) != (first.finger, first.length, first.ng, first.model):
            raise ValueError(f"{one.name} and {first.name} share an island but differ in size")
    count = first.ng
    if len(devices) == 1:
        gates, start = [first] * count, first.drain
    else:
        x, y = devices
        shared = {x.drain, x.source} & {y.drain, y.source}
        if len(shared) != 1:
            raise ValueError(f"{x.name} and {y.name} must share exactly one diffusion net")
        common = shared.pop()
        if count % 2 == 0 and not alternate:
            # Order two-finger units between common diffusions, mirrored for a common centroid
            half = [x if k % 2 == 0 else y for k in range(count // 2)]
            back = half[::-1] if len(half) % 2 == 0 else [y if one is x else x for one in half[::-1]]
            gates, start = [one for one in half + back for _ in (0, 1)], common
        else:
            # Alternate fingers ABBA, drain-ended; pairs use it at any count
            gates, start = [(x, y, y, x)[k % 4] for k in range(2 * count)], x.other(common)
    diffusions = [start]
    for gate in gates:
        diffusions.append(gate.other(diffusions[-1]))
    for gate, left, right in zip(gates, diffusions, diffusions[1:]):
        if {left, right} != {gate.drain, gate.source}:
            raise AssertionError(f"finger of {gate.name} between {left} and {right}")
    return [first.bulk] + diffusions + [first.bulk], [None] + gates + [None]


class Row:
    """One row of islands: diffusion tracks over the Activ, gate tracks above it."""

    def __init__(self, islands, devices):
        self.islands = []
        self.dummies = []
        for names in islands:
            members = [devices[name] for name in names]
            diffusions, gates = fingers(members, tuple(names) in PAIRS)
            pitch = members[0].length + DIFFUSION
            self.islands.append((members[0], diffusions, gates, pitch))
            for inner in (diffusions[1], diffusions[-2]):
                if inner != diffusions[0]:
                    self.dummies.append((inner, diffusions[0], members[0].model, members[0].finger, members[0].length))
        self.kind = "p" if "pmos" in self.islands[0][0].model else "n"
        self.rail = self.islands[0][0].bulk
        self.height = max(island[0].finger for island in self.islands)
        self.width = sum(len(island[2]) * island[3] + 2 * EDGE for island in self.islands) + ISLAND_GAP * (
            len(self.islands) - 1)
        self.diffusion_nets = []
        self.gate_nets = []
        tracked = set()
        for _, diffusions, gates, _ in self.islands:
            for net in diffusions:
                if net not in SUPPLIES and net not in self.diffusion_nets:
                    self.diffusion_nets.append(net)
            for k, gate in enumerate(gates):
                if gate is not None and gate.gate not in self.gate_nets:
                    self.gate_nets.append(gate.gate)
                if gate is not None and (gate.gate in RAILS or gate.gate not in diffusions[k:k + 2]):
                    tracked.add(gate.gate)

        # Tie a gate to its own diffusion beside it where every finger has one, so it needs no track
        self.local = set(self.gate_nets) - tracked
        self.gate_nets = [net for net in self.gate_nets if net in tracked]

        # Keep outp and outn off neighbouring tracks, with a rail track between them if need be
        self.diffusion_nets = apart(self.diffusion_nets, self.rail)
        self.gate_nets = apart(self.gate_nets)
        if set(GATE_ORDER) <= set(self.gate_nets):
            self.gate_nets = GATE_ORDER + [net for net in self.gate_nets if net not in GATE_ORDER]

        # Give short fingers a track zone below the Activ, reached by longer columns
        self.shortest = min(island[0].finger for island in self.islands)
        needed = (len(self.diffusion_nets) - 1) * TRACK_PITCH + TRACK + 0.6
        self.zone = snap(max(0.0, needed - self.shortest))
        self.top = self.height + 0.9 + TRACK_PITCH * (max(len(self.gate_nets), 1) - 1) + TRACK / 2
        self.bottom = -0.45 - self.zone

    def diffusion_track(self, net):
        index = self.diffusion_nets.index(net)
        return (self.shortest - self.zone) / 2 + (index - (len(self.diffusion_nets) - 1) / 2) * TRACK_PITCH

    def gate_track(self, net):
        return self.height + 0.9 + TRACK_PITCH * self.gate_nets.index(net)

    def draw(self, cell, x0, y0, tie_top, spines, pitch_cell):
        """Draw at (x0, y0) and return the track levels of each net."""
        connections = {}
        x = x0
        for device, diffusions, gates, pitch in self.islands:
            width, length = device.finger, device.length
            columns = [x + EDGE + k * pitch for k in range(len(diffusions))]
            rect(cell, ACTIV, x, y0, columns[-1] + EDGE, y0 + width)
            if self.kind == "p":
                rect(cell, PSD, x - 0.18, y0 - self.zone - 0.55, columns[-1] + EDGE + 0.18, y0 + width + 0.55)

            # Draw diffusion columns and their contacts
            count = int((width - 0.14 - CONT_SIZE) / CONT_PITCH + 1e-9) + 1
            first = width / 2 - (count - 1) / 2 * CONT_PITCH
            for column, net in zip(columns, diffusions):
                for k in range(count):
                    square(cell, CONT, column, y0 + first + k * CONT_PITCH, CONT_SIZE)
                low, high = y0 + first - CONT_SIZE / 2 - 0.05, y0 + first + (count - 1) * CONT_PITCH + CONT_SIZE / 2 + 0.05
                low = min(low, y0 - self.zone)
                if net in SUPPLIES:
                    if tie_top is None:
                        raise ValueError(f"{device.name} has a {net} diffusion but no tie below its row")
                    low = tie_top - 0.3
                rect(cell, METAL[1], column - COLUMN / 2, low, column + COLUMN / 2, high)
                if net in self.diffusion_nets:
                    track = y0 + self.diffusion_track(net)
                    via(cell, 1, column, track)
                    connections.setdefault(net, []).append((track, column))

            # Contact real gates on top; tie dummy gates below to the rail column outside them
            head = max(length, HEAD) / 2
            for k, gate in enumerate(gates):
                centre = columns[k] + pitch / 2
                if gate is None:
                    outer, inner = (columns[0], columns[1]) if k == 0 else (columns[-1], columns[-2])
                    inner_net = diffusions[1] if k == 0 else diffusions[-2]
                    foot = y0 - self.zone
                    rect(cell, POLY, centre - length / 2, foot - 0.45, centre + length / 2, y0 + width + 0.18)
                    rect(cell, POLY, centre - head, foot - 0.45, centre + head, foot - 0.07)
                    square(cell, CONT, centre, foot - 0.30, CONT_SIZE)
                    if inner_net in SUPPLIES:
                        rect(cell, METAL[1], outer, foot - 0.43, inner, foot - 0.17)
                        continue
                    if self.zone > 0 and pitch / 2 - COLUMN / 2 - CONT_SIZE / 2 < 0.18:
                        raise ValueError(f"{device.name}: dummy gate strip too close to the {inner_net} column")
                    side = 1 if outer < centre else -1
                    rect(cell, METAL[1], outer, foot - 0.43, centre + side * CONT_SIZE / 2, foot - 0.17)
                    continue
                rect(cell, POLY, centre - length / 2, y0 - 0.18, centre + length / 2, y0 + width + 0.45)
                rect(cell, POLY, centre - head, y0 + width + 0.07, centre + head, y0 + width + 0.45)
                square(cell, CONT, centre, y0 + width + 0.30, CONT_SIZE)
                if gate.gate in self.local:
                    column = columns[k] if diffusions[k] == gate.gate else columns[k + 1]
                    side = 1 if column < centre else -1
                    rect(cell, METAL[1], column - COLUMN / 2, y0 + width / 2, column + COLUMN / 2, y0 + width + 0.43)
                    rect(cell, METAL[1], column, y0 + width + 0.17, centre + side * CONT_SIZE / 2, y0 + width + 0.43)
                    continue
                track = y0 + self.gate_track(gate.gate)
                top = track + 0.145
                if gate.gate in BALANCED:
                    # Run on past the track, under as many rails above as it passed below
                    top = y0 + self.gate_track(GATE_ORDER[-1]) + 0.5
                rect(cell, METAL[1], centre - COLUMN / 2, y0 + width + 0.17, centre + COLUMN / 2, top)
                via(cell, 1, centre, track)
                connections.setdefault(gate.gate, []).append((track, centre))
            x = columns[-1] + EDGE + ISLAND_GAP

        # Run rails across the cell and local tracks out to their spines
        drawn = {}
        for net, points in connections.items():
            for track in sorted({y for y, _ in points}):
                xs = [column for y, column in points if y == track]
                if net in SUPPLIES:
                    rect(cell, METAL[2], min(xs) - 0.15, track - TRACK / 2, max(xs) + 0.15, track + TRACK / 2)
                    continue
                if net in RAILS:
                    rect(cell, METAL[2], 0, track - TRACK / 2, pitch_cell, track + TRACK / 2)
                    drawn.setdefault(RAILS[net], []).append(track)
                    continue
                spine = spines[net]
                rect(cell, METAL[2], min(xs + [spine]) - 0.15, track - TRACK / 2, max(xs + [spine]) + 0.15,
                     track + TRACK / 2)
                via(cell, 2, spine, track)
                drawn.setdefault(net, []).append(track)
        return drawn


def tie(cell, y, net, pitch):
    """Substrate or well tie across the cell, with its Metal2 rail."""
    rect(cell, ACTIV, 0.3, y, pitch - 0.3, y + TIE)
    if net == "vss":
        rect(cell, PSD, 0.27, y - 0.03, pitch - 0.27, y + TIE + 0.03)
    rect(cell, METAL[1], 0.3, y + 0.1, pitch - 0.3, y + TIE - 0.1)
    count = int((pitch - 1.0) / 0.5) + 1
    start = (pitch - (count - 1) * 0.5) / 2
    for k in range(count):
        for row in (0.32, 0.68):
            square(cell, CONT, start + k * 0.5, y + row, CONT_SIZE)
    count = int((pitch - 1.2) / 0.6) + 1
    start = (pitch - (count - 1) * 0.6) / 2
    for k in range(count):
        via(cell, 1, start + k * 0.6, y + TIE / 2)
    rect(cell, METAL[2], 0, y + TIE / 2 - RAIL / 2, pitch, y + TIE / 2 + RAIL / 2)
    return y + TIE / 2


def build_pcells(resistor, path):
    width, length = resistor
    cells = {"rppd_average": ["rppd", {"w": f"{width}u", "l": f"{length}u", "b": "0"}]}
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py"), "-rd", f"cells={json.dumps(cells)}",
                    "-rd", f"out={path}"], check=True, env=environment)
    return gdstk.read_gds(str(path)).cells[0]


def main(out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    devices = read_slice(ROOT / "ip" / "preamp.sp")
    dummies = {name: device for name, device in devices.items() if device.dummy}
    devices = {name: device for name, device in devices.items() if not device.dummy}
    placed = [name for kind, value in PLAN if kind == "row" for island in value for name in island]
    if sorted(placed) != sorted(devices):
        raise ValueError(f"the floor plan places {sorted(placed)}, the slice has {sorted(devices)}")
    rows = [Row(value, devices) for kind, value in PLAN if kind == "row"]

    # Check that the schematic lists exactly the dummies drawn with a signal side
    drawn = sorted(dummy for row in rows for dummy in row.dummies)
    listed = sorted((device.other(device.bulk), device.bulk, device.model, device.finger, device.length)
                    for device in dummies.values())
    if drawn != listed:
        raise ValueError(f"the slice draws the dummies {drawn}, its schematic lists {listed}")

    width, length = resistor_size()
    resistor = build_pcells((width, length), out.parent / "pcells.gds")
    print(f"layout: {len(devices)} devices and {len(dummies)} dummies a slice, rppd w={width} l={length}")

    # Choose the pitch and spine positions
    pitch = snap(max(row.width for row in rows) + 2 * MARGIN + 0.05)
    offset = 1.0                                   # resistor right of its spine
    spread = offset + width + 2.5                  # outn spine right of outp spine
    spines = {"outp": snap(0.2 * pitch), "outn": snap(0.2 * pitch + spread)}
    wanted = ["sa", "sb", "refp", "refn", "vss", "vdda"]
    free = [snap(0.7 + k * SPINE_GAP) for k in range(int((pitch - 1.4) / SPINE_GAP) + 1)]
    free = [x for x in free if all(abs(x - taken) >= SPINE_GAP for taken in spines.values())]
    local = {net for row in rows for net in row.diffusion_nets + row.gate_nets} - set(RAILS) - set(SUPPLIES)
    if local - set(spines) - set(wanted):
        raise ValueError(f"no spine is planned for {sorted(local - set(spines) - set(wanted))}")
    for net, share in zip(wanted, (0.15, 0.85, 0.35, 0.65, 0.05, 0.95)):
        choice = min(free, key=lambda x: abs(x - share * pitch))
        spines[net] = choice
        free = [x for x in free if abs(x - choice) >= SPINE_GAP]
    print(f"layout: slice pitch {pitch} um, spines " + " ".join(f"{net}={x}" for net, x in spines.items()))

    # Stack ties, rows and the well
    library = gdstk.Library("tokavel", unit=1e-6, precision=1e-9)
    slice_cell = gdstk.Cell("preamp_slice")
    y, tie_top, ties, tracks, rows_left, well_bottom = 0.0, None, {}, {}, list(rows), None
    for kind, value in PLAN:
        if kind == "tie":
            ties.setdefault(value, []).append(tie(slice_cell, y, value, pitch))
            tie_top, y = y + TIE, y + TIE + 0.9
        elif kind == "well":
            well_bottom, y = y - 0.9 + 0.45, y - 0.9 + 0.45 + 0.4
        else:
            row = rows_left.pop(0)
            start = y - row.bottom if tie_top is not None else y + 0.5 - row.bottom
            x0 = snap((pitch - row.width) / 2)
            for net, found in row.draw(slice_cell, x0, start, tie_top, spines, pitch).items():
                tracks.setdefault(net, []).extend(found)
            tie_top, y = None, start + row.top + 0.6
    well_top = y - 0.6 + 0.4
    rect(slice_cell, NWELL, 0, well_bottom, pitch, well_top)

    # Join the ties of each supply
    for net in SUPPLIES:
        low, high = min(ties[net]), max(ties[net])
        rect(slice_cell, METAL[3], spines[net] - 0.15, low - 0.15, spines[net] + 0.15, high + 0.15)
        for level in ties[net]:
            via(slice_cell, 2, spines[net], level)

    # Place averaging resistors above the well, the n side a shifted copy of the p side
    bottom = snap(well_top + 2.0 + 0.61)
    head_low, head_high = bottom - 0.28, bottom + length + 0.28
    rise, step = 1.5, 0.8
    levels = {"outp": head_high + rise, "outn": head_high + rise + step}
    for net, lift in (("outp", 0.0), ("outn", step)):
        left = spines[net] + offset
        middle = left + width / 2
        slice_cell.add(gdstk.Reference(resistor, (snap(left), snap(bottom + lift))))
        for head in (head_low + lift, head_high + lift):
            via(slice_cell, 1, middle, head)
            rect(slice_cell, METAL[2], middle - 0.25, head - 0.15, middle + 0.25, head + 0.15)
        rect(slice_cell, METAL[2], spines[net] - 0.15, head_low + lift - 0.15, middle + 0.2, head_low + lift + 0.15)
        via(slice_cell, 2, spines[net], head_low + lift)
        via(slice_cell, 2, middle, head_high + lift)
        rect(slice_cell, METAL[3], middle - 0.15, head_high + lift - 0.15, middle + 0.15, levels[net] + 0.15)
        via(slice_cell, 2, middle, levels[net])
        rect(slice_cell, METAL[2], middle - 0.15, levels[net] - 0.15, pitch + spines[net] + 0.15, levels[net] + 0.15)
        via(slice_cell, 2, pitch + spines[net], levels[net])
        tracks.setdefault(net, []).append(levels[net])

    # Run signal spines between their tracks, tap spines over the whole bus
    bus = [snap(0.3 + k * BUS_PITCH) for k in range(len(generate.TAPS))]
    for net in sorted(local):
        levels_of = tracks[net] + (bus if net.startswith("ref") else [])
        rect(slice_cell, METAL[3], spines[net] - 0.15, min(levels_of) - 0.15, spines[net] + 0.15,
             max(levels_of) + 0.15)
    for level in bus:
        rect(slice_cell, METAL[4], 0, level - BUS / 2, pitch, level + BUS / 2)

    # Place slices in one orientation at one pitch
    top = gdstk.Cell("preamp_array")
    count = len(generate.SLICES)
    for index, k in enumerate(generate.SLICES):
        top.add(gdstk.Reference(slice_cell, (snap(index * pitch), 0)))
        for net, tap in (("refp", k + 4), ("refn", 36 - k)):
            via(top, 3, index * pitch + spines[net], bus[tap - 1])
        top.add(gdstk.Label(f"prep_{generate.tag(k)}", (snap(index * pitch + spines["outp"]), snap(head_low + 1.0)),
                            layer=METAL[3][0], texttype=LABEL))
        top.add(gdstk.Label(f"pren_{generate.tag(k)}", (snap(index * pitch + spines["outn"]), snap(head_low + 1.0)),
                            layer=METAL[3][0], texttype=LABEL))

    # Chain the closing path's further unit resistors right of the last slice, outp's chain left of
    # outn's: top head to the level track, then bottom to bottom and top to top, ending on a bottom head
    extra = generate.PREAMP_CLOSING - 1
    chain_pitch = width + 2.5
    block = snap(count * pitch + spines["outn"] + 2.0)
    ends = {}
    for index, (net, lift) in enumerate((("outp", 0.0), ("outn", step))):
        start_x = count * pitch + spines[net]
        square(top, METAL[3], start_x, levels[net], 0.4)  # covers slice 35's Via2, at the minimum Metal3 area
        middles = [snap(block + (index * extra + j) * chain_pitch + width / 2) for j in range(extra)]
        for middle in middles:
            top.add(gdstk.Reference(resistor, (snap(middle - width / 2), snap(bottom + lift))))
            for head in (head_low + lift, head_high + lift):
                via(top, 1, middle, head)
                rect(top, METAL[2], middle - 0.25, head - 0.15, middle + 0.25, head + 0.15)
        if extra:
            rect(top, METAL[2], start_x - 0.15, levels[net] - 0.15, middles[0] + 0.15, levels[net] + 0.15)
            via(top, 2, middles[0], levels[net])
            via(top, 2, middles[0], head_high + lift)
            rect(top, METAL[3], middles[0] - 0.15, head_high + lift - 0.15, middles[0] + 0.15, levels[net] + 0.15)
            for j in range(extra - 1):
                head = (head_low if j % 2 == 0 else head_high) + lift
                rect(top, METAL[2], middles[j] - 0.15, head - 0.15, middles[j + 1] + 0.15, head + 0.15)
            end_level = (head_low if extra % 2 == 1 else head_high) + lift
            via(top, 2, middles[-1], end_level)
            ends[net] = (middles[-1], end_level)
        else:
            ends[net] = (start_x, levels[net])
    right = snap(block + 2 * extra * chain_pitch + 1.0)
    print(f"layout: closing path of {generate.PREAMP_CLOSING} unit resistors a side, {right - count * pitch:.1f} um "
          "right of the last slice")

    # Add dummy resistors at both row ends, tied to vss
    vss_rail = min(ties["vss"])
    rect(top, METAL[2], -pitch, vss_rail - RAIL / 2, right + pitch, vss_rail + RAIL / 2)
    for origin in (-pitch, right - spines["outp"] - offset + 1.5):
        for net, lift in (("outp", 0.0), ("outn", step)):
            left = origin + spines[net] + offset
            middle = left + width / 2
            top.add(gdstk.Reference(resistor, (snap(left), snap(bottom + lift))))
            for head in (head_low + lift, head_high + lift):
                via(top, 1, middle, head)
                rect(top, METAL[2], middle - 0.25, head - 0.15, middle + 0.25, head + 0.15)
                via(top, 2, middle, head)
            rect(top, METAL[3], middle - 0.15, vss_rail - 0.15, middle + 0.15, head_high + lift + 0.15)
            via(top, 2, middle, vss_rail)

    # Close the ring crossed, with wires of equal length; outn's track sets the height and outp's
    # is placed so that both wires are equally long
    other = {"outp": "outn", "outn": "outp"}
    track = {"outn": levels["outn"] + 2.0}

    def wire(net, height):
        start_x, start_level = ends[net]
        return (height - start_level) + (start_x - spines[other[net]]) + (height - levels[other[net]])

    target = wire("outn", track["outn"])
    start_x, start_level = ends["outp"]
    track["outp"] = snap((target - (start_x - spines["outn"]) + start_level + levels["outn"]) / 2)
    if abs(track["outp"] - track["outn"]) < CLOSING + 0.5:
        raise AssertionError(f"closing tracks too close: {track}")
    lengths = {}
    for net in SIDES:
        start_x, start_level = ends[net]
        end_x, end_level = spines[other[net]], levels[other[net]]
        half = CLOSING / 2
        rect(top, METAL[3], start_x - half, start_level - 0.15, start_x + half, track[net] + half)
        rect(top, METAL[4], end_x - half, track[net] - half, start_x + half, track[net] + half)
        rect(top, METAL[3], end_x - half, end_level - 0.15, end_x + half, track[net] + half)
        for x in (start_x, end_x):
            for dx in (-0.25, 0.25):
                for dy in (-0.25, 0.25):
                    via(top, 3, x + dx, track[net] + dy)
        lengths[net] = wire(net, track[net])
    if abs(lengths["outp"] - lengths["outn"]) > 0.01:
        raise AssertionError(f"closing wires differ: {lengths}")
    print(f"layout: closing wires {lengths['outp']:.2f} um each")

    # Label every port, rails at the left end
    for net, levels_of in tracks.items():
        if net in RAILS.values():
            top.add(gdstk.Label(net, (0.5, snap(levels_of[0])), layer=METAL[2][0], texttype=LABEL))
    for net in SUPPLIES:
        top.add(gdstk.Label(net, (0.5, snap(min(ties[net]))), layer=METAL[2][0], texttype=LABEL))
    for tap, level in zip(generate.TAPS, bus):
        top.add(gdstk.Label(f"tap{tap}", (0.5, level), layer=METAL[4][0], texttype=LABEL))

    library.add(top, slice_cell, resistor)
    library.write_gds(str(out))
    box = top.bounding_box()
    print(f"layout: wrote {out}, {box[1][0] - box[0][0]:.1f} um by {box[1][1] - box[0][1]:.1f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "preamp_array.gds")
