# Tokavel datasheet

Tokavel is a 5-bit, 400 MS/s flash analog-to-digital converter for the PRML read channel of a hard-disk controller, built on IHP SG13G2 with its 1.2 V devices. You give it a differential input of 0.8 V peak to peak, a reference of about 0.5 V, a clock and a 100 uA bias current, and it gives a registered 5-bit binary code 2.5 clock periods after each sample. A track-and-hold per input side drives 39 preamplifier slices, each of which compares one side with its own ladder tap, and the preamplifier and first-comparator outputs are joined by resistive averaging networks, so small input pairs still give 5-bit thresholds. A StrongARM latch resolves each of the 31 used slices, and the encoder corrects single bubbles and registers the code.

Every figure below names the run that made it and whether it comes from the model, the schematic or the extracted array. "Extracted array" means that the drawn preamplifier array is simulated from its extraction and every other block from its schematic with estimated wire loads. Runs named "CI run" are the whole `bash .ci/run` of source 8ea80bb on a clean clone.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| `vinp`, `vinn` | input | common mode 0.21 V, 0.4 V peak differential at full scale | Differential input, sampled when `clk` falls |
| `vrt`, `vrb` | input | midpoint at the held common mode, VRT - VRB = 0.491 V | Ladder top and bottom |
| `clk` | input | 0 V to vdda, 50 % duty | Sampling clock, 400 MHz |
| `ibias` | input | 100 uA into the pin, about 0.32 V | Bias current, taken by the rail diode itself |
| `rst_n` | input | 0 V to vdda | Encoder reset, active low, asynchronous |
| `code[4:0]` | output | 0 V to vdda | Binary code, registered |
| `vdda`, `vss` | supply | 1.08 V to 1.32 V | Analog supply and ground |

The analog part (`tokavel`) hands the thermometer code `therm[30:0]` and the encoder clock `encclk` to the encoder (`rtl/encoder.sv`), which runs on the same supply.

## Operating conditions

| Corner | Devices | vdda | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| ss_cold | slow | 1.08 V | 0 C | worst case |
| ff_hot | fast | 1.32 V | 85 C | best case |

The input is driven through 50 ohm per side. The clock source has 50 ps edges through 50 ohm.

## Timing

The track-and-holds sample when `clk` falls. The preamplifiers amplify until the next rising edge, where the first comparators latch, and the StrongARMs decide after the following falling edge. The encoder registers the thermometer code on `encclk` and gives the binary code of sample n at the rising edge 2.5 periods after its falling edge.

```
clk      ‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾
             ^ sample n
trk      ‾‾‾‾‾\___/‾‾‾‾‾\___/‾‾‾‾‾\___/‾‾‾‾‾\___/‾‾‾‾
c1ltch   _________/‾‾‾‾‾\___/‾‾‾‾‾\___/‾‾‾‾‾\___/‾‾‾‾   first comparators latch sample n
c2clk    ______________/‾\______/‾\______/‾\______/‾\_   StrongARMs decide sample n
encclk   _________/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\   code of sample n registered
                                      ^ 2.5 periods after the sample
```

| Phase, 50 % point after the clock source's edge | Edge | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trk falls (sampling instant) | falling | 0.27 ns | 0.40 ns | 0.20 ns |
| c2clk rises (StrongARMs decide) | falling | 0.32 ns | 0.49 ns | 0.24 ns |
| c1ltch rises (first comparators latch) | rising | 0.33 ns | 0.50 ns | 0.25 ns |
| trk rises (track-and-holds track) | rising | 0.52 ns | 0.78 ns | 0.39 ns |

The trk edges are from the `sine_hf` runs at nominal matching, with the two track-and-holds' 80 um switches on trk (`make main` and `make sine-corners`, source cd42706, extracted array); the other phases are from the `latch` runs at 400 MS/s of the CI run of source 466eb2b, whose clock generator drives the same phases. The track phase is 0.87 ns at ss_cold, 1.00 ns at tt and 1.06 ns at ff_hot.

The thermometer bits settle at least 0.52 ns before the `encclk` edge that registers them and hold at least 1.51 ns after it in the 9.375 MHz records (`sine_lf` at every corner, CI run, nominal matching, extracted array). A decision near a threshold after a full-scale sample comes later: the directed bench at ss_cold, which holds slice 16 at its clocked threshold after each full-scale sample, bounds the setup at 0.474 ns and the hold at 1.898 ns (`make therm-directed`, source cd42706, extracted array), and the encoder's constraints take that setup.

