# Tokavel

Tokavel is a 5-bit, 400 MS/s flash analog-to-digital converter on IHP SG13G2 for the PRML read channel of a hard-disk controller. It converts a 0.8 V peak-to-peak differential input with 31 thresholds 25 mV apart. A track-and-hold drives 39 preamplifier slices, each of which compares one input side with its own ladder tap, so that every pair sees only its residue near the threshold. The preamplifier outputs, and again the first-comparator outputs, are joined by rppd averaging resistors, so offsets are spatially filtered and small input pairs still give 5-bit thresholds. Four dummy slices close each end of both arrays, and each network is closed into a ring with crossed polarity. A StrongARM latch with a NAND SR latch resolves each used slice, and a SystemVerilog encoder registers the thermometer code, corrects single bubbles and gives the binary code 2.5 clock periods after the sample.

```
 vinp, vinn -> [th] x2 -> thp, thn ----------------------+
                                                        v
 vrt, vrb --> [ladder] -> tap1..tap39 -------> [preamp_array]   39 slices, averaging ring (drawn)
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

The preamplifier array is drawn by a script and simulated in every converter bench from its extraction. The other blocks are simulated from their schematics with estimated wire loads.

## Results

Every converter figure below is from the whole `bash .ci/run` of this source on a clean clone with an empty HOME (34.5 minutes on 8 cores), read from `build/signoff/tokavel/spec/values.csv` and the runs' post logs. In every converter bench (`th`, `thresholds`, `overdrive`, `sine_lf`, `sine_hf`) the preamplifier array is the extracted one, Magic's extraction with each device's fingers merged, and the other blocks are schematics with estimated wire loads. signoff's table calls these runs "schematic", because the other blocks are; the header of each run's `cells.spice` reads "preamp_array, extracted by the project". `latch` holds three schematic slices, whose output capacitance is within 2 fF of the extracted array's at every corner (`make output-load`). The array figures are from `signoff run signoff/preamp_array.toml` in the same CI run. None is from the model, which is not built yet.

| Row | Limit | Figure | Corners | Source | Bench |
|---|---|---|---|---|---|
| SNDR, 190.625 MHz at -0.5 dBFS (`sndr_190m`) | at least 27 dB | 29.7 dB | tt | extracted array | `sine_hf` |
| Analog power with the ladder (`analog_power`) | at most 25 mW | 20.4 mW | tt | extracted array | `sine_hf` |
| Missing codes, 9.375 MHz at +0.5 dBFS (`sine_missing_codes`) | 0 | 0 at every corner | tt, ss_cold, ff_hot | extracted array | `sine_lf` |
| Largest code error (`sine_code_error`) | at most 1 LSB | 1 LSB at tt, 1 LSB at ss_cold, 1 LSB at ff_hot | tt, ss_cold, ff_hot | extracted array | `sine_lf` |
| Overdrive recovery at 400 MS/s (`overdrive_400`) | 0 errors | 0 of 16 at tt, 0 of 16 at ss_cold, 0 of 16 at ff_hot | tt, ss_cold, ff_hot | extracted array | `overdrive` |
| Overdrive recovery at 500 MS/s, stretch (`overdrive_500`) | 0 errors | 0 of 16 at tt, 0 of 16 at ss_cold, 0 of 16 at ff_hot | tt, ss_cold, ff_hot | extracted array | `overdrive` |
| Threshold DNL, 20 seeds (`threshold_dnl`) | within 0.4 LSB | -0.18 to 0.14 LSB at tt, -0.19 to 0.15 LSB at ss_cold, -0.19 to 0.15 LSB at ff_hot | tt, ss_cold, ff_hot | extracted array | `thresholds` |
| Threshold INL, 20 seeds (`threshold_inl`) | within 0.5 LSB | -0.24 to 0.33 LSB at tt, -0.24 to 0.34 LSB at ss_cold, -0.24 to 0.35 LSB at ff_hot | tt, ss_cold, ff_hot | extracted array | `thresholds` |
| Averaged over unaveraged sigma, mean of 20 seeds (`averaging_ratio`) | at most 0.5 | 0.417 at tt, 0.436 at ss_cold, 0.415 at ff_hot | tt, ss_cold, ff_hot | extracted array | `thresholds` |
| Array INL at nominal matching (`array_inl`) | within 0.5 LSB | within 0.048 LSB at tt, within 0.048 LSB at ss_cold, within 0.049 LSB at ff_hot | tt, ss_cold, ff_hot | extracted array | `array` |
| Track-and-hold gain (`th_gain`) | at least 0.97 | 0.979 at tt, 0.970 at ss_cold, 0.980 at ff_hot | tt, ss_cold, ff_hot | extracted array load | `th` |
| First comparator's track window (`latch_track_window`) | at least 450 ps | 806 ps at tt, 588 ps at ss_cold, 910 ps at ff_hot | tt, ss_cold, ff_hot | schematic | `latch` |
| Repeated-sign decisions (`latch_repeat_errors`) | 0 | 0 of 10 at tt, 3 of 10 at ss_cold, 3 of 10 at ff_hot, missed | tt, ss_cold, ff_hot | schematic | `latch` |
| Reset residue after a full-scale step (`preamp_reset_residue`) | at most 1.25 mV | 0.1 mV at tt, 10.1 mV at ss_cold, 0.2 mV at ff_hot, missed | tt, ss_cold, ff_hot | schematic | `latch` |
| Encoder bench (`encoder_failures`, `encoder_vectors`) | 0 failures, at least 1000 vectors | 0 failures in 2224 vectors, RTL and gates | | RTL | `encoder_tb` |
| Encoder reset (`encoder_reset`) | 0 unknown bits | 0 | | RTL | `encoder_reset` |
| Model rows, the agreement goal and the encoder flow rows | see the limits file | not built | | | |

The other project rows of `signoff/tokavel.toml` are met at every corner in the same run: the nominal threshold INL (within 0.069 LSB), the end slopes (0.947 to 1.003), the preamplifier's diode current at the crossings (7.53 to 11.47 uA), the latch rows at alternating signs (no wrong decision, q and qb equal for at most 90 ps, a swing of at least 0.33 V at the c2clk edge) and the thermometer's setup and hold to the encoder clock (at least 0.53 ns and 1.51 ns). The 9.375 MHz records give 28.1 dB at tt, 29.3 dB at ss_cold, 27.5 dB at ff_hot of SNDR.

The rows that are missed stand in `signoff/pending` with their reasons and best figures, and the two reset rows have three recorded attempts in `doc/attempts/reset.md`. The preamplifier's pMOS reset leaves 10.1 mV of a full-scale step at ss_cold, where its gate drive is only about 0.55 V, and samples of 1 mV whose sign repeats after an opposite step are decided wrong 3 times in 10 at ss_cold and at ff_hot. A wider switch clears more of the step but its channel charge costs decisions at ff_hot, and the narrower 8 um switch lost 14 of 16 overdrive decisions at 500 MS/s at ss_cold. The next step is a complementary reset whose halves open together, which needs a new port through the array.

The comparator chain of slice 16, as the converter decides, has an input-referred offset of 2.21 mV sigma (0.088 LSB) over 20 seeds at ss_cold, and its clocked threshold lies within 1.20 mV (0.048 LSB) of the DC threshold that the rows judge, within 1.48 mV after a decision of either sign. The first comparator's own track-mode offset is 1.65 mV sigma at its input. These figures are from `make chain-offset` on this source's circuits, with the extracted array, outside CI. That bench drives the phases from sources with the clock generator's ss_cold timing, so that its DC and clocked parts share one mismatch sample, and it measures slice 16 only.

Slice 16's output capacitance is 139.2 to 139.6 fF extracted against 138.4 fF in the schematic at ss_cold (`make output-load CORNER=ss_cold`). The dummy fingers at each device's ends have their gate and outer diffusion on their own rail and are listed in the slice's schematic, so the schematic carries their junctions and LVS matches them.

![Layout of the left end of the preamplifier array](doc/preamp_array_layout.png)

The picture shows the left end of the drawn array (the dummy averaging resistors at the row's end and the first three dummy slices, the averaging resistors above them), drawn by `scripts/plot_layout.py` from `make layout`. The array is 1050.8 um by 76.8 um and holds 819 devices in LVS.

![Spectrum of the 190.625 MHz record at tt](doc/spectrum_tt.png)

The spectrum above is the 128-code record of the `sine_hf` run at tt of the CI run named above, 29.7 dB with the extracted array, drawn by `scripts/plot_spectrum.py` (`make main` writes the same plot to `build/spectrum_tt.png`).

## Sign-off

The project's sign-off is the `signoff` command, a tool that the project needs on your machine. It runs the benches in `benches/` at the corners of `signoff/tokavel.limits.toml` and holds every figure to its row. The drawn preamplifier array has a configuration of its own, `signoff/preamp_array.toml`, which checks its layout with the kit's DRC deck and by LVS, extracts its capacitance, and holds the INL of its own output zero crossings (`array_inl`) at every corner on the extracted netlist. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only rows that stand in `signoff/pending`, each with its reason, and the converter is not signed off while any row stands there. The CI run named above ended in `SIGNOFF PASS` for `preamp_array` and `SIGNOFF OPEN` for `tokavel`.

Both configurations give the array as `build/extracted/preamp_array.merged.spice`, which `make extract` writes: it runs `signoff extract` on the drawn array (with `-D merged=`, which takes the configuration's own `extracted` key away for that step) and merges the parallel fingers of each device with `scripts/merge_fingers.py`, 2,691 fingers into 665 instances with their widths, finger counts and junction areas summed and every capacitor kept. signoff matches that netlist to the schematic and checks its capacitance before any bench uses it. Rerun `make extract` after any change of the slice or the layout script.

The converter has no feedback amplifier and no self-biased block, so it has no stability or start-up row. ngspice's devices are silent in transient, so the sine benches carry no device noise. No noise estimate from `.noise` has been run yet, and that item stands in `signoff/pending`.

## Running

The main job converts the 190.625 MHz sine at the typical corner, prints SNDR and analog power, and writes the spectrum to `build/spectrum_tt.png`:

```
make main
```

The tests of the measurement code, the finger merge, the sizing lookups and the encoder run with:

```
make test
```

`make signoff` runs the whole sign-off, and `bash .ci/run` does what CI does. `make tables` rebuilds the gm/ID and delay tables in `sizing/tables/` from ngspice sweeps, `make netlists` rewrites the arrays and the top level from `ip/generate.py`, and `make tail-check` moves slice 31's threshold by 1 % more tail current. `make layout` draws the preamplifier array into `build/layout/`, `make extract` extracts and merges it, and `make png` redraws its picture. `make output-load CORNER=ss_cold` prints slice 16's output capacitance on the extracted array and on the schematic. `make chain-offset` runs the comparator chain of slice 16 over 20 seeds at ss_cold (about 4 CPU-minutes a seed) and prints each seed's DC and clocked thresholds.

`make sine-corners` runs the 190.625 MHz sine at ss_cold and ff_hot, outside CI, where no row asks for it. It was not run on this source.

## Reference and bench settings

The ladder's midpoint must sit at the held common mode of the track-and-hold at every corner, and the span VRT - VRB must be 0.5 V times the follower's gain (0.491 V for a gain of 0.982 at tt). Each preamplifier pair compares one side of the held signal with one tap, so a midpoint that misses the held level is a standing offset in every pair, and unequal tail currents in a slice's two pairs then turn it into threshold error. A fixed midpoint at the typical level gives about 0.5 LSB of full-scale error at ss_cold and ff_hot. Derive the midpoint from a replica of the track-and-hold biased like the signal path, with its input at the input common mode, and drive VRT and VRB from a source of at most 2 ohm that delivers the ladder's 0.5 mA. The replica's level is 0.671 V at tt, 0.720 V at ss_cold and 0.599 V at ff_hot (`th`, `cm_v`).

The benches follow that rule in `benches/reference.inc`: a `th` cell in track, with its own supply and its own 100 uA bias diode, sets the midpoint, and VRT and VRB sit 0.2455 V above and below it through 2 ohm each. The replica's current is drawn from its own supply and is not counted as the converter's power. The input common mode is 0.21 V, through 50 ohm per side. The clock is a 50 ohm source with 50 ps edges that starts high, so that the operating point is taken in track. The bias current is 100 uA.

## Clock phases

The clock generator derives every phase from `clk`. The track-and-holds sample at the falling edge, and the preamplifiers then amplify until the next rising edge, where the first comparators latch. The StrongARMs decide after the falling edge on what the first comparators hold, and then the first comparators' outputs are joined by the equaliser and track their preamplifiers again. The encoder registers `therm` at the rising edge. The times below are 50 % points after the start of the clock source's 50 ps edge, read from `latch` at each corner at 400 MS/s.

| Phase | Edge | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| c1trk falls, then c1ltch rises (first comparator latches) | rising | 0.30, 0.33 ns | 0.44, 0.50 ns | 0.22, 0.25 ns |
| trk rises, rstb falls (track-and-holds track, preamplifiers reset) | rising | 0.52, 0.54 ns | 0.78, 0.80 ns | 0.40, 0.41 ns |
| trk falls (sampling instant), rstb rises | falling | 0.27, 0.29 ns | 0.39, 0.43 ns | 0.20, 0.22 ns |
| c2clk rises (StrongARMs decide) | falling | 0.32 ns | 0.49 ns | 0.24 ns |
| c1ltch falls | falling | 0.45 ns | 0.69 ns | 0.33 ns |
| c1eqb low (first comparator's outputs joined) | falling | 0.48 to 0.74 ns | 0.73 to 1.10 ns | 0.35 to 0.56 ns |
| c2clk falls | falling | 0.52 ns | 0.77 ns | 0.39 ns |
| c1trk rises | falling | 0.59 ns | 0.89 ns | 0.44 ns |

The equaliser starts a dlygate4sd1 after the falling edge, 1.5 times the StrongARM's slowest decision (160 ps at ss_cold) after c2clk rises, and lasts 370 ps at ss_cold. It ends before the next rising edge at every corner and crossing at 400 MS/s, 150 ps before it at ss_cold, so the first comparator tracks its preamplifier for at least 564 ps (`latch_track_window`). At 500 MS/s it ends 102 ps after the rising edge at ss_cold.

## CPU time

Each ngspice run takes one core. The times are those of the runs in the CI run named above, read from the start of each run's netlist and the end of its log, with eight runs side by side on the 8-core machine and nothing else running.

| Bench | Time a run | Runs in `signoff run` |
|---|---|---|
| `sine_hf`, 128 samples at tt | 28.2 min to 28.2 min | 1 |
| `sine_lf`, 128 samples | 24.2 min to 31.4 min | 3 |
| `overdrive`, 40 periods | 6.8 min to 9.9 min | 6 |
| `thresholds`, DC sweep of both arrays | 42 s to 79 s | 63 |
| `latch`, 12 periods with the array's clock load | 34 s to 38 s | 6 |
| `th` | 10 s to 12 s | 3 |
| `array`, with DRC, LVS and extraction | the whole `signoff run signoff/preamp_array.toml` in about 1.5 min | 3 |

That CI run took 34.5 minutes on 8 cores, and its spec check 31.8 minutes. Its processes used 234 CPU-minutes in all (`time` of `bash .ci/run`), of which the simulation runs above add up to about 229. That is over the 180 CPU-minutes that would let CI end within its 120 minutes on a 2-core machine: on 2 cores it would take about 120 minutes, the whole of CI's limit. The extracted array made every converter bench slower than on the schematic (a 128-sample sine 24 to 31 minutes against 17, `thresholds` 42 to 79 s against 32 s, `overdrive` with a 20 ps largest step 7 to 10 minutes against 7.3 with 10 ps), and the four 128-sample sines alone take about 112 CPU-minutes. The run also took 4.5 minutes more than the 30 planned on 8 cores, because the longest sine sets its end. Both misses stand in `signoff/pending` as `ci_time`.

## Sources

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block; `generate.py` writes the ladder, the arrays and the top level |
| `layout/` | The gdstk script that draws `preamp_array`, and the kit PCells it places |
| `rtl/` | The encoder |
| `tb/` | Self-checking and reset benches of the encoder for Icarus |
| `benches/` | ngspice decks and their post scripts; `encoder_xspice.inc` is the encoder as XSPICE gates, written by `scripts/encoder_xspice.py` |
| `tokavel/` | Measurement package used by the post scripts |
| `scripts/` | The finger merge of the extracted array, the encoder's XSPICE translation and the plots |
| `sizing/` | gm/ID, delay and headroom tables and the scripts that build them |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `doc/` | Design review, design failures, corner crossings and recorded attempts |

Python 3.11 with numpy, scipy, matplotlib, pytest and gdstk is used, at the versions in `requirements.txt`. ngspice 45 with the kit's OSDI models, Icarus Verilog 13 (for the encoder benches), Yosys, KLayout (for the kit's PCells and DRC) and Magic (through `signoff extract`) are needed on the path.

In the converter benches the encoder is the gate netlist that Yosys makes from `rtl/encoder.sv`, written as XSPICE gates with 10 ps delays to `benches/encoder_xspice.inc` by `make encoder`, because ngspice can roll those back when it rejects a time step. The encoder benches run that netlist beside the RTL and count its mismatches as failures.
