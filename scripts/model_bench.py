#!/usr/bin/env python3
"""Tokavel model bench"""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tokavel.measure import Post, read_table
from tokavel.model import (ARRAY_SLICES, COMP1_SCALE, COMP2_SCALE, INJECTED_CURRENT,
                           INJECTED_VOLTAGE, INPUT_STEP, averaging_weights, clock_timing, slew_rate,
                           comp1_gain, comp2_offsets, held_levels, injection_plan, loaded_share,
                           matched_copy,
                           convert, model_thresholds, network_kernels,
                           slice_offsets, sv_parameters, tag, track_constants)
from tokavel.noise import HOLD_CAPACITANCE, noise_figures
from tokavel.tables import MeasureError
from tokavel.thresholds import SLICES

VCM = 0.21
VSPAN = 0.491
PERIOD = 2.5e-9
TRACK_FREQUENCY = 100e6
LEVELS = np.linspace(-0.24, 0.24, 9)
HIGH_SINE = {"fin": 190.625e6, "amplitude": 0.37762}
LOW_SINE = {"fin": 9.375e6, "amplitude": 0.42371}
COMP1_STEP = 2e-4
STEP_TIME = 0.3e-9
# Held differential input of the copy loaded by the arrays
LOADED_INPUT = 0.3

# Held-signal load per side: the array's input at 100 MHz, 877 fF from an ac run of the network
# deck at tt with the extracted array, and the converter benches' 120 fF of bus. It is a constant
# because that ac run costs a second operating point of the whole array.
TRACK_LOAD = 997e-15

# Clock phase loads: the gates each phase drives, at the 12.2 fF of an 8 um by 0.13 um switch and
# the 18.6 fF of a StrongARM's clock pin (ac runs of one cell at mid-swing, tt), plus the top
# level's 60 fF of wire
PHASE_LOADS = {
    "trk": 364e-15,      # two 80 um switches
    "trkb": 242e-15,     # two 40 um dummies
    "rstb": 1.49e-12,    # 39 pMOS resets of 24 um
    "rst": 3.63e-12,     # 39 nMOS resets of 60 um
    "c1trk": 536e-15,    # 39 steering switches of 8 um
    "c1ltch": 536e-15,
    "c1eqb": 774e-15,    # 39 equalisers of 12 um
    "c2clk": 637e-15,    # 31 StrongARMs
    "encclk": 10e-15,    # the encoder's clock buffer
}

HEAD = """{title}
.include {header}
.include {netlist}
.param vcm={vcm} vspan={vspan} rref=2
.option reltol={reltol:g} rshunt=1e12{solver}
"""

SUPPLIES = """
* supplies, bias and ladder
vdda vdda 0 {vdd}
vss vss 0 0
vbsup bsup 0 {vdd}
ibias bsup vbn 100u
.include {root}/benches/reference.inc
xbias vbn tap20 vbp vbpre vbpc vdda vss bias
xlad vrt vrb """ + " ".join(f"tap{j}" for j in range(1, 40)) + """ vss ladder
"""

TRACK_CLOCKS = """
* clock held in track
vtrk trk 0 {vdd}
vtrkb trkb 0 0
vrstb rstb 0 {vdd}
vrst rst 0 0
vc1trk c1trk 0 {vdd}
vc1ltch c1ltch 0 0
vc1eqb c1eqb 0 {vdd}
"""

CLOCK = ("* clock from high, through 50 ohm\n"
         f"vclk clksrc 0 pulse({{vdd}} 0 {PERIOD / 2:g} 50p 50p {PERIOD / 2 - 50e-12:g} {PERIOD:g})\n"
         "rclk clksrc clk 50\n"
         "xclk clk trk trkb rstb rst c1trk c1ltch c1eqb c2clk encclk vdda vss clkgen\n"
         + "".join(f"cl{phase} {phase} vss {load:g}\n" for phase, load in PHASE_LOADS.items()))

CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def taps(k):
    return f"tap{k + 4}", f"tap{36 - k}"