## Reference and common mode

Each preamplifier pair compares one side of the held signal with one tap, so the ladder's midpoint must sit at the held common mode at every corner. Derive it from a replica of the track-and-hold with its input at the input common mode, biased like the signal path, and set VRT and VRB half the span above and below it. The span must be 0.5 V times the follower's gain, 0.491 V at tt. Drive VRT and VRB from a source of at most 2 ohm that delivers the ladder's 0.5 mA. A midpoint fixed at the typical level gives about 0.5 LSB of full-scale error at ss_cold and ff_hot. The replica's level is 0.671 V at tt, 0.720 V at ss_cold and 0.599 V at ff_hot (`th` bench, `cm_v`, CI run). The input common mode is 0.21 V.

## Power

The converter draws 23.4 mW at tt, 18.2 mW at ss_cold and 29.3 mW at ff_hot while converting the 190.625 MHz sine, the ladder included and the encoder's logic and the reference replica left out.

| Block | tt | ss_cold | ff_hot |
|---|---|---|---|
| Track-and-holds (two) | 1.73 mW | 1.33 mW | 2.17 mW |
| Bias, with the 100 uA bias input | 0.46 mW | 0.37 mW | 0.56 mW |
| Ladder, from VRT and VRB | 0.24 mW | 0.22 mW | 0.26 mW |
| Preamplifier array (39 slices) | 7.45 mW | 6.35 mW | 8.63 mW |
| First-comparator array (39 slices) | 7.73 mW | 5.57 mW | 10.16 mW |
| StrongARM array (31) | 0.98 mW | 0.69 mW | 1.40 mW |
| Clock generator and the clock nets it drives | 4.76 mW | 3.70 mW | 6.13 mW |
| Total | 23.35 mW | 18.23 mW | 29.32 mW |

![Power by block](power_breakdown.png)

These are from the `power` bench (`make power`, source cd42706, extracted array), which runs the converter's own instance list with an ammeter in each block's supply and averages eight periods of the 190.625 MHz sine at -0.5 dBFS at nominal matching. Over the whole 128-sample record the `sine_hf` bench gives 23.02 mW at tt (CI run, extracted array), the figure that the `analog_power` row holds.

## Performance

Every row of the specification, from the CI run (source 8ea80bb) unless the row says otherwise. The rows marked stretch are goals beyond the specification's limits.

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| SNDR at 190.625 MHz, -0.5 dBFS (`sndr_190m`) | at least 27 dB | 31.37 dB | tt | extracted array, `sine_hf` |
| Analog power with the ladder (`analog_power`) | at most 25 mW | 23.02 mW | tt | extracted array, `sine_hf` |
| Missing codes, 9.375 MHz at +0.5 dBFS (`sine_missing_codes`) | 0 | 0 | tt, ss_cold, ff_hot | extracted array, `sine_lf` |
| Largest code error (`sine_code_error`) | at most 1 LSB | 1 LSB | tt, ss_cold, ff_hot | extracted array, `sine_lf` |
| Overdrive recovery at 400 MS/s (`overdrive_400`) | 0 errors | 0 of 16 | tt, ss_cold, ff_hot | extracted array, `overdrive` |
| Overdrive recovery at 500 MS/s, stretch (`overdrive_500`) | 0 errors | 0 of 16 | tt, ss_cold, ff_hot | extracted array, `overdrive` |
| Threshold DNL, 20 seeds (`threshold_dnl`) | within 0.4 LSB | -0.15 to 0.20 LSB | tt, ss_cold, ff_hot | extracted array, `thresholds` |
| Threshold INL, 20 seeds (`threshold_inl`) | within 0.5 LSB | -0.34 to 0.32 LSB | tt, ss_cold, ff_hot | extracted array, `thresholds` |
| Averaged over unaveraged sigma, mean of 20 seeds (`averaging_ratio`) | at most 0.5 | 0.410, 0.409, 0.417 | tt, ss_cold, ff_hot | extracted array, `thresholds` |
| Array INL at nominal matching (`array_inl`) | within 0.5 LSB | within 0.007 LSB | tt, ss_cold, ff_hot | extracted array, `array` |
| Model SNDR, 20 seeds (`model_sndr`) | at least 25 dB | 30.03 dB at the worst seed (ff_hot) | tt, ss_cold, ff_hot | model, `model` |
| Model SNDR, stretch (`model_sndr_stretch`) | at least 28 dB | 30.03 dB | tt, ss_cold, ff_hot | model, `model` |
| Model SNDR at nominal matching (`model_sndr_typ`) | at least 25 dB | 31.15 dB | tt | model, `model` |
| Model against transistors (goal `model_agreement_db`) | at most 2 dB | 0.22 dB | tt | model and extracted array |
| Encoder bench (`encoder_failures`, `encoder_vectors`) | 0 failures in at least 1000 vectors | 0 in 2224 | | RTL and gates, `encoder_tb` |
| Encoder reset (`encoder_reset`) | 0 unknown bits | 0 | | RTL, `encoder_reset` |
| Encoder routing violations (`encoder_route`) | 0 | 0 | | OpenROAD flow, `encoder_flow` |
| Encoder setup slack, slow and fast (`encoder_setup_slow`, `encoder_setup_fast`) | at least 0 ns | 0.370 ns, 0.503 ns | slow and fast Liberty | OpenROAD flow |
| Encoder hold slack, slow and fast (`encoder_hold_slow`, `encoder_hold_fast`) | at least 0 ns | 0.638 ns, 0.267 ns | slow and fast Liberty | OpenROAD flow |

