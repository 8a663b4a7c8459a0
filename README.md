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

The preamplifier array is drawn by a script and simulated in every converter bench from its extraction. The other blocks are simulated from their schematics with estimated wire loads. The datasheet (`doc/datasheet.md`) gives the pins, timing, reference rule, power by block, every row's figure, and the averaged against unaveraged thresholds.

## Results

Every converter figure below is from the whole `bash .ci/run` of source 8ea80bb on a clean clone with an empty HOME; the runs of source cd42706 before it and of source 12f3b99 after it, with the same circuits and benches, gave the same values.csv (their times are in the CPU time section), read from `build/signoff/tokavel/spec/values.csv` and the runs' post logs. In every converter bench (`th`, `thresholds`, `overdrive`, `sine_lf`, `sine_hf`) the preamplifier array is the extracted one, Magic's extraction with each device's fingers merged, and the other blocks are schematics with estimated wire loads. signoff's table calls these runs "schematic", because the other blocks are; the header of each run's `cells.spice` reads "preamp_array, extracted by the project". `latch` holds three schematic slices, whose output capacitance is within 2 fF of the extracted array's at every corner (`make output-load`). The array figures are from `signoff run signoff/preamp_array.toml` in the same CI run. The model rows come from the real-number model, whose parameters the `model` bench takes from block runs on the same netlists (extracted array) in the same CI run.

| Row | Limit | Figure | Corners | Source | Bench |
|---|---|---|---|---|---|
| SNDR, 190.625 MHz at -0.5 dBFS (`sndr_190m`) | at least 27 dB | 31.4 dB | tt | extracted array | `sine_hf` |
| Analog power with the ladder (`analog_power`) | at most 25 mW | 23.0 mW | tt | extracted array | `sine_hf` |
| Missing codes, 9.375 MHz at +0.5 dBFS (`sine_missing_codes`) | 0 | 0 at every corner | tt, ss_cold, ff_hot | extracted array | `sine_lf` |
| Largest code error (`sine_code_error`) | at most 1 LSB | 1 LSB at tt, 1 LSB at ss_cold, 1 LSB at ff_hot | tt, ss_cold, ff_hot | extracted array | `sine_lf` |
| Overdrive recovery at 400 MS/s (`overdrive_400`) | 0 errors | 0 of 16 at tt, 0 of 16 at ss_cold, 0 of 16 at ff_hot | tt, ss_cold, ff_hot | extracted array | `overdrive` |
| Overdrive recovery at 500 MS/s, stretch (`overdrive_500`) | 0 errors | 0 of 16 at tt, 0 of 16 at ss_cold, 0 of 16 at ff_hot | tt, ss_cold, ff_hot | extracted array | `overdrive` |
| Threshold DNL, 20 seeds (`threshold_dnl`) | within 0.4 LSB | -0.14 to 0.18 LSB at tt, -0.15 to 0.18 LSB at ss_cold, -0.15 to 0.20 LSB at ff_hot | tt, ss_cold, ff_hot | extracted array | `thresholds` |
| Threshold INL, 20 seeds (`threshold_inl`) | within 0.5 LSB | -0.31 to 0.31 LSB at tt, -0.31 to 0.30 LSB at ss_cold, -0.34 to 0.32 LSB at ff_hot | tt, ss_cold, ff_hot | extracted array | `thresholds` |
| Averaged over unaveraged sigma, mean of 20 seeds (`averaging_ratio`) | at most 0.5 | 0.410 at tt, 0.409 at ss_cold, 0.417 at ff_hot | tt, ss_cold, ff_hot | extracted array | `thresholds` |
| Array INL at nominal matching (`array_inl`) | within 0.5 LSB | within 0.005 LSB at tt, within 0.006 LSB at ss_cold, within 0.007 LSB at ff_hot | tt, ss_cold, ff_hot | extracted array | `array` |
| Track-and-hold gain (`th_gain`) | at least 0.97 | 0.979 at tt, 0.970 at ss_cold, 0.980 at ff_hot | tt, ss_cold, ff_hot | extracted array load | `th` |
| First comparator's track window (`latch_track_window`) | at least 450 ps | 806 ps at tt, 588 ps at ss_cold, 910 ps at ff_hot | tt, ss_cold, ff_hot | schematic | `latch` |
| Repeated-sign decisions (`latch_repeat_errors`) | 0 | 0 of 10 at tt, 0 of 10 at ss_cold, 0 of 10 at ff_hot | tt, ss_cold, ff_hot | schematic | `latch` |
| Reset residue after a full-scale step (`preamp_reset_residue`) | at most 1.25 mV | 0.04 mV at tt, 0.87 mV at ss_cold, 0.06 mV at ff_hot | tt, ss_cold, ff_hot | schematic | `latch` |
| Encoder bench (`encoder_failures`, `encoder_vectors`) | 0 failures, at least 1000 vectors | 0 failures in 2224 vectors, RTL and gates | | RTL | `encoder_tb` |
| Encoder reset (`encoder_reset`) | 0 unknown bits | 0 | | RTL | `encoder_reset` |
| Encoder routing violations (`encoder_route`) | 0 | 0 | slow and fast Liberty | OpenROAD flow | `encoder_flow` |
| Encoder setup and hold slack (`encoder_setup_slow`, `encoder_hold_slow`, `encoder_setup_fast`, `encoder_hold_fast`) | at least 0 ns | setup 0.370 ns slow, 0.503 ns fast; hold 0.638 ns slow, 0.267 ns fast | slow and fast Liberty | OpenROAD flow | `encoder_flow` |
| Model SNDR, 190.625 MHz, 20 seeds (`model_sndr`) | at least 25 dB | 30.46 to 31.44 dB at tt, 30.46 to 31.28 dB at ss_cold, 30.03 to 31.28 dB at ff_hot | tt, ss_cold, ff_hot | model | `model` |
| Model SNDR, stretch (`model_sndr_stretch`) | at least 28 dB | 30.03 dB at the worst seed (ff_hot) | tt, ss_cold, ff_hot | model | `model` |
| Model SNDR at nominal matching (`model_sndr_typ`) | at least 25 dB | 31.15 dB | tt | model | `model` |
| Model against transistors (goal `model_agreement_db`) | at most 2 dB | 0.22 dB | tt | model and extracted array | `model`, `sine_hf` |

