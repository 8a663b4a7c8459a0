# Latch rows

The rows `latch_swing`, `latch_errors` and `latch_equal` judge the first and second comparators of the mid-scale slice in the `latch` bench. The first-cut comparators missed them (11 mV at the c2clk edge at tt; no regeneration at ss_cold). The rework below reached them at its fourth attempt, which is now in the sources. Every figure is from `signoff sim signoff/tokavel.toml latch --corner CORNER --samples 0` or `signoff sim signoff/tokavel.toml overdrive --corner CORNER --samples 0` on the rework, at nominal matching, on the schematic.

| Attempt | Change | latch swing tt / ss_cold / ff_hot | latch errors | overdrive_400 errors tt / ss_cold / ff_hot |
|---|---|---|---|---|
| 1 | First comparator with diodes at a twelfth of the current and replica-biased current sources (vbpc), tail 160 uA, pull-down while trk and ltch overlap; c2clk at the falling clock edge; bench with the real ladder and clock generator and a full-scale step at each trk edge | wrong sign at tt (last decision kept) | 5 of 5 at tt | not run |
| 2 | trk falls after the reset, kickback neutralisation, symmetric equaliser, StrongARM pair 4 um, c2clk ends as c1trk rises, loads halved (4 um diode, 44 um source), latch pair 12 um | 0.32 / 0.30 / 0.36 V | 0 at every corner | 16 / 16 / 0 |
| 3 | eight inv_16 on c1trk and c1ltch, 190 ps reset overlap, overdrive input moved 0.35 ns after each clock edge | not finished (bench with 36 first comparators as clock load ran over 10 minutes) | not finished | 0 / 16 / 0 |
| 4 | trk falls through two gates from the clock edge; the pull-down and overlap reset replaced by a pMOS equaliser on its own pulse c1eqb (clkd to clke, a dlygate4sd3); c2clk ends with clkd; each phase an inv_8 into three inv_16; bench with the other 36 first comparators as two `m=18` loads, solved with Sparse | 0.49 / 0.40 / 0.44 V | 0 at every corner | 0 / 0 / 0 (and 0 / 0 / 0 at 500 MS/s) |

Analysis of attempts 1 to 3: the three-slice bench under-loaded the clock nets, so attempt 2's latch figures did not describe the converter. In the converter the serial steps after the falling clock edge (StrongARM decision, reset overlap, gate delays of the wide clock drivers) took about 1.3 ns at ss_cold, so the track-and-holds sampled just after the next rising edge and the preamplifiers had 0.56 ns.

Attempt 4 took the sampling instant out of that chain and gave the first comparator's reset a phase of its own. With the whole array's clock load in `latch` the overlap reset of attempt 3 left 108 mV between the outputs at tt and every period decided alike, and the first equaliser pulse (one sd2 delay gate) was a runt; the failure notes 'Overlap reset lost under the array's clock load' and 'Equaliser pulse eaten by its drivers' give the figures. In the kept state, at tt, c1ltch rises 0.30 ns after the clock's rising edge (50 % points), trk falls 0.23 ns after the falling edge, c2clk is high from 0.28 to 0.50 ns after it, c1trk rises at 0.55 ns and c1eqb is low from 0.57 to 0.89 ns; at ss_cold the same events come at 0.45, 0.35, 0.44 to 0.76, 0.84 and 0.87 to 1.28 ns, and at ff_hot at 0.22, 0.17, 0.20 to 0.37, 0.41 and 0.43 to 0.70 ns (`latch`). The regeneration time constant printed by `latch` is 176, 205 and 194 ps at tt, ss_cold and ff_hot, q and qb are equal for at most 55, 95 and 40 ps, and the output swing at the c2clk edge follows the sign of each 1 mV sample in every period, including the periods where the opposite full scale arrives at the trk edge (review V5).

The latch figures are from `signoff sim signoff/tokavel.toml latch --corner CORNER --samples 0` and the overdrive figures from the same with `overdrive`, on the schematic at nominal matching, on the sources as committed with this record. Attempt 3's state is in the project's history (the patch kept beside this record until the rework landed).
