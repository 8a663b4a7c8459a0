# Diode-load currents at the crossings

The preamplifier's diode load carries a ratio of the slice's current that the replica half-slice in the bias block sets. The replica's diode and current source are both wired as diodes at vbpre, so a balanced slice alone would give its diode 12 of 102 um of the 80 uA node, 9.4 uA. The row `preamp_diode_current` holds the diode currents of slices 1, 16 and 31 at their own crossings within 25 % of that (7.05 to 11.75 uA). The first comparator's loads follow the same scheme (vbpc, 4 of 48 um, 6.7 uA planned), and the item `comp1_load_share` holds them to the plan.

Every figure below is from `signoff sim signoff/tokavel.toml thresholds --corner C --samples 0` at nominal matching, with the extracted array. Attempts 1 and 2 ran on the array as drawn before the dummy fingers were tied to the rails, which does not move a DC current.

## Preamplifier (`preamp_diode_current`)

At a slice's crossing its neighbours are out of balance, and the common mode of an unbalanced slice lies above that of a balanced one, so the averaging resistors bring about 1.5 uA into each output at tt and the diode carries that much less. The replica's current source is made wider than the slice's, so vbpre sets the slice's own source a little under its width share and the diode takes the current back.

| Attempt | Replica source | tt | ss_cold | ff_hot | Outcome |
|---|---|---|---|---|---|
| Starting point | 90 um, as the slice | 6.63 to 7.36 uA | 5.7 to 6.2 uA | 8.1 to 9.1 uA | missed at tt and ss_cold |
| 1 | 92 um | 7.40 to 8.34 uA | 6.43 to 7.18 uA | 8.60 to 9.99 uA | missed at ss_cold |
| 2 | 94 um | 8.51 to 9.53 uA | 7.53 to 8.35 uA | 9.68 to 11.17 uA | met, kept |

With attempt 2, 20 seeds at ss_cold gave an averaging ratio of 0.466, DNL within 0.16 LSB and INL within 0.27 LSB, and the nominal INL stayed at 0.06 to 0.07 LSB at every corner.

## First comparator (`comp1_load_share`)

| Attempt | Replica source | tt | ss_cold | ff_hot | Outcome |
|---|---|---|---|---|---|
| Starting point | 44 um, as the slice | 2.30 to 2.45 uA | 0.82 to 0.87 uA | 5.08 to 5.17 uA | missed at every corner |
| 1 | 48 um in 12 fingers | 5.02 to 5.10 uA | 2.22 to 2.29 uA | 9.47 to 9.49 uA | missed at ss_cold and ff_hot, not kept |
| 2 | diode 8 um and source 40 um in the slice and the replica (a sixth of the current) | 5.55 to 5.57 uA | no result: the DC sweep had not finished after 5 minutes | 11.07 to 11.19 uA | missed at ff_hot, not kept |
| 3 | diode 12 um and source 36 um in the slice and the replica (a quarter of the current) | 10.45 to 10.66 uA | 4.99 uA | 18.70 to 19.04 uA | the spread is still 3.8 to 1, not kept |

An operating point at slice 16's balance shows where the current goes. The replica's half tail carries 61, 80 and 99 uA at ss_cold, tt and ff_hot, and the comparator's tail 122, 159 and 197 uA, so the replica follows the tail's own triode and channel-length effects. The loss is at the outputs. In track, slices 15 and 17 sit one LSB either side of balance and are driven far apart (0.86 and 0.44 V at ss_cold), so through the 9.5 kohm links they bring a net 8 uA into each output of slice 16 at ss_cold and 4 uA at ff_hot, and the outputs rise 39 mV above vbpc at ss_cold. A wider replica source lifts every corner together, so no width brings 2.2 and 9.5 uA into one 25 % band. The spread needs neighbours that stay closer to balance in track, that is a first comparator with a lower track gain (a larger diode share), which also lowers the latch's margin over its load (design review V1). Attempts 2 and 3 give the diode a larger share of the current, which lowers the track gain. The spread between ss_cold and ff_hot falls only from about 6 to 1 to 3.8 to 1, so the neighbours' push stays the dominant term, and a larger share also costs the latch its margin over the load. None of the three attempts is kept, and `comp1_load_share` stays open with the starting point's figures. Attempts 2 and 3 ran on the sources of the sign-off run with only the first comparator's loads and the replica changed; their latch behaviour was not simulated.