The other project rows of `signoff/tokavel.toml` are met at every corner in the same run: the nominal threshold INL (within 0.007 LSB), the end slopes (0.950 to 1.021), the preamplifier's diode current at the crossings (8.05 to 11.50 uA), the latch rows at alternating signs (no wrong decision, q and qb equal for at most 95 ps, a swing of at least 0.42 V at the c2clk edge) and the thermometer's setup and hold to the encoder clock (at least 0.52 ns and 1.51 ns). The 9.375 MHz records give 27.1 dB at tt, 28.4 dB at ss_cold and 26.9 dB at ff_hot of SNDR. That is 1.1 dB under the release with the 0.6 pF hold capacitor (28.2, 29.5 and 28.0 dB): at +0.5 dBFS the input overloads the converter, and the SNDR is set by how far the end thresholds lie beyond its peak. With less of the held difference lost in hold, the clocked end thresholds moved in towards the DC ones, at ss_cold from about 13 mV beyond them to 1 to 10 mV (bracketed from the codes), so more samples clip.

The rows that are missed stand in `signoff/pending` with their reasons and best figures. The preamplifier's outputs are reset by two switches: the 24 um pMOS on rstb and a 60 um nMOS on a phase rst of its own, whose fall the clock generator matches to rstb's rise within 13 ps. At ss_cold the outputs sit near 0.55 V, where the pMOS alone has little gate drive, and the nMOS conducts best just where the pMOS is weakest. The pMOS alone left 10.1 mV of a full-scale step and lost 3 of 10 repeated-sign decisions at ss_cold and at ff_hot; the pair leaves 0.87 mV and loses none (`doc/attempts/reset.md`, four attempts). Each averaging ring is closed with crossed polarity; the preamplifier's ring closes through four unit resistors in series, because its far end brings round a saturated slice where a real neighbour would still be partly linear. One unit pushed slices 1 and 31 out by 1.7 mV at nominal matching, half of the averaged array's spread, and four leave under 0.2 mV at every corner.

