# Tokavel

Tokavel is a 5-bit, 400 MS/s flash analog-to-digital converter on IHP SG13G2 for the PRML read channel of a hard-disk controller. It converts a 0.8 V peak-to-peak differential input with 31 thresholds 25 mV apart. A track-and-hold drives 39 preamplifier slices, each of which compares one input side with its own ladder tap, so that every pair sees only its residue near the threshold. The preamplifier outputs, and again the first-comparator outputs, are joined by rppd averaging resistors, so offsets are spatially filtered and small input pairs still give 5-bit thresholds. Four dummy slices close each end of both arrays, and each network is closed into a ring with crossed polarity. A StrongARM latch with a NAND SR latch resolves each used slice, and a SystemVerilog encoder registers the thermometer code, corrects single bubbles and gives the binary code 2.5 clock periods after the sample.

```
 vinp, vinn -> [th] x2 -> thp, thn ----------------------+
                                                        v
 vrt, vrb --> [ladder] -> tap1..tap39 -------> [preamp_array]   39 slices, averaging ring
                                                        | pre (39 differential outputs)
                                                        v
                                                 [comp1_array]   39 slices, averaging ring
                                                        | c1 (slices 1 to 31)
                                                        v
                                                 [comp2_array]   31 StrongARM and SR latches
                                                        | therm[30:0]
                                                        v
 clk ----> [clkgen] -> phases to every block      [encoder] (rtl/encoder.sv) -> code[4:0]
 ibias --> [bias] ---> vbn, vbp to every block
```

## Results

