#!/usr/bin/env python3
# Binding-path headroom check

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import gmid  # noqa: E402
import lookup  # noqa: E402

CORNER = "ss_cold"
SUPPLY = kit.CORNERS[CORNER]["vdd"]
PLANNED_TOTAL = 1.03
SWING_TOP = 0.2 * 10 ** (0.5 / 20)
SWING_BOTTOM = 0.19
INPUT_COMMON_MODE = 0.20
FOLLOWER_PLAN = {"tt": 0.65, "ss_cold": 0.72, "ff_hot": 0.54}


def stack_items():
    source = lookup.vdsat_at("pmos", 0.5, CORNER, 20, vds=0.3)
    pair = lookup.vgs_at("nmos", 0.5, CORNER, 15)
    tail = lookup.vdsat_at("nmos", 0.5, CORNER, 20, vds=0.3)
    return [
        ("follower source |Vds| (pMOS L 0.5, Vdsat at gm/ID 20)", 0.12, source),
        ("input swing above common mode (+0.5 dBFS)", 0.21, SWING_TOP),
        ("preamp common-mode range below common mode (plan)", 0.19, SWING_BOTTOM),
        ("preamp pair Vgs (nMOS L 0.5, gm/ID 15)", 0.41, pair),
        ("tail Vds (nMOS L 0.5, Vdsat at gm/ID 20)", 0.10, tail),
    ]


def report():
    lines = [f"Headroom stack at {CORNER} ({SUPPLY} V), values in V", ""]
    row = "{:<56} {:>8} {:>12} {:>8}"
    lines.append(row.format("item", "planned", "from tables", "margin"))
    items = stack_items()
    for name, planned, found in items:
        lines.append(row.format(name, f"{planned:.3f}", f"{found:.3f}", f"{planned - found:+.3f}"))
    total = sum(found for _, _, found in items)
    lines.append(row.format("stack total", f"{PLANNED_TOTAL:.3f}", f"{total:.3f}",
                            f"{PLANNED_TOTAL - total:+.3f}"))
    spare = SUPPLY - total
    verdict = "fits" if spare >= 0 else "does NOT fit"
    lines += ["", f"The stack {verdict} in the {SUPPLY} V supply at {CORNER}: "
              f"{total:.3f} V needed, {spare * 1000:+.0f} mV spare "
              f"({(SUPPLY - PLANNED_TOTAL) * 1000:+.0f} mV planned)."]

    # List the other allowed lengths for the pair and the tail
    pair_short = lookup.vgs_at("nmos", 0.3, CORNER, 15)
    tail_long = lookup.vdsat_at("nmos", 1.0, CORNER, 20, vds=0.3)
    lines += ["", f"Alternatives at {CORNER}: pair Vgs {pair_short:.3f} V with L 0.3, "
              f"tail Vdsat {tail_long:.3f} V with L 1.0."]

    # Place the common mode from the follower and check both ends
    lines += ["", "Follower output common mode (input common mode 0.20 V plus pMOS |Vgs|, L 0.5)", ""]
    row = "{:<10} {:>8} {:>14} {:>14} {:>10}"
    lines.append(row.format("corner", "planned", "gm/ID 15", "gm/ID 20", "VDD"))
    for corner, planned in FOLLOWER_PLAN.items():
        level = [INPUT_COMMON_MODE + lookup.vgs_at("pmos", 0.5, corner, ratio) for ratio in (15, 20)]
        lines.append(row.format(corner, f"{planned:.3f}", f"{level[0]:.3f}", f"{level[1]:.3f}",
                                f"{kit.CORNERS[corner]['vdd']:.2f}"))

    source, top, bottom, pair, tail = (found for _, _, found in items)
    lines += ["", f"Common-mode placement at {CORNER} (follower pMOS at gm/ID 15 and 20)", ""]
    row = "{:<10} {:>8} {:>14} {:>14}"
    lines.append(row.format("gm/ID", "CM", "top margin", "bottom margin"))
    for ratio in (15, 20):
        level = INPUT_COMMON_MODE + lookup.vgs_at("pmos", 0.5, CORNER, ratio)
        upper = SUPPLY - source - (level + top)
        lower = (level - bottom) - (pair + tail)
        lines.append(row.format(ratio, f"{level:.3f}", f"{upper * 1000:+.0f} mV",
                                f"{lower * 1000:+.0f} mV"))

    lines += ["", "nMOS Vgs at gm/ID 15, L 0.13 against L 0.5", ""]
    row = "{:<10} {:>8} {:>8} {:>8} {:>8}"
    lines.append(row.format("corner", "L 0.13", "L 0.3", "L 0.5", "gap"))
    for corner in kit.CORNERS:
        short, medium, long = (lookup.vgs_at("nmos", length, corner, 15) for length in (0.13, 0.3, 0.5))
        lines.append(row.format(corner, f"{short:.3f}", f"{medium:.3f}", f"{long:.3f}",
                                f"{short - long:+.3f}"))
    finger = gmid.WIDTH_UM / gmid.FINGERS
    lines += ["", f"Tables hold {gmid.FINGERS} fingers of {finger:g} um and VSB = 0, so the pair's "
              "body effect at the tail voltage is not included."]
    return lines, spare


def main():
    lines, spare = report()
    text = "\n".join(lines) + "\n"
    print(text, end="")
    path = kit.TABLES / "headroom.txt"
    path.write_text(kit.header("sizing/headroom.py", []) + "\n" + text)
    print(f"headroom: wrote {path.name}")
    return 0 if spare >= 0 else 2


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.KitError, lookup.TableError) as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        sys.exit(1)