def continued(words, first):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) > 96:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def array_nodes(prefix_p, prefix_n):
    words = []
    for k in ARRAY_SLICES:
        words += [f"{prefix_p}_{tag(k)}", f"{prefix_n}_{tag(k)}"]
    return words


def single_value(path, name):
    """The one value of a column in a one-row wrdata file."""
    try:
        lines = Path(path).read_text().split("\n")
        names = lines[0].split()
        values = [float(word) for word in lines[1].split()]
    except (OSError, IndexError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read one row ({error})") from None
    if name not in names or len(values) != len(names):
        raise MeasureError(f"{path}: no single value of '{name}'")
    return values[names.index(name)]


class Bench:
    def __init__(self, post):
        self.post = post
        self.folder = post.run_folder()
        self.header = self._environment("SIGNOFF_HEADER")
        self.netlist = self._environment("SIGNOFF_NETLIST")
        self.vdd = post.parameter("SIGNOFF_VDD", None)
        if self.vdd is None:
            raise MeasureError("SIGNOFF_VDD is not set")
        self.seed = int(post.parameter("SIGNOFF_SEED", 0))

    def _environment(self, name):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise MeasureError(f"{name} does not name a file")
        return value

    def head(self, title, solver="", reltol=1e-4):
        return HEAD.format(title=title, header=self.header, netlist=self.netlist, vcm=VCM,
                           vspan=VSPAN, solver=solver, reltol=reltol)

    def fill(self, text, **values):
        return text.format(vdd=self.vdd, root=ROOT, **values)

    def run(self, name, body, outputs, sparse=False, reltol=1e-4):
        """Run one deck, again with the Sparse solver if KLU loses the operating point."""
        for solver in ([" sparse"] if sparse else ["", " sparse"]):
            for output in outputs:
                (self.folder / output).unlink(missing_ok=True)
            deck = self.folder / f"{name}.sp"
            deck.write_text(self.head(f"* Tokavel model, {name}", solver, reltol) + body)
            log = self.folder / f"{name}.log"
            start = time.monotonic()
            with open(log, "w") as handle:
                result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                        stdout=handle, stderr=subprocess.STDOUT, timeout=600)
            missing = [o for o in outputs if not (self.folder / o).is_file()]
            if result.returncode == 0 and not missing:
                self.post.progress(f"{name} ran in {time.monotonic() - start:.1f} s")
                return
            self.post.progress(f"{name} failed with{solver or ' KLU'} (exit "
                               f"{result.returncode}, missing {' '.join(missing) or 'nothing'})")
        raise MeasureError(f"{name}: ngspice failed with both solvers, see {log}")

    # Averaging networks at slice 16's balance
    def network(self):
        plan = injection_plan()
        last = plan["input"]
        lines = [self.fill(SUPPLIES), self.fill(TRACK_CLOCKS)]

        lines.append("* held input about the replica's level, a step at the last point")
        lines.append("vidx idx 0 0")
        lines.append(f"bthp thpd 0 v = v(refmid) + (v(idx) > {last - 0.5} ? {INPUT_STEP / 2} : 0)")
        lines.append(f"bthn thnd 0 v = v(refmid) - (v(idx) > {last - 0.5} ? {INPUT_STEP / 2} : 0)")
        lines.append("vthp thpd thp 0")
        lines.append("vthn thnd thn 0")

        lines.append("\n* currents into the preamplifier outputs, one a point")
        for k, index in plan["preamp"].items():
            lines.append(f"bi{tag(k)} pren_{tag(k)} prep_{tag(k)} "
                         f"i = (abs(v(idx) - {index}) < 0.5 ? {INJECTED_CURRENT} : 0)")
        lines.append("\n* offsets in series with the first-comparator inputs, one a point")
        for k, index in plan["comp1"].items():
            lines.append(f"bq{tag(k)} qp_{tag(k)} prep_{tag(k)} "
                         f"v = (abs(v(idx) - {index}) < 0.5 ? {INJECTED_VOLTAGE} : 0)")

        lines.append("\n* arrays")
        words = ["thp", "thn"] + [f"tap{j}" for j in range(1, 40)] + array_nodes("prep", "pren")
        words += ["rstb", "rst", "vbn", "vbpre", "vdda", "vss", "preamp_array"]
        lines.append(continued(words, "xpre"))
        inputs = []
        for k in ARRAY_SLICES:
            positive = f"qp_{tag(k)}" if k in plan["comp1"] else f"prep_{tag(k)}"
            inputs += [positive, f"pren_{tag(k)}"]
        words = inputs + array_nodes("c1p", "c1n")
        words += ["c1trk", "c1ltch", "c1eqb", "vbn", "vbpc", "vdda", "vss", "comp1_array"]
        lines.append(f".include {ROOT}/ip/comp1_array.sp")
        lines.append(continued(words, "xc1"))

        control = [CONTROL, f"dc vidx 0 {last} 1", "let idx = v(idx)",
                   "let o16 = v(c1p_16) - v(c1n_16)", "let p16 = v(prep_16) - v(pren_16)"]
        names = ["idx", "o16", "p16"]
        for j in range(1, 40):
            control.append(f"let t{j} = v(tap{j})")
            names.append(f"t{j}")
        control.append("let level = v(refmid)")
        names.append("level")
        control.append(continued(names, "wrdata network.txt"))
        control += ["echo network: done", ".endc", ".end", ""]
        self.run("network", "\n".join(lines) + "\n".join(control), ["network.txt"])
        return read_table(self.folder / "network.txt", ["idx", "o16", "level"])

    # Unaveraged slices, one coarse sweep
    def slices(self):
        lines = [self.fill(SUPPLIES), self.fill(TRACK_CLOCKS)]
        lines.append("* held input about the replica's level")
        lines.append("vd vd 0 0")
        lines.append("ethp thp refmid vd 0 0.5")
        lines.append("ethn thn refmid vd 0 -0.5")
        lines.append("\n* preamplifiers with their outputs shorted through ammeters")
        for k in ARRAY_SLICES:
            name = tag(k)
            refp, refn = taps(k)
            lines.append(f"xp{name} thp thn {refp} {refn} op{name} on{name} rstb rst vbn vbpre "
                         "vdda vss preamp")
            lines.append(f"vs{name} op{name} on{name} 0")
        lines.append("\n* first comparators at the preamplifiers' level")
        lines.append("ecm cm1 0 op16 0 1")
        for k in ARRAY_SLICES:
            name = tag(k)
            lines.append(f"ec{name}p cp{name} cm1 vd 0 {COMP1_SCALE / 2}")
            lines.append(f"ec{name}n cn{name} cm1 vd 0 {-COMP1_SCALE / 2}")
            lines.append(f"xc{name} cp{name} cn{name} kp{name} kn{name} c1trk c1ltch c1eqb vbn "
                         "vbpc vdda vss comp1")

        control = [CONTROL, "dc vd -0.5 0.5 0.01", "let vd = v(vd)"]
        names = ["vd"]
        for k in ARRAY_SLICES:
            name = tag(k)
            refp, refn = taps(k)
            control += [f"let i{name} = i(vs{name})", f"let c{name} = v(kp{name}) - v(kn{name})",
                        f"let r{name} = v({refp}) - v({refn})"]
            names += [f"i{name}", f"c{name}", f"r{name}"]
        control.append("let level = (v(kp16) + v(kn16)) / 2")
        names.append("level")
        control.append(continued(names, "wrdata slices.txt"))
        control += ["echo slices: done", ".endc", ".end", ""]
        self.run("slices", "\n".join(lines) + "\n".join(control), ["slices.txt"])
        return read_table(self.folder / "slices.txt", ["vd", "level"])

    # StrongARM input pairs at the start of evaluation
    def comp2(self, level):
        # The clock is high and each inner node is held at half the supply from outside, so the
        # pair's drain currents balance at its own offset whatever the latch above it does
        lines = ["\n* supplies and inputs", self.fill("vdda vdda 0 {vdd}"), "vss vss 0 0",
                 self.fill("vclk clk 0 {vdd}"), f"vinner inner 0 {0.5 * self.vdd:.4f}",
                 f"vcm cm2 0 {level:.6f}", "vd vd 0 0"]
        for k in range(1, SLICES + 1):
            lines.append(f"ep{k} p{k} cm2 vd 0 {COMP2_SCALE / 2}")
            lines.append(f"en{k} n{k} cm2 vd 0 {-COMP2_SCALE / 2}")
            lines.append(f"xs{k} p{k} n{k} q{k} qb{k} clk vdda vss comp2")
            lines.append(f"vx{k} xs{k}.x inner 0")
            lines.append(f"vy{k} xs{k}.y inner 0")

        control = [CONTROL, "save v(vd)"]
        names = ["vd"]
        for k in range(1, SLICES + 1):
            control.append(f"save @n.xs{k}.xi1.nsg13_lv_nmos[ids] @n.xs{k}.xi2.nsg13_lv_nmos[ids]")
        control += ["dc vd -0.5 0.5 0.01", "let vd = v(vd)"]
        for k in range(1, SLICES + 1):
            control.append(f"let s{k} = @n.xs{k}.xi1.nsg13_lv_nmos[ids] - "
                           f"@n.xs{k}.xi2.nsg13_lv_nmos[ids]")
            names.append(f"s{k}")
        control.append(continued(names, "wrdata comp2.txt"))
        control += ["echo comp2: done", ".endc", ".end", ""]
        self.run("comp2", "\n".join(lines) + "\n".join(control), ["comp2.txt"])
        return read_table(self.folder / "comp2.txt", ["vd"])

    # Track-and-hold copies, clock generator and first-comparator gain
    def track(self, level):
        lines = [self.fill(SUPPLIES), CLOCK.format(vdd=self.vdd)]

        lines.append("\n* copies at single-ended levels, clocked through buffers")
        lines.append("ebtrk btrk 0 trk 0 1")
        lines.append("ebtrkb btrkb 0 trkb 0 1")
        for j, x in enumerate(LEVELS):
            lines.append(f"vin{j} in{j} 0 dc {VCM + x:.6f} ac 1")
            lines.append(f"rin{j} in{j} vi{j} 50")
            lines.append(f"xth{j} vi{j} ho{j} btrk btrkb vbp vdda vss th")
            lines.append(f"cho{j} ho{j} vss {TRACK_LOAD:g}")

        lines.append("\n* full-scale steps in track, up and down, for the follower's slew")
        low, high = VCM + LEVELS[0], VCM + LEVELS[-1]
        for name, first, second in (("up", low, high), ("down", high, low)):
            lines.append(f"vs{name} s{name} 0 pulse({first:.6f} {second:.6f} {STEP_TIME:g} 10p "
                         f"10p 10n 20n)")
            lines.append(f"rs{name} s{name} si{name} 50")
            lines.append(f"xts{name} si{name} so{name} btrk btrkb vbp vdda vss th")
            lines.append(f"cso{name} so{name} vss {TRACK_LOAD:g}")

        # Mismatch off in these two, or a sample's offset of a few mV would swamp the step
        lines.append("\n* first comparators at +/- the step, each loaded by a StrongARM")
        lines.append(matched_copy(Path(self.netlist).read_text(), "comp1"))
        lines.append(f"vcm1 cm1 0 {level:.6f}")
        for name, sign in (("a", 1), ("b", -1)):
            lines.append(f"vg{name}p g{name}p cm1 {sign * COMP1_STEP / 2:g}")
            lines.append(f"vg{name}n g{name}n cm1 {-sign * COMP1_STEP / 2:g}")
            lines.append(f"xg{name} g{name}p g{name}n k{name}p k{name}n c1trk c1ltch c1eqb vbn "
                         "vbpc vdda vss comp1_matched")
            lines.append(f"xs{name} k{name}p k{name}n q{name} qb{name} c2clk vdda vss comp2")

        control = [CONTROL, f"ac lin 1 {TRACK_FREQUENCY:g} {TRACK_FREQUENCY:g}"]
        names = []
        for j in range(len(LEVELS)):
            control += [f"let re{j} = real(v(xth{j}.hold))", f"let im{j} = imag(v(xth{j}.hold))",
                        f"let fr{j} = real(v(ho{j}) / v(xth{j}.hold))",
                        f"let fi{j} = imag(v(ho{j}) / v(xth{j}.hold))"]
            names += [f"re{j}", f"im{j}", f"fr{j}", f"fi{j}"]
        control.append(continued(names, "wrdata track_ac.txt"))
        control += ["tran 10p 5.7n", "let clk = v(clk)", "let trk = v(trk)",
                    "let c1ltch = v(c1ltch)", "let c2clk = v(c2clk)",
                    "let ga = v(kap) - v(kan)", "let gb = v(kbp) - v(kbn)",
                    "let up = v(soup)", "let down = v(sodown)"]
        names = ["clk", "trk", "c1ltch", "c2clk", "ga", "gb", "up", "down"]
        for j in range(len(LEVELS)):
            control.append(f"let h{j} = v(ho{j})")
            names.append(f"h{j}")
        control.append(continued(names, "wrdata track.txt"))
        control += ["echo track: done", ".endc", ".end", ""]
        self.run("track", "\n".join(lines) + "\n".join(control), ["track_ac.txt", "track.txt"])
        path = self.folder / "track_ac.txt"
        hold = [complex(single_value(path, f"re{j}"), single_value(path, f"im{j}"))
                for j in range(len(LEVELS))]
        follower = [complex(single_value(path, f"fr{j}"), single_value(path, f"fi{j}"))
                    for j in range(len(LEVELS))]
        return (hold, follower,
                read_table(self.folder / "track.txt", ["clk", "trk", "c1ltch", "c2clk"]))

    # A held pair with the averaged arrays as its load, over two periods
    def load(self):
        lines = [self.fill(SUPPLIES), CLOCK.format(vdd=self.vdd)]
        lines.append("ebtrk btrk 0 trk 0 1")
        lines.append("ebtrkb btrkb 0 trkb 0 1")
        lines.append("\n* the pair at +LOADED_INPUT, its arrays clocked through buffers")
        for phase in ("rstb", "rst", "c1trk", "c1ltch", "c1eqb"):
            lines.append(f"eb{phase} b{phase} 0 {phase} 0 1")
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"vl{side} l{side} 0 dc {VCM + sign * LOADED_INPUT / 2:.6f}")
            lines.append(f"rl{side} l{side} li{side} 50")
            lines.append(f"xthl{side} li{side} lth{side} btrk btrkb vbp vdda vss th")
            lines.append(f"cwl{side} lth{side} vss 120f")
        words = ["lthp", "lthn"] + [f"tap{j}" for j in range(1, 40)] + array_nodes("lp", "ln")
        words += ["brstb", "brst", "vbn", "vbpre", "vdda", "vss", "preamp_array"]
        lines.append(continued(words, "xlpre"))
        lines.append(f".include {ROOT}/ip/comp1_array.sp")
        words = array_nodes("lp", "ln") + array_nodes("lcp", "lcn")
        words += ["bc1trk", "bc1ltch", "bc1eqb", "vbn", "vbpc", "vdda", "vss", "comp1_array"]
        lines.append(continued(words, "xlc1"))

        # Its held difference is a large signal, so a looser tolerance costs nothing in it
        control = [CONTROL, "tran 20p 5.7n", "let c1ltch = v(c1ltch)",
                   "let loaded = v(lthp) - v(lthn)", "wrdata load.txt c1ltch loaded",
                   "echo load: done", ".endc", ".end", ""]
        self.run("load", "\n".join(lines) + "\n".join(control), ["load.txt"], reltol=1e-3)
        return read_table(self.folder / "load.txt", ["c1ltch", "loaded"])

    # Noise of one unaveraged chain, from .noise with the Sparse solver
    def noise(self):
        lines = [self.fill(SUPPLIES), self.fill(TRACK_CLOCKS)]
        lines += ["* differential input through 50 ohm", "vd vd 0 dc 0 ac 1",
                  f"vcm cm 0 {VCM}", "ep srcp cm vd 0 0.5", "en srcn cm vd 0 -0.5",
                  "rsp srcp vinp 50", "rsn srcn vinn 50",
                  "xthp vinp thp trk trkb vbp vdda vss th",
                  "xthn vinn thn trk trkb vbp vdda vss th",
                  f"cthp thp vss {TRACK_LOAD:g}",
                  f"cthn thn vss {TRACK_LOAD:g}",
                  "xp thp thn tap20 tap20 op on rstb rst vbn vbpre vdda vss preamp",
                  "xc op on kp kn c1trk c1ltch c1eqb vbn vbpc vdda vss comp1"]
        control = [CONTROL, "ac dec 10 1e3 1e11", "let gain = abs(v(kp) - v(kn))",
                   "wrdata noise_gain.txt gain", "noise v(kp, kn) vd dec 10 1e3 1e11",
                   "setplot noise1", "wrdata noise_density.txt onoise_spectrum",
                   "echo noise: done", ".endc", ".end", ""]
        self.run("noise", "\n".join(lines) + "\n".join(control),
                 ["noise_gain.txt", "noise_density.txt"], sparse=True)
        gain = read_table(self.folder / "noise_gain.txt", ["gain"])
        density = read_table(self.folder / "noise_density.txt", ["onoise_spectrum"])
        return gain, density


