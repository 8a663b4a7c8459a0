# Averaging ratio at ff_hot

The row is met on the schematic at every corner since attempt 5, with little margin. Over the same 20 seeds `threshold_inl` spans -0.34 to 0.30, -0.38 to 0.32 and -0.33 to 0.32 LSB and `threshold_dnl` -0.15 to 0.17, -0.15 to 0.19 and -0.16 to 0.18 LSB at tt, ss_cold and ff_hot. The first comparator's loads now carry a twelfth of its current, so its output resistance is several times the old one against the same 9.5 kohm links, and its network filters what the preamplifier network leaves. The extracted array is not yet in these runs.

The row `averaging_ratio` asks that the averaged threshold sigma, over the unaveraged one on the same seeds, is at most 0.5 as a mean of 20 seeds at every corner. Every figure below is from the `thresholds` bench on the schematic (`signoff sim signoff/tokavel.toml thresholds --corner CORNER --samples 20`), with the first-cut comparators in place.

| Attempt | Slice and network | tt | ss_cold | ff_hot | Nominal INL, worst corner |
|---|---|---|---|---|---|
| First cut | diode current from two mirrors, 3.2 kohm, fixed ladder midpoint | 0.38 | 0.43 | 0.55 | 0.18 LSB |
| 1 | replica-biased loads, pairs 5 um by 0.25 um, 3.2 kohm, tracking reference | not run | not run | 0.40 | 0.06 LSB |
| 2 | pairs 8 um by 0.5 um, input common mode 0.20 V, 3.2 kohm | not run | 0.50 | 0.49 | 0.12 LSB |
| 3 | as 2 with 4.8 kohm | not run | 0.44 | 0.48 | 0.08 LSB |
| Kept | as 3 with the 0.5 mA follower and a 0.21 V common mode | 0.48 | 0.46 | 0.55 | 0.07 LSB |
| Kept, CI run | the same, with the bias block's decoupling restored, which redraws the mismatch of every device | 0.47 | 0.46 | 0.53 | 0.07 LSB |
| 4 | kept, with 3.2 kohm | not run | 0.51 | 0.58 | 0.11 LSB |
| 5, kept | kept network, with the reworked first comparator (loads at a twelfth of the current, equaliser, clock phases of `doc/attempts/latch.md`) | 0.469 | 0.487 | 0.483 | 0.07 LSB |

Attempt 1 met the row at ff_hot only because its raw offsets were large (6 to 12 mV), and it missed `threshold_inl` (0.506 LSB). With larger pairs the raw sigma fell to 4 to 9 mV, and the systematic part of the averaged error (about 1 mV at nominal matching) then takes a larger share of the averaged sigma.

The preamplifier network alone was measured on eight ff_hot seeds of the kept design, by taking the zero crossings at the preamplifier outputs of both arrays: its ratio is 0.40 to 0.68, about 0.52 on average, because R1/R0 is about 1 (4.8 kohm against about 5 kohm). A stronger network does not help as it stands. At 1.6 kohm the end thresholds move outward by 7 mV at ss_cold (0.2 LSB of nominal INL), and at 3.2 kohm the ratio itself gets worse, because the dummy slices at the ends of the array run with crushed first tails (their pairs sit 0.24 V below the common mode) and so pull the end thresholds by their unequal gain. The candidates for the next attempt are more bottom headroom for the dummies' pairs, eight dummies a side, and a first-comparator network that filters as well.