The comparator chain of slice 16, as the converter decides, has an input-referred offset of 2.42 mV sigma (0.097 LSB) over 20 seeds at ss_cold, against 1.69 mV for its DC threshold. Its clocked threshold lies within 1.79 mV (0.071 LSB) of the DC threshold that the rows judge, 0.05 mV below it on average, so the two agree within 0.1 LSB. After a decision of one sign the clocked threshold moves by 0.79 mV on average (the memory of the last decision), and it then lies within 2.19 mV of the DC threshold, 0.088 LSB. The first comparator's own track-mode offset is 2.19 mV sigma at its input. These figures are from `make chain-offset` on source 8ea80bb, with the extracted array, outside CI (about 30 minutes on 4 cores). With the 320 um followers of the earlier release (source c21d252) the same bench gave 2.52 mV sigma, 1.78 mV for the DC threshold and agreement within 2.05 mV, and 2.51 mV after a decision; the wider followers match better. That bench drives the phases from sources with the clock generator's ss_cold timing, so that its DC and clocked parts share one mismatch sample, and it measures slice 16 only. With the rst phase reaching thp through 5.7 fF more than thn, in the layout before the reset gate's columns were extended under the thn rail, the largest difference had been 3.08 mV (0.123 LSB). At the ends of the range the clocked thresholds lie further out than the DC ones, as the model section below describes; that stands in `signoff/pending` as `clocked_thresholds_ends`.

Slice 16's output capacitance is 184.8 to 184.9 fF extracted against 185.3 fF in the schematic at ss_cold, 183.5 to 183.6 against 183.8 fF at tt and 183.1 to 183.2 against 183.1 fF at ff_hot (`make output-load CORNER=C`, on this source). The dummy fingers at each device's ends have their gate and outer diffusion on their own rail and are listed in the slice's schematic, so the schematic carries their junctions and LVS matches them.

![Layout of the left end of the preamplifier array](doc/preamp_array_layout.png)