Every converter figure below is from the schematic, with estimated wire loads, from `signoff sim signoff/tokavel.toml BENCH --corner CORNER` runs of this source (with `--samples 20` for the threshold rows, on the sign-off's fixed seeds), and the whole `bash .ci/run` of this source on a clean clone gave the same worst figures. The array figures are from the extracted array, from `signoff run signoff/preamp_array.toml` in that CI run. None is from the model, which is not built yet.

| Row | Limit | Figure | Corners | Bench |
|---|---|---|---|---|
| SNDR, 190.625 MHz at -0.5 dBFS (`sndr_190m`) | at least 27 dB | 31.3 dB | tt | `sine_hf` |
| Analog power with the ladder (`analog_power`) | at most 25 mW | 20.8 mW | tt | `sine_hf` |
| Missing codes, 9.375 MHz at +0.5 dBFS (`sine_missing_codes`) | 0 | 0 | tt, ss_cold, ff_hot | `sine_lf` |
| Largest code error (`sine_code_error`) | at most 1 LSB | 1 LSB | tt, ss_cold, ff_hot | `sine_lf` |
| Overdrive recovery at 400 MS/s (`overdrive_400`) | 0 errors | 0 | tt, ss_cold, ff_hot | `overdrive` |
| Overdrive recovery at 500 MS/s, stretch (`overdrive_500`) | 0 errors | 0 | tt, ss_cold, ff_hot | `overdrive` |
| Threshold DNL, 20 seeds (`threshold_dnl`) | within 0.4 LSB | -0.15 to 0.17 LSB at tt, -0.15 to 0.19 LSB at ss_cold, -0.16 to 0.18 LSB at ff_hot | tt, ss_cold, ff_hot | `thresholds` |
| Threshold INL, 20 seeds (`threshold_inl`) | within 0.5 LSB | -0.34 to 0.30 LSB at tt, -0.38 to 0.32 LSB at ss_cold, -0.33 to 0.32 LSB at ff_hot | tt, ss_cold, ff_hot | `thresholds` |
| Averaged over unaveraged sigma, mean of 20 seeds (`averaging_ratio`) | at most 0.5 | 0.469 at tt, 0.487 at ss_cold, 0.483 at ff_hot | tt, ss_cold, ff_hot | `thresholds` |
| Array INL at nominal matching, extracted (`array_inl`) | within 0.5 LSB | 0.040 LSB at tt, 0.041 at ss_cold, 0.040 at ff_hot | tt, ss_cold, ff_hot | `array` |
| Model SNDR rows and the agreement goal | see the limits file | not built | | |
| Encoder bench (`encoder_failures`, `encoder_vectors`) | 0 failures, at least 1000 vectors | 0 failures in 2224 vectors, RTL and gates | | `encoder_tb` |
| Encoder reset (`encoder_reset`) | 0 unknown bits | 0 | | `encoder_reset` |
| Encoder flow rows | see the limits file | not built | | |

The threshold rows are met on the schematic array only. The specification judges them on the extracted array, which is drawn and signed off on its own (zero DRC errors, an LVS match of 507 devices, 12.6 pF of extracted wiring capacitance), but the converter benches do not simulate it yet, because a 128-sample `sine_hf` run with the extracted array took 29 minutes on one core against 11 on the schematic, in an earlier state of this source. That item stands in `signoff/pending`.

The comparator rows of the design review hold at every corner on the schematic: in `latch` the first comparator swings 0.49, 0.40 and 0.44 V at the c2clk edge from a 1 mV sample at tt, ss_cold and ff_hot, with no wrong decision, and q and qb are equal for at most 55, 95 and 40 ps. The case where a sample's sign repeats after an opposite full-scale step decides 3 of 10 wrong at ss_cold, and the preamplifier's diode current at the crossings misses its 25 % band at tt and ss_cold. Both stand in `signoff/pending` with their figures, and `doc/crossings.md` records the short benches at five supply, temperature and passive crossings.

![Layout of the left end of the preamplifier array](doc/preamp_array_layout.png)

The picture shows the left end of the drawn array (four dummy slices and the first used ones, the averaging resistors above them), drawn by `scripts/plot_layout.py` from `make layout`.

![Spectrum of the 190.625 MHz record at tt](doc/spectrum_tt.png)

The spectrum above is the 128-code record of a `signoff sim` run of `sine_hf` at tt of this source, on the schematic, which gave 31.3 dB, drawn by `scripts/plot_spectrum.py` (`make main` writes the same plot to `build/spectrum_tt.png`).

At ss_cold and ff_hot the 190.625 MHz row is not required. There the 190.625 MHz record gives 29.1 and 31.5 dB, and the 9.375 MHz record gives 29.8 dB at ss_cold against 28.3 dB at tt and 28.1 dB at ff_hot. The rows that are missed stand in `signoff/pending` with their reasons, and `doc/design_review.rst` gives the review case behind each project row.

## Sign-off

The project's sign-off is the `signoff` command, a tool that the project needs on your machine. It runs the benches in `benches/` at the corners of `signoff/tokavel.limits.toml` and holds every figure to its row. The drawn preamplifier array has a configuration of its own, `signoff/preamp_array.toml`, which checks its layout with the kit's DRC deck and by LVS, extracts its capacitance, and holds the INL of its own output zero crossings (`array_inl`) at every corner on the extracted netlist. `make layout` builds its GDS into `build/layout/`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only rows that stand in `signoff/pending`, each with its reason, and the converter is not signed off while any row stands there.

The converter has no feedback amplifier and no self-biased block, so it has no stability or start-up row. ngspice's devices are silent in transient, so the sine benches carry no device noise. No noise estimate from `.noise` has been run yet, and that item stands in `signoff/pending`.

## Running

The main job converts the 190.625 MHz sine at the typical corner, prints SNDR and analog power, and writes the spectrum to `build/spectrum_tt.png`:

```
make main
```

The tests of the measurement code, the sizing lookups and the encoder run with:

```
make test
```

`make signoff` runs the whole sign-off, and `bash .ci/run` does what CI does. `make tables` rebuilds the gm/ID and delay tables in `sizing/tables/` from ngspice sweeps, `make netlists` rewrites the arrays and the top level from `ip/generate.py`, and `make tail-check` moves slice 31's threshold by 1 % more tail current. `make layout` draws the preamplifier array into `build/layout/`, and `make png` redraws its picture.

`make sine-corners` runs the 190.625 MHz sine at ss_cold and ff_hot, outside CI, where no row asks for it. The same runs made by `signoff sim signoff/tokavel.toml sine_hf --corner ss_cold` and `--corner ff_hot` on this source finished with no simulator error in 15 and 18 minutes, with 29.1 and 31.5 dB of SNDR, no missing code and 2 LSB of largest error at both corners.

## Reference and bench settings

The ladder's midpoint must sit at the held common mode of the track-and-hold at every corner, and the span VRT - VRB must be 0.5 V times the follower's gain (0.487 V for a gain of 0.974 at tt). Each preamplifier pair compares one side of the held signal with one tap, so a midpoint that misses the held level is a standing offset in every pair, and unequal tail currents in a slice's two pairs then turn it into threshold error. A fixed midpoint at the typical level gives about 0.5 LSB of full-scale error at ss_cold and ff_hot. Derive the midpoint from a replica of the track-and-hold biased like the signal path, with its input at the input common mode, and drive VRT and VRB from a source of at most 2 ohm that delivers the ladder's 0.5 mA. The replica's level is 0.681 V at tt, 0.734 V at ss_cold and 0.606 V at ff_hot (`th` bench, schematic).

The benches follow that rule in `benches/reference.inc`: a `th` cell in track, with its own supply and its own 100 uA bias diode, sets the midpoint, and VRT and VRB sit 0.2435 V above and below it through 2 ohm each. The replica's current is drawn from its own supply and is not counted as the converter's power. The input common mode is 0.21 V, through 50 ohm per side, which splits the 1.08 V supply at ss_cold between the follower's current source at the top of a +0.5 dBFS input and the preamplifier tails at slice 1's threshold. The clock is a 50 ohm source with 50 ps edges that starts high, so that the operating point is taken in track. The bias current is 100 uA.

## Clock phases

The clock generator derives every phase from `clk`. The track-and-holds sample at the falling edge, and the preamplifiers then amplify until the next rising edge, where the first comparators latch. The StrongARMs decide at the falling edge on what the first comparators hold, and the encoder registers `therm` at the rising edge. The times below are 50 % points after the clock edge named, from `latch` at each corner on the schematic.

| Phase | Edge | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| c1ltch rises, c1trk falls (first comparator latches) | rising | 0.30 ns | 0.45 ns | 0.22 ns |
| trk rises (track-and-holds track, preamplifiers reset) | rising | 0.46 ns | 0.69 ns | 0.35 ns |
| trk falls (sampling instant) | falling | 0.23 ns | 0.35 ns | 0.17 ns |
| c2clk rises (StrongARMs decide) | falling | 0.28 ns | 0.44 ns | 0.20 ns |
| c2clk falls, c1trk rises, c1ltch falls | falling | 0.50 to 0.60 ns | 0.76 to 0.92 ns | 0.37 to 0.44 ns |
| c1eqb low (first comparator's outputs joined) | falling | 0.57 to 0.89 ns | 0.87 to 1.28 ns | 0.43 to 0.70 ns |

At ss_cold the equaliser ends 30 ps after the next rising edge and 0.36 ns before c1trk falls, so the first comparator tracks its preamplifier for about 0.36 ns there.

## CPU time

Each ngspice run takes one core. The times are wall-clock times of single runs of this source while eight to ten ran side by side on an 8-core machine.

| Bench | Time a run | Runs in `signoff run` |
|---|---|---|
| `sine_hf`, 128 samples at tt | 17 min | 1 |
| `sine_lf`, 128 samples | 17 to 18 min | 3 |
| `overdrive`, 40 periods | about 7.3 min | 6 |
| `thresholds`, DC sweep of both arrays | about 32 s | 63 |
| `latch`, 12 periods with the array's clock load | about 23 s | 6, and 3 more for the planted fault |
| `th` | 2 to 6 s | 3 |
| `array` on the extracted array, with DRC, LVS and extraction | 1.1 min for the whole `signoff run signoff/preamp_array.toml` | 3 |

The times are those of the runs in the whole `bash .ci/run` of this source on a clean clone, read from the start and end of each run's log. That CI run took 31.4 minutes on 8 cores, 1.4 minutes over the 30 planned. Its spec check took 29.4 minutes, and four of its runs are 128-sample sines of about 17 minutes each. The runs add up to about 152 CPU minutes (sine benches 70, overdrive 44, thresholds 34, latch and its fault 3.4, the rest under 2), and the builds, tests and layout checks to about 2 more, under the 180 that let CI end in time on 2 cores. The thresholds sweep takes about 32 s a run against the 15 s planned, and the overdrive run about 7 minutes against 3, because both simulate the whole array of about 1,400 transistors.

## Sources

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block; `generate.py` writes the ladder, the arrays and the top level |
| `layout/` | The gdstk script that draws `preamp_array`, and the kit PCells it places |
| `rtl/` | The encoder |
| `tb/` | Self-checking and reset benches of the encoder for Icarus |
| `benches/` | ngspice decks and their post scripts; `encoder_xspice.inc` is the encoder as XSPICE gates, written by `scripts/encoder_xspice.py` |
| `tokavel/` | Measurement package used by the post scripts |
| `sizing/` | gm/ID, delay and headroom tables and the scripts that build them |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design failures and recorded attempts |

Python 3.11 with numpy, scipy, matplotlib, pytest and gdstk is used, at the versions in `requirements.txt`. ngspice 45 with the kit's OSDI models, Icarus Verilog 13 (for the encoder benches), Yosys and KLayout (for the kit's PCells and DRC) are needed on the path.

In the converter benches the encoder is the gate netlist that Yosys makes from `rtl/encoder.sv`, written as XSPICE gates with 10 ps delays to `benches/encoder_xspice.inc` by `make encoder`, because ngspice can roll those back when it rejects a time step. The encoder benches run that netlist beside the RTL and count its mismatches as failures.