def parameters_from_runs(bench):
    post = bench.post

    # Build thresholds from slice offsets and averaging weights
    network = bench.network()
    kernels = network_kernels(network)
    slices = bench.slices()
    offsets = slice_offsets(slices)
    weights = averaging_weights(kernels, offsets["transconductance"])
    post.progress(f"input gain {kernels['input_gain']:.2f} V/V at slice 16's first comparator, "
                  f"preamplifier weights sum to {weights['preamp_sum']:.3f}, preamplifier gain "
                  f"{weights['preamp_gain']:.2f}")
    row = network
    references = {}
    for k in range(1, SLICES + 1):
        refp, refn = taps(k)
        references[k] = float(row[f"t{refp[3:]}"][0] - row[f"t{refn[3:]}"][0])

    # Refer the StrongARM offsets through the gain in front of them
    comp1_level = float(np.interp(0.0, slices["vd"], slices["level"]))
    comp2_table = bench.comp2(comp1_level)
    comp2 = comp2_offsets(comp2_table, range(1, SLICES + 1))
    ac, follower, tran = bench.track(float(np.interp(0.0, slices["vd"], slices["level"])))
    timing = clock_timing(tran.scale, tran["trk"], tran["c1ltch"], tran["c2clk"], bench.vdd,
                          PERIOD / 2)
    gain = comp1_gain(tran.scale, tran["ga"], tran["gb"], timing["strobe"], COMP1_STEP)
    front = gain / weights["preamp_gain"]
    comp2_referred = {k: v / front for k, v in comp2.items()}
    thresholds = model_thresholds(references, offsets, weights, comp2_referred)
    post.progress(f"first comparator gain {gain:.0f} at c2clk, StrongARM offsets "
                  f"{np.std(list(comp2.values())) * 1e3:.2f} mV sigma, "
                  f"{np.std(list(comp2_referred.values())) * 1e6:.2f} uV at the input")

    # Take the track response and the held transfer
    tau = track_constants(TRACK_FREQUENCY, [z.real for z in ac], [z.imag for z in ac])
    follow = track_constants(TRACK_FREQUENCY, [z.real for z in follower],
                             [z.imag for z in follower])
    # Each step copy heads for the level that the other starts from
    high = float(np.interp(STEP_TIME, tran.scale, tran["down"]))
    low = float(np.interp(STEP_TIME, tran.scale, tran["up"]))
    slew_up = slew_rate(tran.scale, tran["up"], STEP_TIME, high)
    slew_down = slew_rate(tran.scale, tran["down"], STEP_TIME, low)
    held = held_levels(tran.scale, [tran[f"h{j}"] for j in range(len(LEVELS))],
                       timing["latch"])

    # Take the share of the held difference left at the second latch with the arrays as load
    copies = [tran[f"h{j}"] for j in range(len(LEVELS))]
    loaded = bench.load()
    hold_share = loaded_share(tran.scale, tran["c1ltch"], bench.vdd, timing["latch"],
                              np.interp(tran.scale, loaded.scale, loaded["loaded"]), LEVELS,
                              copies, LOADED_INPUT)
    post.progress(f"with the arrays as load the held difference keeps {hold_share:.4f} of the "
                  f"unloaded copies' at the second latch")
    post.progress(f"trk falls {timing['trk_delay'] * 1e12:.0f} ps after clk, c2clk rises "
                  f"{timing['c2clk_delay'] * 1e12:.0f} ps after it, track time constant "
                  f"{tau.min() * 1e12:.0f} to {tau.max() * 1e12:.0f} ps, follower "
                  f"{follow.min() * 1e12:.0f} to {follow.max() * 1e12:.0f} ps, slewing "
                  f"{slew_up * 1e-9:.2f} V/ns up and {slew_down * 1e-9:.2f} V/ns down")

    # Estimate the noise from .noise
    gain_table, density = bench.noise()
    noise = noise_figures(gain_table.scale, gain_table["gain"], density.scale,
                          density["onoise_spectrum"], post.temperature_kelvin(),
                          HOLD_CAPACITANCE)
    post.progress(f"noise estimate {noise['input_noise_uv']:.0f} uV at the input, of which "
                  f"kT/C {noise['ktc_noise_uv']:.0f} uV")

    parameters = {"levels": LEVELS, "vcm": VCM, "trk_delay": timing["trk_delay"],
                  "latch_delay": timing["latch_delay"], "track_delay": timing["track_delay"],
                  "c2clk_delay": timing["c2clk_delay"], "noise": noise["input_noise_uv"] * 1e-6,
                  "slew_up": slew_up, "slew_down": slew_down, "hold_share": hold_share,
                  "seed": 1 + bench.seed,
                  "tau": tau, "follow": follow, "held": held, "thresholds": thresholds}
    figures = {"input_gain": kernels["input_gain"], "preamp_gain": weights["preamp_gain"],
               "weight_sum": weights["preamp_sum"], "comp1_gain": gain,
               "track_tau_ps": float(tau.max() * 1e12), "follow_tau_ps": float(follow.max() * 1e12),
               "slew_up_v_per_ns": slew_up * 1e-9, "hold_share": hold_share,
               "noise_uv": noise["input_noise_uv"],
               "trk_delay_ps": timing["trk_delay"] * 1e12}
    return parameters, figures


def main(post):
    bench = Bench(post)
    parameters, figures = parameters_from_runs(bench)
    for name, value in figures.items():
        post.figure(name, value)

    # Print the thresholds' steps
    steps = np.diff(parameters["thresholds"])
    post.progress(f"thresholds from {parameters['thresholds'][0] * 1e3:.1f} to "
                  f"{parameters['thresholds'][-1] * 1e3:.1f} mV, steps "
                  f"{steps.min() * 1e3:.2f} to {steps.max() * 1e3:.2f} mV")

    # Convert both sine records
    (bench.folder / "model_params.svh").write_text(
        sv_parameters(parameters, "scripts/model_bench.py"))
    for prefix, record in (("", HIGH_SINE), ("lf_", LOW_SINE)):
        figures = convert(bench.folder, record["fin"], record["amplitude"],
                          f"codes{prefix.rstrip('_')}.txt", sample_delay=parameters["trk_delay"])
        post.progress(f"{record['fin'] / 1e6:g} MHz: {figures['codes'].size} codes, signal in "
                      f"bin {figures['signal_bin']}")
        for name in ("sndr_db", "enob", "max_error_lsb"):
            post.figure(prefix + name, figures[name])


if __name__ == "__main__":
    sys.exit(Post("model").run(main))
