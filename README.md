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

Every figure below is from the schematic, with estimated wire loads. None is from an extracted layout yet, and none from the model, which is not built yet. Every figure comes from one whole `bash .ci/run` on a clean clone of this source, that is one `signoff run signoff/tokavel.toml`.

| Row | Limit | Figure | Corners | Bench |
|---|---|---|---|---|
| SNDR, 190.625 MHz at -0.5 dBFS (`sndr_190m`) | at least 27 dB | 30.8 dB | tt | `sine_hf` |
| Analog power with the ladder (`analog_power`) | at most 25 mW | 18.3 mW | tt | `sine_hf` |
| Missing codes, 9.375 MHz at +0.5 dBFS (`sine_missing_codes`) | 0 | 0 | tt, ss_cold, ff_hot | `sine_lf` |
| Largest code error (`sine_code_error`) | at most 1 LSB | 1 LSB | tt, ss_cold, ff_hot | `sine_lf` |
| Overdrive recovery at 400 MS/s (`overdrive_400`) | 0 errors | 0 | tt, ss_cold, ff_hot | `overdrive` |
| Overdrive recovery at 500 MS/s, stretch (`overdrive_500`) | 0 errors | 0 at tt and ff_hot, 15 at ss_cold | tt, ss_cold, ff_hot | `overdrive` |
| Threshold DNL, 20 seeds (`threshold_dnl`) | within 0.4 LSB | -0.31 to 0.22 LSB at tt, -0.65 to 0.51 LSB at ff_hot | tt, ss_cold, ff_hot | `thresholds` |
| Threshold INL, 20 seeds (`threshold_inl`) | within 0.5 LSB | -0.35 to 0.51 LSB at tt, -0.53 to 0.67 LSB at ff_hot | tt, ss_cold, ff_hot | `thresholds` |
| Averaged over unaveraged sigma, mean of 20 seeds (`averaging_ratio`) | at most 0.5 | 0.38 at tt, 0.43 at ss_cold, 0.55 at ff_hot | tt, ss_cold, ff_hot | `thresholds` |
| Model SNDR rows and the agreement goal | see the limits file | not built | | |
| Encoder bench (`encoder_failures`, `encoder_vectors`) | 0 failures, at least 1000 vectors | 0 failures in 2224 vectors | | `encoder_tb` |
| Encoder reset (`encoder_reset`) | 0 unknown bits | 0 | | `encoder_reset` |
| Encoder flow rows | see the limits file | not built | | |

![Spectrum of the 190.625 MHz record at tt](doc/spectrum_tt.png)

The spectrum above is the 128-code record of `sine_hf` at tt from that run, on the schematic, drawn by `scripts/plot_spectrum.py` (`make main` writes the same plot to `build/spectrum_tt.png`).

At ss_cold the 190.625 MHz row is not required, and the 9.375 MHz record gives 24.8 dB of SNDR against 27.8 dB at tt. The rows that are missed stand in `signoff/pending` with their reasons, and `doc/design_review.rst` gives the review case behind each project row.

## Sign-off

The project's sign-off is the `signoff` command, a tool that the project needs on your machine. It runs the benches in `benches/` at the corners of `signoff/tokavel.limits.toml` and holds every figure to its row. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only rows that stand in `signoff/pending`, each with its reason, and the converter is not signed off while any row stands there.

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

`make signoff` runs the whole sign-off, and `bash .ci/run` does what CI does. `make tables` rebuilds the gm/ID and delay tables in `sizing/tables/` from ngspice sweeps, `make netlists` rewrites the arrays and the top level from `ip/generate.py`, and `make tail-check` moves slice 31's threshold by 1 % more tail current.

## Bench settings

The bench drives the input at a common mode of 0.15 V through 50 ohm per side, and sets the ladder midpoint to 0.647 V and VRT - VRB to 0.487 V. The midpoint is the follower output common mode, and the span is 0.5 V times the DC gain (0.974), both from the `th` bench at tt on the schematic. The common mode is 0.15 V rather than 0.20 V to give the follower's current source headroom at the top of a +0.5 dBFS input at ss_cold. The clock is a 50 ohm source with 50 ps edges that starts high, so that the operating point is taken in track. The bias current is 100 uA.

## CPU time

Each ngspice run takes one core. The times are wall-clock times of single runs while up to eight ran side by side on an 8-core machine, in the CI run named above.

| Bench | Time a run | Runs in `signoff run` |
|---|---|---|
| `sine_hf`, 128 samples at tt | 14.0 min | 1 |
| `sine_lf`, 128 samples | 13.7 to 15.3 min | 3 |
| `overdrive`, 40 periods | 6.6 to 8.1 min | 6 |
| `thresholds`, DC sweep of both arrays | 20 to 44 s | 63 |
| `th` and `latch` | 2 to 6 s | 6 |

A 128-sample transient takes about 14 minutes on one core while the other cores are busy (12.5 minutes with fewer runs beside it), within the 20 minutes planned. The whole `bash .ci/run` took 25.9 minutes on 8 cores (135 CPU minutes), nearly all of it in `signoff run`. The thresholds sweep takes 20 to 44 s a run against the 15 s planned, and the overdrive run about 7 minutes against 3, because both simulate the whole array of about 1,400 transistors.

## Sources

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block; `generate.py` writes the ladder, the arrays and the top level |
| `rtl/` | The encoder |
| `tb/` | Self-checking and reset benches of the encoder for Icarus |
| `benches/` | ngspice decks and their post scripts |
| `tokavel/` | Measurement package used by the post scripts |
| `sizing/` | gm/ID, delay and headroom tables and the scripts that build them |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design failures and recorded attempts |

Python 3.11 with numpy, scipy, matplotlib and pytest is used, at the versions in `requirements.txt`. ngspice 45 with the kit's OSDI models, Icarus Verilog 13 (for the co-simulated encoder) and Yosys are needed on the path.