The picture shows the left end of the drawn array (the dummy averaging resistors at the row's end and the first three dummy slices, the averaging resistors above them), drawn by `scripts/plot_layout.py` from `make layout`. The array is 1084.5 um by 84.4 um and holds 942 devices in LVS. The nMOS reset switch of each slice sits between its two input pairs, and the closing path's three further unit resistors of each side sit right of slice 35.

![Spectrum of the 190.625 MHz record at tt](doc/spectrum_tt.png)

The spectrum above is the 128-code record of the `sine_hf` run at tt of the CI run named above, 31.4 dB with the extracted array, drawn by `scripts/plot_datasheet.py` with the spectrum code of `scripts/plot_spectrum.py` (`make main` writes the same plot to `build/spectrum_tt.png`).

## Sign-off

The project's sign-off is the `signoff` command, a tool that the project needs on your machine. It runs the benches in `benches/` at the corners of `signoff/tokavel.limits.toml` and holds every figure to its row. The drawn preamplifier array has a configuration of its own, `signoff/preamp_array.toml`, which checks its layout with the kit's DRC deck and by LVS, extracts its capacitance, and holds the INL of its own output zero crossings (`array_inl`) at every corner on the extracted netlist. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only rows that stand in `signoff/pending`, each with its reason, and the converter is not signed off while any row stands there. The CI run named above ended in `SIGNOFF PASS` for both `preamp_array` and `tokavel`; the items in `signoff/pending` are not rows, so signoff does not judge them, and the converter is still not signed off while they stand. Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and each must make its row fail: a crossed neutralisation in the first comparator (`latch_errors`), the closing wires of the array left open at one end (LVS of `preamp_array`), an encoder whose bubble correction looks at two inputs instead of three (`encoder_failures`), and a track-and-hold follower current source drawn at a tenth of its width (`model_sndr_typ`).

Both configurations give the array as `build/extracted/preamp_array.merged.spice`, which `make extract` writes: it runs `signoff extract` on the drawn array (with `-D merged=`, which takes the configuration's own `extracted` key away for that step) and merges the parallel fingers of each device with `scripts/merge_fingers.py`, 2,964 fingers into 782 instances with their widths, finger counts and junction areas summed and every capacitor kept. signoff matches that netlist to the schematic and checks its capacitance before any bench uses it. Rerun `make extract` after any change of the slice or the layout script.

## Encoder layout

The encoder is taken through the stock OpenROAD flow with `flow/encoder/config.mk` and `flow/encoder/constraint.sdc` (`bash scripts/encoder_flow.sh`, the command bench `encoder_flow`). The clock is 2.5 ns with a 5 % derate of cells and nets both ways. The thermometer's input delays come from the transistor runs: the max delay is the period less the setup bound of the directed bench, 0.474 ns at ss_cold, where slice 16 is held at its clocked threshold after each full-scale sample (`make therm-directed`, extracted array, design review F3); the sine records' smallest `therm_setup` is 0.520 ns at ss_cold. The min delay is the smallest `therm_hold`, 1.513 ns at ff_hot (`sine_lf` at nominal matching). The script runs the flow from synthesis to the final report (not the flow's own LVS, which fails as installed), then times the routed netlist with its SPEF in OpenSTA with one corner's Liberty at a time (slow 1.08 V 125 C, fast 1.32 V -40 C). A step that fails, or a report that is missing or unreadable, fails the bench.

| Figure | Value |
|---|---|
| Routing violations | 0 |
| Setup slack, slow | 0.370 ns |
| Hold slack, slow | 0.638 ns |
| Setup slack, fast | 0.536 ns |
| Hold slack, fast | 0.267 ns |
| Cells, without fill | 199 (36 flip-flops), 3,244 um2 |

These figures are from the `encoder_flow` bench of the CI run named above. Run alone, the flow takes about 105 s and 2 CPU-minutes on 2 cores.

## Noise

`make noise` estimates the front end's input-referred noise at slice 16 from `.noise`, with the clock held in track and slice 16 at its threshold. It integrates the output noise of the first comparator from 1 kHz to 100 GHz, divides it by the chain's DC gain, and adds the sampled kT/C of the two 1.2 pF hold capacitors. It is an estimate: the clocked preamplifier amplifies for about 1.1 ns from its reset rather than settling, so its real noise bandwidth differs from the static one, and the transient benches carry no device noise.

| Corner | Chain DC gain | Bandwidth | Chain noise | kT/C | Total, input-referred |
|---|---|---|---|---|---|
| tt | 16.5 | 89 MHz | 130 uV | 83 uV | 154 uV (0.006 LSB) |
| ss_cold | 19.6 | 81 MHz | 115 uV | 79 uV | 140 uV (0.006 LSB) |
| ff_hot | 11.9 | 102 MHz | 164 uV | 91 uV | 187 uV (0.007 LSB) |

These are from `make noise` on source 8ea80bb, with the extracted array, outside CI; the kT/C is that of the two 1.2 pF hold capacitors.

## Model

`model/tokavel_model.sv` is a real-number SystemVerilog model of the converter, and the command bench `model` (`scripts/model_bench.py`) builds its parameters from short runs of the blocks at the run's corner and mismatch sample, through signoff's header and netlist, so the extracted array is in them. Nothing is cached between runs. The bench writes `model_params.svh` into its run folder, compiles the model with the encoder's RTL in Icarus, converts the 128-sample 190.625 MHz record at -0.5 dBFS (`sndr_db`) and the 9.375 MHz record at +0.5 dBFS (`lf_sndr_db`, `lf_max_error_lsb`), and prints the parameters as figures.

| Part of the model | Equation | Block run |
|---|---|---|
| Hold node in track | dv/dt = (vin - v) / tau(v), frozen from trk's fall to its rise | 9 track-and-hold copies at levels from -0.24 to +0.24 V, clocked by the clock generator, `.ac` at 100 MHz on the hold node |
| Follower | first order towards held(v) with its own tau, each step limited to the rising and falling slew rates | the same copies, and two full-scale steps whose rate is taken over the middle 40 % of the step |
| Sample | hold_share times (out_p - out_n), plus Gaussian noise, taken when c1ltch rises | the clock generator with the measured load of each phase, and a held pair at +0.3 V loaded by the averaged arrays over two periods, whose difference at the second latch over the unloaded copies' is hold_share |
| Threshold k | tap difference of slice k, plus the raw preamplifier offsets of slices k - 8 to k + 8 and the first-comparator offsets of slices k - 3 to k + 3, each times its averaging weight at slice 16, plus the StrongARM's offset divided by the gain in front of it at the c2clk edge | one DC sweep of the 39 unaveraged slices (offsets and transconductances), one operating point of the averaged arrays with an injection at each neighbour (weights), the 31 StrongARMs with their inner nodes held (offsets), and a first comparator loaded by a StrongARM (gain at the c2clk edge) |
| Noise | the `.noise` estimate of the section above, as a Gaussian sample a conversion | `.noise` of one chain at slice 16 |
| Encoder | `rtl/encoder.sv` as it is | |

A sample takes about 61 s of the command on one core (55 s of ngspice, of which 23 s is the loaded pair, and 6 s of Icarus), in a run at tt of the circuits of source cd42706 beside six other runs, besides the sign-off's own set-up of the run. `model_sndr` runs it at 20 seeds at every corner and `model_sndr_typ` at tt at nominal matching; the goal `model_agreement_db` compares the latter with the transistor run's `sndr_190m`.

`make model-agreement` holds the model against the transistors on a record it was not fitted to, the 9.375 MHz sine at +0.5 dBFS at nominal matching at every corner, with the `sine_lf` bench for the transistors (extracted array) and the `model` bench for the model. It writes `build/agreement/result.md`. Both sets of runs were made on the working tree of this release, with the track-and-hold of the 1.2 pF hold capacitor, and gave:

| Corner | SNDR, transistors (dB) | SNDR, model (dB) | Model less transistors (dB) | Largest code error, transistors (LSB) | Largest code error, model (LSB) |
|---|---|---|---|---|---|
| tt | 27.08 | 28.08 | +1.00 | 1 | 1 |
| ss_cold | 28.42 | 29.67 | +1.24 | 1 | 1 |
| ff_hot | 26.92 | 27.95 | +1.03 | 1 | 1 |

The model is within 2 dB of the transistors at every corner and gives the same largest code error. It was not at first: without the share of the held difference that the arrays' load leaves at the latch, an earlier model gave 26.94, 27.17 and 26.99 dB, 2.4 dB under the transistors at ss_cold. At +0.5 dBFS the SNDR is set by how far the end thresholds lie beyond the peak, and reading the transistor codes against their input showed the converter's clocked thresholds spread wider than the DC ones. A converter run at a constant 0.3 V input at ss_cold (a copy of the `power` deck with a DC input, on the release with the 0.6 pF hold capacitor) showed where the gain goes: the difference of the follower outputs fell from 0.987 of the input when trk falls to 0.935 when c1ltch rises 1.35 ns later, and that of the hold nodes by 2.7 % over the same time. The likely path is the preamplifier outputs pulling the follower outputs through the input devices' gate-drain capacitance, and the followers' large gate-source capacitance carrying part of that back onto the hold nodes; that run does not separate the two. The model's track-and-hold copies drive a plain 997 fF load, so the bench also runs a held pair loaded by the averaged arrays and takes the share left at the second latch: 0.987, 0.971 and 0.989 at tt, ss_cold and ff_hot with the 1.2 pF hold capacitor, where the 0.6 pF one gave 0.977, 0.948 and 0.979. The model is still 1.0 to 1.2 dB above the transistors, and the clocked end thresholds still lie beyond the DC ones (`clocked_thresholds_ends` in `signoff/pending`).

At 190.625 MHz the transistors give 31.37 dB at tt (`make main`), 29.14 dB at ss_cold and 31.77 dB at ff_hot (`make sine-corners`), each with no missing code and 1 LSB of largest error, at nominal matching with the extracted array, and the model gives 31.15, 30.91 and 30.81 dB (`signoff sim signoff/tokavel.toml model --corner tt,ss_cold,ff_hot --samples 0`); all these runs are of this release's working tree. With the 0.6 pF hold capacitor and 0.47 mA followers the transistors had given 24.23 dB with 2 missing codes at ss_cold, because the follower was still slewing up when trk fell after a large step and took its channel charge back from the floating hold node, so a sample depended on the one before it. The larger hold capacitor and follower current took most of that memory out (`doc/attempts/th_memory.md`); a model of the drag taken from a full-scale step had matched ss_cold but took 4.5 to 5.5 dB too much at tt and ff_hot (`doc/attempts/model_memory.md`). What is left shows after a full-scale step within one track phase, which the model does not hold: in the directed thermometer bench at ss_cold slice 16's clocked threshold sits 18.8 mV below mid-scale after minus full scale and 19.3 mV above it after plus full scale.

The planted fault on the model row is a follower current source drawn at a tenth of its width (`tests/faults/th_source_dropped_zero.patch`): its follower rises at 0.05 V/ns and the model gives 11.7 dB at tt (`signoff sim signoff/tokavel.toml model --corner tt --samples 0` on a copy with the patch, this release's working tree).

## Power

`make power` runs the `power` bench at every corner. It simulates the converter's own instance list (`benches/converter_metered.inc`, written by `ip/generate.py` from the same list as `ip/tokavel.sp`) with an ammeter in each block's supply, converting the 190.625 MHz sine at -0.5 dBFS, and averages eight periods after two. The blocks must add up to what the supplies deliver. No row reads these figures; the datasheet does.

| Block | tt | ss_cold | ff_hot |
|---|---|---|---|
| Track-and-holds | 1.73 mW | 1.33 mW | 2.17 mW |
| Bias | 0.46 mW | 0.37 mW | 0.56 mW |
| Ladder | 0.24 mW | 0.22 mW | 0.26 mW |
| Preamplifier array | 7.45 mW | 6.35 mW | 8.63 mW |
| First-comparator array | 7.73 mW | 5.57 mW | 10.16 mW |
| StrongARM array | 0.98 mW | 0.69 mW | 1.40 mW |
| Clock generator | 4.76 mW | 3.70 mW | 6.13 mW |
| Total | 23.35 mW | 18.23 mW | 29.32 mW |

These are from `make power` on source cd42706, extracted array, outside CI. The track-and-holds draw 0.57 mW more at tt than with the 0.47 mA followers of the earlier release, and the clock generator 0.08 mW more for the larger sampling switches on trk.

## Stability

The converter has no feedback amplifier and no self-biased block, so it has no stability or start-up row. ngspice's devices are silent in transient, so the sine benches carry no device noise; the section above gives the estimate from `.noise`.

## Running

You need ngspice, Icarus Verilog, Yosys, OpenROAD with OpenSTA, the `signoff` command and Python 3 on the path, `PDK_ROOT` naming the folder that holds `ihp-sg13g2`, and `FLOW_HOME` naming the OpenROAD flow's `flow` folder, whose Makefile takes the encoder through place and route.

The main job converts the 190.625 MHz sine at the typical corner, prints SNDR and analog power, and writes the spectrum to `build/spectrum_tt.png`:

```
make main
```

The tests of the measurement code, the model's parameter extraction and its Icarus runs, the finger merge, the sizing lookups and the encoder run with:

```
make test
```

Both first install the Python packages of `requirements.txt` with pip and write the encoder's XSPICE gates from the RTL (`make encoder`); `make main` also draws, extracts and merges the preamplifier array. Both were tried in a fresh clone of source 8ea80bb with an empty HOME. `make test` passed its 288 tests in under a minute. `make main` took 27 minutes on one core; its last lines are signoff's figure line, `sine_hf tt: ... sndr_db=31.371 ... analog_mw=23.015 ...`, the two rows it meets (`sndr_190m` at 31.37 dB and `analog_power` at 23.02 mW), and `plot_spectrum: wrote build/spectrum_tt.png`. The run itself is in `build/signoff/tokavel.sim.sine_hf/`.

`make signoff` runs the whole sign-off, and `bash .ci/run` does what CI does. `make tables` rebuilds the gm/ID and delay tables in `sizing/tables/` from ngspice sweeps, `make netlists` rewrites the arrays and the top level from `ip/generate.py`, and `make tail-check` moves slice 31's threshold by 1 % more tail current. `make layout` draws the preamplifier array into `build/layout/`, `make extract` extracts and merges it, and `make png` redraws its picture. `make output-load CORNER=ss_cold` prints slice 16's output capacitance on the extracted array and on the schematic, and `make noise` gives the noise estimate at every corner. `make chain-offset` runs the comparator chain of slice 16 over 20 seeds at ss_cold (about 6 CPU-minutes a seed) and prints each seed's DC and clocked thresholds.

`make power` runs the power bench at every corner, `make model-agreement` compares the model with the transistors at 9.375 MHz at every corner (about 95 CPU-minutes, most of it the three `sine_lf` runs), and `scripts/plot_datasheet.py` draws the datasheet's plots from those runs and a whole sign-off run (see the datasheet's last section).

`make sine-corners` runs the 190.625 MHz sine at ss_cold and ff_hot, outside CI, where no row asks for it. On source cd42706 it gave 29.14 dB at ss_cold and 31.77 dB at ff_hot, each with no missing code and 1 LSB of largest error. `make therm-directed` runs the directed thermometer bench at ss_cold (about 8 minutes on one core) and prints its setup and hold bounds.

## Reference and bench settings

The ladder's midpoint must sit at the held common mode of the track-and-hold at every corner, and the span VRT - VRB must be 0.5 V times the follower's gain (0.491 V for a gain of 0.982 at tt). Each preamplifier pair compares one side of the held signal with one tap, so a midpoint that misses the held level is a standing offset in every pair, and unequal tail currents in a slice's two pairs then turn it into threshold error. A fixed midpoint at the typical level gives about 0.5 LSB of full-scale error at ss_cold and ff_hot. Derive the midpoint from a replica of the track-and-hold biased like the signal path, with its input at the input common mode, and drive VRT and VRB from a source of at most 2 ohm that delivers the ladder's 0.5 mA. The replica's level is 0.671 V at tt, 0.720 V at ss_cold and 0.599 V at ff_hot (`th`, `cm_v`).

The benches follow that rule in `benches/reference.inc`: a `th` cell in track, with its own supply and its own 100 uA bias diode, sets the midpoint, and VRT and VRB sit 0.2455 V above and below it through 2 ohm each. The replica's current is drawn from its own supply and is not counted as the converter's power. The input common mode is 0.21 V, through 50 ohm per side. The clock is a 50 ohm source with 50 ps edges that starts high, so that the operating point is taken in track. The bias current is 100 uA.

## Clock phases

The clock generator derives every phase from `clk`. The track-and-holds sample at the falling edge, and the preamplifiers then amplify until the next rising edge, where the first comparators latch. The StrongARMs decide after the falling edge on what the first comparators hold, and then the first comparators' outputs are joined by the equaliser and track their preamplifiers again. The encoder registers `therm` at the rising edge. The times below are 50 % points after the start of the clock source's 50 ps edge, read from the `latch` runs at each corner at 400 MS/s of the CI run of source 466eb2b, whose clock generator is that of this release. rst's edges lie within 10 ps of rstb's. The `latch` bench does not load trk with the track-and-holds' switches; in the converter benches, with the two 80 um switches on it, trk falls at 0.27, 0.40 and 0.20 ns and rises at 0.52, 0.78 and 0.39 ns (`sine_hf` at nominal matching, source cd42706).

| Phase | Edge | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| c1trk falls, then c1ltch rises (first comparator latches) | rising | 0.30, 0.33 ns | 0.44, 0.50 ns | 0.22, 0.25 ns |
| trk rises, then rstb falls and rst rises (track-and-holds track, preamplifiers reset) | rising | 0.52, 0.66 ns | 0.78, 0.99 ns | 0.40, 0.50 ns |
| trk falls (sampling instant), then rstb rises and rst falls | falling | 0.27, 0.41 ns | 0.39, 0.60 ns | 0.20, 0.30 ns |
| c2clk rises (StrongARMs decide) | falling | 0.32 ns | 0.49 ns | 0.24 ns |
| c1ltch falls | falling | 0.45 ns | 0.69 ns | 0.33 ns |
| c1eqb low (first comparator's outputs joined) | falling | 0.48 to 0.74 ns | 0.73 to 1.10 ns | 0.35 to 0.56 ns |
| c2clk falls | falling | 0.52 ns | 0.77 ns | 0.39 ns |
| c1trk rises | falling | 0.59 ns | 0.89 ns | 0.44 ns |

The reset ends 140, 210 and 110 ps after the sampling instant at tt, ss_cold and ff_hot, behind the two inverters of its phase splitter and the banks of inv_16 that drive both phases, so the preamplifiers amplify for at least 1.09 ns at 400 MS/s (ss_cold) before c1trk falls. The equaliser starts a dlygate4sd1 after the falling edge, 1.5 times the StrongARM's slowest decision (160 ps at ss_cold) after c2clk rises, and lasts 370 ps at ss_cold. It ends before the next rising edge at every corner and crossing at 400 MS/s, 150 ps before it at ss_cold, so the first comparator tracks its preamplifier for at least 564 ps (`latch_track_window`). At 500 MS/s it ends 102 ps after the rising edge at ss_cold.

## CPU time

Each ngspice run takes one core. The times are those of the runs in the CI run of source 12f3b99, read from the first and last file written in each run's folder, with eight runs side by side on the 8-core machine and nothing else running.

| Bench | Time a run | Runs in `signoff run` | CPU-minutes |
|---|---|---|---|
| `sine_hf`, 128 samples at tt | 22.6 min | 1 | 22.6 |
| `sine_lf`, 128 samples | 19.1 min to 25.6 min | 3 | 67.6 |
| `overdrive`, 40 periods | 5.0 min to 7.3 min | 6 | 37.4 |
| `model`, block runs and two Icarus records | 54 s to 97 s | 61 | 68.9 |
| `thresholds`, DC sweep of both arrays | 38 s to 71 s | 63 | 52.1 |
| `latch`, 12 periods with the array's clock load | 31 s to 35 s | 6 | 3.3 |
| `th` | 12 s to 13 s | 3 | 0.6 |
| `encoder_flow`, the OpenROAD flow and two OpenSTA runs | 80 s | 1 | about 1.3 on 2 cores |
| `array`, with DRC, LVS and extraction | the whole `signoff run signoff/preamp_array.toml` in about 2 min | 3 | |

These are the runs of the CI run of source 12f3b99, the last of three whole CI runs of this release's circuits on a clean clone with an empty HOME, each of which ended in `SIGNOFF PASS` for both configurations with the same `values.csv`. It took 36.3 minutes on 8 cores. Its processes used 261.1 CPU-minutes in all (259.3 user and 1.8 system, `time` of `bash .ci/run`), of which the runs above add up to about 254; the planted faults' runs and the tests make most of the rest. The two runs before it took 42.0 minutes and 304.0 CPU-minutes (source cd42706) and 40.8 minutes and 295.3 CPU-minutes (source 8ea80bb) on the same circuits and decks, so the same work varies by about 15 % from run to run on this machine; the cause was not traced. Each run is over the limits of 30 minutes on 8 cores and 180 CPU-minutes; on 2 cores the last would take about 130 minutes, over CI's 120. The model's 61 runs take 68 s on average side by side, over the one CPU-minute a sample that they were budgeted (about 61 s when one runs beside a few others: 55 s of ngspice, of which 23 s is the held pair loaded by the arrays, and about 6 s of Icarus). The CI run of the release before this one (0.6 pF hold capacitor), in an earlier session, took 37.3 minutes and 270.4 CPU-minutes. The misses stand in `signoff/pending` as `ci_time`, with three recorded attempts at the run settings in `doc/attempts/ci_time.md`.

## Sources

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block; `generate.py` writes the ladder, the arrays and the top level |
| `layout/` | The gdstk script that draws `preamp_array`, and the kit PCells it places |
| `rtl/` | The encoder |
| `model/` | The real-number model and its testbench for Icarus |
| `tb/` | Self-checking and reset benches of the encoder for Icarus |
| `flow/` | The encoder's settings and constraints for the OpenROAD flow |
| `benches/` | ngspice decks and their post scripts; `encoder_xspice.inc` is the encoder as XSPICE gates, written by `scripts/encoder_xspice.py` |
| `tokavel/` | Measurement package used by the post scripts |
| `scripts/` | The model bench and the model agreement, the finger merge of the extracted array, the encoder's XSPICE translation and flow script, and the plots |
| `sizing/` | gm/ID, delay and headroom tables and the scripts that build them |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design failures, corner crossings and recorded attempts |

Python 3.11 with numpy, scipy, matplotlib, pytest and gdstk is used, at the versions in `requirements.txt`. ngspice 45 with the kit's OSDI models, Icarus Verilog 13 (for the encoder benches), Yosys, KLayout (for the kit's PCells and DRC), Magic (through `signoff extract`) and OpenROAD with OpenSTA (for the encoder's layout) are needed on the path.

In the converter benches the encoder is the gate netlist that Yosys makes from `rtl/encoder.sv`, written as XSPICE gates with 10 ps delays to `benches/encoder_xspice.inc` by `make encoder`, because ngspice can roll those back when it rejects a time step. The encoder benches run that netlist beside the RTL and count its mismatches as failures.
