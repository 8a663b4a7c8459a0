# Latch rows

The rows `latch_swing`, `latch_errors` and `latch_equal` judge the first and second comparators of the mid-scale slice in the `latch` bench. The first-cut comparators in the sources miss them (11 mV at the c2clk edge at tt; no regeneration at ss_cold). The rework below is not in the sources. Every figure is from `signoff sim signoff/tokavel.toml latch --corner CORNER --samples 0` or `signoff sim signoff/tokavel.toml overdrive --corner CORNER --samples 0` on the rework, at nominal matching, on the schematic.

| Attempt | Change | latch swing tt / ss_cold / ff_hot | latch errors | overdrive_400 errors tt / ss_cold / ff_hot |
|---|---|---|---|---|
| 1 | First comparator with diodes at a twelfth of the current and replica-biased current sources (vbpc), tail 160 uA, pull-down while trk and ltch overlap; c2clk at the falling clock edge; bench with the real ladder and clock generator and a full-scale step at each trk edge | wrong sign at tt (last decision kept) | 5 of 5 at tt | not run |
| 2 | trk falls after the reset, kickback neutralisation, symmetric equaliser, StrongARM pair 4 um, c2clk ends as c1trk rises, loads halved (4 um diode, 44 um source), latch pair 12 um | 0.32 / 0.30 / 0.36 V | 0 at every corner | 16 / 16 / 0 |
| 3 | eight inv_16 on c1trk and c1ltch, 190 ps reset overlap, overdrive input moved 0.35 ns after each clock edge | not finished (bench with 36 first comparators as clock load ran over 10 minutes) | not finished | 0 / 16 / 0 |

Analysis: the three-slice bench under-loads the clock nets, so attempt 2's latch figures do not describe the converter. In the converter the serial steps after the falling clock edge (StrongARM decision, reset overlap, gate delays of the wide clock drivers) take about 1.3 ns at ss_cold, so the track-and-holds sample just after the next rising edge and the preamplifiers have 0.56 ns. Next: a bench whose clock nets carry the whole array's gates, and a shorter falling-edge chain at ss_cold (a faster StrongARM input stage, or the reset pulse from its own gate rather than the overlap of two wide phases).

The rework at attempt 3 is kept as `doc/attempts/latch_rework.patch`, a diff against the sources (`git apply doc/attempts/latch_rework.patch`); nothing in the build or CI reads it.
