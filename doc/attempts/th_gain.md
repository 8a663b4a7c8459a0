# Track-and-hold gain at ss_cold

The row `th_gain` asks for a differential gain of at least 0.97 over the whole +0.5 dBFS input range (plus and minus 0.212 V a side) at every corner, with the track-and-hold loaded by the preamplifier array. Every figure below is from the `th` bench on the schematic at nominal matching (`signoff sim signoff/tokavel.toml th --corner ss_cold --samples 0`).

The gain is limited in two ways at ss_cold. In the middle of the range it is the follower's own ratio gm / (gm + gds of the follower + gds of its current source), about 0.973 with the 320 um by 0.3 um follower. At the ends of the range it falls further, because the current source nears triode at the top of the swing (about 0.14 V of Vds is left at 1.08 V). The headroom budget at ss_cold is shared with the preamplifier below: the current source's Vdsat, the preamplifier pair's Vgs and its tail's Vdsat must fit in 1.08 V less the 0.21 V above and the 0.19 V below the common mode that slice 1 and slice 31 need, that is in 0.68 V.

| Attempt | Change | gain_min at ss_cold | gain_mid at ss_cold | Outcome |
|---|---|---|---|---|
| Starting point | 0.7 mA follower, input common mode 0.20 V | 0.942 | 0.969 | current source in triode at the top |
| 1 | follower current 0.5 mA at 0.71 uA/um in the current source (own bias diode), common mode 0.20 V | 0.960 | 0.973 | source saturated, the follower's gds now limits |
| 1b | as 1, input common mode 0.22 V | 0.954 | 0.972 | top of the swing in triode again |
| 2 | as 1, follower 480 um by 0.5 um, common mode 0.21 V | 0.964 | 0.977 | rejected: 240 um2 of follower gate on a 0.6 pF hold capacitor, which the first cut showed drags the held value during hold |
| Kept | as 1, input common mode 0.21 V | 0.958 | 0.973 | the row stays open |
| Kept, after the bias rework | as kept, with vbp copied from the input diode rather than through the vbn mirror chain, which had given 4 to 20 % more current | 0.952 | 0.971 | the row stays open |

A gain of 0.97 at the ends needs about 0.98 in the middle, that is a follower with about half the output conductance at the same gate area, or a cascoded current source, for which the 0.68 V budget has no room at ss_cold. Attempt 3, not kept: a current source of 980 um by 1 um (0.47 mA at tt, 0.40 mA at ss_cold), from a bias diode of the same L and density, gave 0.979, 0.970 and 0.980 at tt, ss_cold and ff_hot in `th`, 0.973 at ss, 1.08 V, 85 C and 0.977 at ff, 1.08 V, 85 C, with the sine, overdrive and threshold rows still met in `signoff sim` at every corner (190.625 MHz SNDR 30.7 dB at tt). The same source at 0.55, 0.45 and 0.40 mA gave 0.945, 0.964 and 0.968 at ss_cold, and a 1.5 um source at 0.45 mA 0.967. The whole `bash .ci/run` of that state met `th_gain` but failed the faults check: with the planted neutralisation fault, the first comparator of `latch` at ss_cold never reached 0.1 V at 2.98 ns, so the post stopped with an error instead of counting wrong decisions, and a crash is no catch. The change was taken back, and the row stays open with three recorded attempts. The next step is a fault whose bench yields a figure at every corner with the longer source, or a latch post that counts a comparator that never regenerates as a wrong decision. The last row is from the CI run of the comparator rework (`th` at ss_cold); the follower's current fell with the bias chain's excess, and the crossing runs put the gain at 0.956 at ss, 1.08 V, 85 C (`doc/crossings.md`). Integrated over the swing, the kept gain profile moves threshold 31 by about 1 mV (0.04 LSB) against a flat gain of 0.973, because the gain falls mainly over the last 50 mV of the swing.

Attempt 3 is now in the sources, because the latch post counts a first comparator that has not regenerated at the c2clk edge as a wrong decision, so the planted fault yields a figure at every corner. With the extracted array, `th` gives 0.979, 0.970 and 0.980 at tt, ss_cold and ff_hot, and 0.973, 0.977, 0.980, 0.970 and 0.980 at the five crossings of the corner crossings record (ss at 85 C, ff at 1.08 V, ff at 0 C, ss with bcs passives, ff with wcs passives). The ladder span of the benches follows the new gain, 0.491 V. The row is met, with a margin of only 0.0001 at ss_cold (0.97010).