The project's own rows (track-and-hold gain of at least 0.970, latch decisions, reset residue, track window, thermometer timing) are listed in the README with their figures.

## Averaged and unaveraged thresholds

The thresholds bench sweeps the held input slowly with the clock held in track and takes each first comparator's zero crossing. Beside the converter's averaged arrays it simulates the same 39 slices with no averaging resistors, so each sample of mismatch gives both. The errors are taken from each array's own line through its first and last threshold.

Over 20 seeds at each corner (CI run, extracted array) the averaged array's thresholds lie 2.57 to 2.67 mV rms from their line, against 5.30 to 5.41 mV for the unaveraged slices, and the largest error is 8.3 mV against 18.4 mV.

| Corner | Sigma ratio, mean of 20 seeds | Sigma ratio, seeds | DNL, averaged | DNL, unaveraged | INL, averaged | INL, unaveraged |
|---|---|---|---|---|---|---|
| tt | 0.410 | 0.20 to 0.71 | -0.14 to 0.18 LSB | -0.95 to 0.81 LSB | -0.31 to 0.31 LSB | -0.74 to 0.69 LSB |
| ss_cold | 0.409 | 0.21 to 0.75 | -0.15 to 0.18 LSB | -0.96 to 0.81 LSB | -0.31 to 0.30 LSB | -0.74 to 0.69 LSB |
| ff_hot | 0.417 | 0.21 to 0.69 | -0.15 to 0.20 LSB | -0.94 to 0.80 LSB | -0.34 to 0.32 LSB | -0.74 to 0.71 LSB |

The worst corner by the averaged array's INL is ff_hot, and the first plot gives the error of each slice there for every seed of both arrays. The sigma ratio of one seed varies widely because 31 thresholds are few to take a sigma from; the row holds the mean.

![Threshold error of both arrays](threshold_error.png)

![Sigma ratio at each corner](averaging_ratio.png)

![DNL and INL of both arrays](threshold_linearity.png)

## Dynamic performance

![Spectrum at tt](spectrum_tt.png)

The spectrum is the 128-code record of the 190.625 MHz sine at -0.5 dBFS at tt (CI run, `sine_hf`, extracted array): 31.37 dB of SNDR.

![SNDR against input frequency](sndr_frequency.png)

