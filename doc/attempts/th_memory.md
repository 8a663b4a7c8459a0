# Track-and-hold memory at ss_cold

After a full-scale sample the held difference kept moving for about 1.5 ns after trk fell at ss_cold, so a sample depended on the one before it. The 190.625 MHz -0.5 dBFS record at ss_cold gave 24.23 dB with 2 missing codes and 2 LSB of largest error (`make sine-corners`, source 5d94cd3, extracted array), 6.7 dB under tt. The attempts on the model are in the record of the model of the track-and-hold's memory; these are the attempts on the circuit.

## Mechanism

The pMOS follower's output rises through its current source. After a large upward step of the hold node the follower is cut off while the current source slews its output up into about 1 pF (the averaged arrays' input and 120 fF of bus). As the output catches up, the follower's channel forms again, and its gate-source charge comes from the hold node, which floats once trk falls. The hold node therefore moves in the direction of the step during hold. The track phase is about 0.87 ns at ss_cold, too short for the follower to finish slewing and settle at 0.40 mA.

## Rig

A copy of the `sine_hf` converter deck at ss_cold (the deck and netlist that `signoff sim signoff/tokavel.toml sine_hf --corner ss_cold` writes, extracted array, nominal matching), cut to 45 ns, with the track-and-hold's devices set by a script and the difference of the follower outputs (thp - thn) read when c1ltch rises after each trk fall. A sine of 190.625 MHz with an offset is fitted to the 15 held values after 5 ns, and the residue gives a held-difference SNDR and its largest error. These runs were made by hand outside CI, one ngspice per run, about 3 minutes each. Under the same analysis the release's track-and-hold gives 34.9 dB and 14.0 mV.

| Attempt | Switch, hold capacitor, follower, current source | Held SNDR | Largest error | Held amplitude | Outcome |
|---|---|---|---|---|---|
| start | 40 um, 0.6 pF, 320 um, 980 um (0.47 mA at tt) | 34.9 dB | 14.0 mV | 420.3 mV | the release |
| 1 | 80 um, 1.2 pF, 480 um, 1470 um (0.70 mA at tt) | 42.5 dB | 5.9 mV | 418.9 mV | kept: within the architecture's 0.7 mA budget for each follower, the same current density and DC levels as the start, so `th_gain` is unchanged |
| 2 | 120 um, 1.8 pF, 480 um, 1470 um | 42.3 dB | 4.5 mV | 399.0 mV | not kept: the larger capacitor loses 5 % of the amplitude at 190 MHz and the SNDR no more |
| 3 | 80 um, 1.2 pF, 640 um, 1960 um (0.93 mA at tt) | 44.6 dB | 4.8 mV | 432.7 mV | not kept: 2.1 dB more for a third more follower current, above the architecture's budget |

An earlier version of the same rig, whose analysis script was lost with the machine's temporary files and which gave 32.5 dB and 16.6 mV for the release, showed the same ordering: a larger hold capacitor alone (1.2 pF with an 80 um switch: 36.7 dB, 8.7 mV), more current source alone (1.5 times: 33.9 dB, 12.0 mV), and a longer follower (480 um at L 0.5 um: 24.5 dB, 39.6 mV, worse, from its larger gate charge) each did less than the capacitor and the current together. Those figures are not comparable with the table's and are given for the ordering only.

Scaling the follower and its current source together by 1.5 keeps every device at the same current density, so the `th` bench gives the release's DC figures at ss_cold (gain_min 0.9701, cm_v 0.72023) and tt and ff_hot within 0.001 of them (`signoff sim signoff/tokavel.toml th --corner C`, source of this release). A 1.5 times current source with the 320 um follower had given gain_min 0.9557 at ss_cold, under the row.

## Result in the converter

With attempt 1, `signoff sim signoff/tokavel.toml sine_hf --corner ss_cold` (extracted array, nominal matching) gives 29.14 dB, no missing code and 1 LSB of largest error, where the release gave 24.23 dB, 2 missing codes and 2 LSB.

What is left shows in the directed thermometer bench at ss_cold, which steps the input by 400 mV at 0.65 ns after a rising edge: the follower outputs are still 15.6 mV short of the step when trk falls (a run of the bench with an 8 times wider search, at a -19 mV sample), and in hold their difference then moves by about 46 mV in the step's direction, so slice 16's clocked threshold sits about 19 mV towards the full-scale sample before it (-18.76 mV after minus full scale and +19.33 mV after plus full scale, `make therm-directed`). That is a full-scale step inside a 0.87 ns track phase, which a band-limited read-channel signal does not make; the sine at the same corner moves at most 377 mV between samples but changes gradually, and loses 5.9 mV at most. Read on the 190.625 MHz sine itself (a copy of the `sine_hf` deck cut to 45 ns, nominal matching, extracted array), the hold nodes' difference still moves in hold, between trk's fall and c1ltch's rise, by up to 48 mV at ss_cold and 50 mV at ff_hot, against 70 mV with the 0.6 pF capacitor at ss_cold, while the follower outputs' difference moves by up to 149 and 116 mV as they settle. The move grows with the step from the sample before, so it acts mostly as a gain and phase on a sine, which is why the held SNDR rose to 42.5 dB; on a broadband signal it is intersymbol interference of about an eighth of the step. It is reduced, not removed. Taking the step's memory out would need a track phase long enough for the follower to settle, or a follower that does not cut off (class AB), which is a change of the clock plan or of the block's topology and is not made in this release.