The lines are the real-number model at nominal matching at each corner (`make model-agreement`, source cd42706, model runs on the extracted array's block runs), at -0.5 dBFS; the open triangles are the model at 9.375 MHz and +0.5 dBFS. The filled points are the transistors at nominal matching with the extracted array: the 190.625 MHz record at tt from the CI run and at ss_cold and ff_hot from `make sine-corners`, and the 9.375 MHz +0.5 dBFS record at every corner (triangles, `make model-agreement`), all of source cd42706.

| Corner | 9.375 MHz, +0.5 dBFS, transistors | model | 190.625 MHz, -0.5 dBFS, transistors | model |
|---|---|---|---|---|
| tt | 27.08 dB, 1 LSB largest error | 28.08 dB, 1 LSB | 31.37 dB, 1 LSB | 31.15 dB |
| ss_cold | 28.42 dB, 1 LSB | 29.67 dB, 1 LSB | 29.14 dB, 1 LSB | 30.91 dB |
| ff_hot | 26.92 dB, 1 LSB | 27.95 dB, 1 LSB | 31.77 dB, 1 LSB | 30.81 dB |

No record has a missing code. The model carries the share of the held difference that the preamplifier array's load leaves at the latch (0.987, 0.971 and 0.989 at tt, ss_cold and ff_hot), which is what brings it within 2 dB of the transistors at 9.375 MHz; it is 1.0 to 1.2 dB above them there and 1.8 dB above them at 190.625 MHz at ss_cold.

The converter remembers a full-scale step made within one track phase. The track phase is 0.87 ns at ss_cold, and after a 400 mV step the track-and-hold's follower is still slewing when trk falls and takes part of its gate charge back from the hold node in hold. In the directed bench at ss_cold slice 16's clocked threshold then sits 18.8 mV (0.76 LSB) below mid-scale after a minus full-scale sample and 19.3 mV above it after a plus full-scale one (`make therm-directed`, source cd42706, extracted array). A band-limited read-channel signal moves gradually between samples, and the 190.625 MHz sine above, whose samples step by up to 377 mV, shows 1 LSB of largest error at every corner. On that sine too the hold nodes' difference moves by up to 48 mV in hold at ss_cold and 50 mV at ff_hot, growing with the step from the sample before, which a sine takes mostly as gain and phase and a broadband signal as intersymbol interference of about an eighth of the step (a copy of the `sine_hf` deck cut to 45 ns, nominal matching, extracted array). The model holds each sample independently and does not show this memory.

## Noise

The model bench estimates the input-referred noise of one unaveraged chain (track-and-hold, preamplifier and first comparator at slice 16's threshold) from `.noise` with the clock held in track, adding the kT/C of both hold capacitors: 301 uV at tt, 277 uV at ss_cold and 351 uV at ff_hot (`make model-agreement`, source cd42706), 0.011 to 0.014 LSB. It is an estimate. The clocked preamplifier amplifies for about 1.1 ns from its reset rather than settling, so its real noise bandwidth differs from the static one, and the transient benches carry no device noise. The model adds it as a Gaussian sample at each conversion.

With the averaged arrays, `make noise` (source 8ea80bb, extracted array, the two 1.2 pF hold capacitors' kT/C) estimates slice 16's chain at the input the same way:

| Corner | Chain DC gain | Bandwidth | Chain noise | kT/C | Total, input-referred |
|---|---|---|---|---|---|
| tt | 16.5 | 89 MHz | 130 uV | 83 uV | 154 uV (0.006 LSB) |
| ss_cold | 19.6 | 81 MHz | 115 uV | 79 uV | 140 uV (0.006 LSB) |
| ff_hot | 11.9 | 102 MHz | 164 uV | 91 uV | 187 uV (0.007 LSB) |

Both are far below the quantisation noise of 7.2 mV, so the converter's SNDR is not set by its noise.

## Layout

![Left end of the preamplifier array](preamp_array_layout.png)

The preamplifier array is 1084.5 um by 84.4 um and holds 942 devices in LVS. The picture shows its left end, with the dummy averaging resistors and the first three dummy slices, drawn by `scripts/plot_layout.py` from `make layout`. The array is clean in the kit's DRC deck and matches its schematic in LVS (`signoff run signoff/preamp_array.toml` in the CI run).

## Plots

`scripts/plot_datasheet.py` draws the threshold, power, spectrum and SNDR plots from the runs named above. After a whole sign-off run (`make signoff` or `bash .ci/run`), run:

```
make power model-agreement sine-corners
python3 scripts/plot_datasheet.py --signoff build/signoff/tokavel --power build/power \
    --agreement build/agreement --sine build/sine_corners/ss_cold build/sine_corners/ff_hot \
    --source $(git describe --always) --out doc
```

`make sine-corners` reports the `analog_power` row as missed at ff_hot, because that row is stated at tt only and the run forces its corner; the run itself is complete.
