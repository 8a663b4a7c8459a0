# Design failures

Each entry is a failure met while the converter was designed, with its cause and the fix that is now in the sources. The entries up to the StrongARM note date from the first cut. Every figure here is from the schematic, at tt unless the note names a corner, from the bench named in the note (`signoff sim signoff/tokavel.toml BENCH --corner tt`, or a copy of that bench's deck changed as the note says), at the design state before the fix.

## Converter operating point did not converge
In `sine_hf`, the operating point of the whole converter failed in every gmin and source step, and the transient fallback took minutes. The clock source started low, so the track-and-hold was in hold with its hold node floating and the 31 NAND latches were bistable. The clock source in the converter benches now starts high, so the operating point is taken in track with the first comparators latched, and it converges in the first gmin step.

## Converter transient far too slow
A 10 ns copy of `sine_hf` took 2 minutes, so a 128-sample record would have taken over an hour. ngspice lowers trtol to 1 when XSPICE devices are present, and reltol was 1e-4. The sign-off options are now `method=gear klu xtrtol=7` with the default reltol, and a 340 ns record takes 12.5 to 15 minutes on one core.

## Sine amplitude twice full scale
The first `sine_hf` run gave 12.9 dB SNDR with codes pinned at 0 and 31. The decks took `amp` as the peak differential amplitude but drove each side with `amp/2` of a value that was already the peak-to-peak figure, so the input was 1.5 V peak-to-peak. `amp` is now the peak differential amplitude (0.378 V at -0.5 dBFS, 0.424 V at +0.5 dBFS).

## End slices pulled outward by the averaging network
In `thresholds` at nominal matching, with 0.58 kohm averaging resistors the end thresholds moved out by 0.5 LSB, because the preamplifier pairs are still far from saturation four slices away and the crossed ring cannot stand in for the missing slices. The resistors are now 3.2 kohm, which leaves 0.06 LSB of nominal INL at tt in the CI run, with a mean sigma ratio of 0.38 over 20 seeds.

## Hold node followed the follower output
In a copy of `th` driven by the 190.625 MHz sine and the real clock generator, the held value kept moving by 70 mV during hold and the gain read 1.22. The 400 um follower had about 1.4 pF of gate capacitance against a 150 fF hold capacitor, so the follower output, still slewing at 0.4 mA, dragged the hold node through Cgs. The hold capacitor is now 0.6 pF with a 40 um switch, and the follower is 320 um at L 0.3 um with 0.7 mA, which leaves 0.3 mV of residual error after gain and delay.

## First comparator did not regenerate
In `latch`, the two outputs stayed 5 mV apart in latch mode. The 4 um latch pair had less transconductance than the diode loads. The latch pair is now 16 um at L 0.13 um, and a quarter-size cross-coupled pMOS pair trims the load conductance. A half-size cross-coupled pair held the previous decision through the track phase, so the quarter size is a limit, not a starting point.

## Preamplifier reset too weak
In `latch` with a full-scale input, the preamplifier outputs decayed with a 0.6 ns time constant during reset and the mid-scale slice repeated the overdriven decision. The 1 um nMOS reset switch barely conducts at the 0.7 V output level, where body effect leaves it almost no gate drive, and a 10 um nMOS was no better in `overdrive` (16 wrong decisions of 16). The switch is now an 8 um pMOS on an active-low `rstb`, and `overdrive` gives no wrong decision at any corner.

## Overdrive bench judged samples on the threshold
The `overdrive` bench counted idle samples at 0 V as decisions, which are free. The input now rests at full scale outside the test pattern, and the measurement ignores samples within 1 mV of the threshold.

## Device models outside their width range
A 32 um pMOS drawn as one finger gave a higher Vsg than a 16 um one. The kit's models are valid up to 10 um a finger, so every device now has fingers of 10 um or less.

## Kit selected by the environment
ngspice runs by hand loaded no PSP model and failed with "Unknown model type psp103va", because the shell's PDK variable names another kit and the kit's start-up file builds its model paths from it. Every script now sets `PDK=ihp-sg13g2` for its ngspice runs.

## Missing co-simulation image passed quietly
When the Icarus image named in d_cosim was missing, ngspice printed "Unable to open input file" and ran on with every code bit at 0. The sign-off tool treated that message as an error. The converter benches have since moved to XSPICE gates (see the co-simulation note below), which need no image.

## Unknown values hidden in the encoder
With `if (hot[k]) gray |= ...` an unknown one-hot bit took the false branch in simulation, so the reset test counted no unknown output even with the input register's reset removed. The OR plane now masks with `{5{hot[k]}} & ...`, so unknowns reach the output and the reset test catches a missing reset.

## Mismatch samples lost their operating point under KLU
Two of the 60 mismatch runs of the thresholds sweep stopped with "timestep too small" in the operating point when the sign-off options selected KLU. The same decks converge with Sparse, so the DC benches (`thresholds` and `th`) select Sparse in their own options.

## Clock drivers too weak for their loads
In `overdrive`, with 10 um reset switches, the reset phase rose over 1 ns and c1ltch over 0.4 ns, so the preamplifiers were hardly reset. The buffers had been chosen for fanout, not for the 0.3 to 0.5 pF that each phase drives. c1ltch and c1trk now come from inv_16, trk from buf_16 and rstb from inv_16, and the edges take under 0.1 ns.

## Latch bench changed its input at the latch edge
The first `latch` bench switched its input at the clock's rising edge, while the preamplifier was still amplifying, and both neighbours sat on the other side of the centre slice, so it reported wrong decisions that the converter does not make. The input now changes 0.3 ns after the edge, after trk and rstb, and the neighbours sit one LSB above and below, as in the array.

## StrongARM decides against a small input at ff_hot
In `latch` at ff_hot the second comparator decided against a 9 mV first-comparator input in two of five periods. Its outputs drive the NAND latch directly, and the latch's input load depends on the state it holds. Two inverters on each StrongARM output now drive the NAND latch, so each output sees one fixed load, and c2clk rises at the falling clock edge, after half a period of regeneration; `latch` gives no wrong decision at any corner.

## Co-simulated encoder voided a converter run
A 190.625 MHz run of `sine_hf` at ss_cold printed 72 'time reversal' errors from the Icarus shim, and the sign-off tool voided the run. d_cosim cannot abandon a time step that ngspice rejects after Icarus has advanced. The converter benches now run the encoder as XSPICE gates that `scripts/encoder_xspice.py` writes from a Yosys synthesis of the RTL, with every delay set, and ngspice rolls those back. `sine_lf` and `sine_hf` at ss_cold then finish with no error.

## Preamplifier diode current set by two unrelated mirrors
At slice 16's balance point the diode load carried 4.1 uA at tt, 0.08 uA at ss_cold and 16.8 uA at ff_hot, because its current was the difference between the nMOS tails and the pMOS current sources, which were biased from separate mirrors. The current sources now take their gate from a replica half-slice in the bias block, whose load is the slice's diode and current source both wired as diodes, so the diode's share is their width ratio (12 of 102 um). In `thresholds` at nominal matching the diode current at slice 16 is now 8.0 uA at tt, 6.3 uA at ss_cold and 10.2 uA at ff_hot.

## Thresholds moved by the follower's level
In `thresholds` the end thresholds moved inward by 0.82 LSB at ss_cold and outward by 0.46 LSB at ff_hot. The ladder midpoint was fixed at the typical follower level, so each pair saw a standing offset of +50 mV (ss_cold) or -73 mV (ff_hot), which unequal tail currents in a slice's two pairs turn into threshold error. The bench's reference now centres VRT and VRB on a replica of the track-and-hold at the input common mode, and the end shift is 0.06 LSB or less at every corner.

## End-slice tails crushed at the bottom of the range
In an operating point of `thresholds` at tt, slice 1's first tail sat at 63 mV of Vds with 58 uA against 80 uA, because its pair (5 um by 0.25 um at 40 uA) needed 0.40 V of Vgs at the bottom of the input range. The pairs are now 8 um by 0.5 um, whose longer channel lowers the threshold voltage in this kit, and the input common mode is 0.21 V, so the slope of slices 1 and 31 is within 10 % of slice 16's at every corner.

## Follower current source in triode at ss_cold
In `th` at ss_cold with the input common mode at 0.20 V, the gain fell to 0.942 at the top of a +0.5 dBFS input because the 0.7 mA current source ran at 1.1 uA/um and left no Vds margin. The current source now runs at 0.71 uA/um from its own bias diode (0.5 mA), which lifts the figure to 0.958 at a common mode of 0.21 V. The row stays open, and `doc/attempts/th_gain.md` records the attempts.

## Array layout failed DRC on its first draw
The kit's KLayout deck (`run_drc.py`, one thread) reported three slips on the first drawn `preamp_array`: supply columns stopped 0.1 um short of the tie's Metal1 (M1.b), 0.4 um by 0.3 um Metal2 pads were under the minimum area (M2.d), and 2 by 2 Via3 arrays were spaced 0.21 um against 0.22 um (V3.b). `layout/preamp_array.py` now extends the columns, draws larger pads and spaces the vias by the rule, and the deck reports zero errors.

## First comparator kept its last decision through track
This note and the ones after it come from the comparator rework (`doc/attempts/latch.md`), which is now in the sources. Their figures are from the schematic at nominal matching, from `signoff sim signoff/tokavel.toml latch --corner CORNER --samples 0` or the same with `overdrive`, run on the state of the rework that each note describes.

In the reworked first comparator (diodes carrying a twelfth of the current beside replica-biased current sources, not yet in the sources), the latched outputs decayed in track with a time constant of about 0.45 ns, so each decision leaked into the next: in `latch` at tt the comparator decided the same way for +1 mV and -1 mV. A pull-down of both outputs while c1trk and c1ltch overlap, then a series equaliser, cleared the state in the three-slice bench; under the whole array's clock load that overlap vanished (see 'Overlap reset lost under the array's clock load'), and a pMOS equaliser on its own pulse, c1eqb, now clears it.

## First comparator's reset kicked the preamplifier
Pulling the first comparator's outputs down while the preamplifiers amplified put up to 15 mV on the preamplifier outputs through the input pair's gate-drain overlap, with the sign of the last decision. The rework first moved trk's falling edge after the reset, so the kick landed on shorted preamplifier outputs, and added 7 fF neutralisation capacitors that turn output steps into common mode. That put the sampling instant at the end of a long chain (see 'Falling-edge chain too long at ss_cold'). The pull-down is now gone: the pMOS equaliser only joins the outputs, the neutralisation capacitors stay, and trk falls at the clock edge; `latch`, whose preamplifiers amplify while the equaliser works, gives no wrong decision at any corner.

## Equaliser with unequal gates gave a standing offset
A two-device equaliser gated by ltch on one side and trk on the other injected its channel charge unequally at release and gave the first comparator a standing offset of about 30 mV at every corner in `latch`. A three-device equaliser with ltch in the middle released symmetrically and the offset went. The single pMOS equaliser that replaced it is symmetric by construction, one device between the two outputs.

## StrongARM precharge kicked the first comparator
With c2clk high until the next rising edge, the StrongARM's precharge fell just before the first comparator latched, and the side it had discharged kicked its input with the sign of the last decision: a +4.5 mV error at ss_cold in `latch`. c2clk now falls with clkd, as c1trk rises and the equaliser pulse starts, so the kick lands while the first comparator's outputs are being joined.

## Latch bench under-loaded the clock nets
The three-slice `latch` bench passed at every corner (swing 0.32, 0.30 and 0.36 V at tt, ss_cold and ff_hot) while `overdrive` on the whole converter failed 16 of 16 decisions at tt: 39 slices' steering, pull-down and equaliser gates slowed c1trk and c1ltch to 0.3 to 0.4 ns edges, and the overlap that resets the first comparator vanished. Eight inv_16 per phase and a 190 ps overlap then passed `overdrive` at tt and ff_hot. The bench now carries the other 36 first comparators as two instances of 18 (`m=`) on the same clock nets, written by `ip/generate.py` (see 'Latch bench stalled under KLU' for how it was made to finish).

## Falling-edge chain too long at ss_cold
With the StrongARM's window (190 ps delay cell) and the reset overlap (190 ps) in series after the falling clock edge, at ss_cold trk fell 0.06 ns after the next rising edge, leaving the preamplifiers 0.56 ns to amplify, and `overdrive` at ss_cold decided 16 of 16 wrong. Fixed: trk now falls through two gates from the buffered clock (a NAND of the clock and its delayed copy), independent of the first comparator's phases, so the preamplifiers amplify for nearly half a period; the first comparator's reset follows the StrongARM's window while the preamplifiers already amplify. `overdrive` then gives no wrong decision at tt, ss_cold and ff_hot, at 400 and at 500 MS/s.

## Latch bench samples could not be exact through the track-and-holds
With the real track-and-holds in the reworked `latch` bench, a full-scale step followed by a return to 1 mV within one track phase left the held value 4.7 mV off at tt, so the sample was not the 1 mV the rows judge. The reworked bench drives the held-signal bus from an ideal source through 50 ohm, with the step gated by trk, so each sample is exact and the step still arrives at the trk edge.

## Latch bench changed the sample before the preamplifiers were reset
The first reworked `latch` bench changed its sample at the clock edge, before trk rose, so the preamplifiers saw the next sample while the first comparator latched the last one, and every period counted as an error. The sample now appears 0.8 ns after the clock edge, while the preamplifiers are reset.

## SR latch started metastable
In the reworked `latch` bench at ss_cold, q and qb sat at 0.53 V from the operating point until the first decision, and `latch_equal` read 1 ns. The bench now sets `.ic v(q)=0`, so the latch starts in a defined state.

## Overdrive input moved while the slow corner sampled
With the rework's later sampling instant, at ss_cold trk fell 0.06 ns after the next rising clock edge, while the `overdrive` input ramped 0 to 100 ps after that edge, so fewer than eight samples of each sign sat near the threshold and the post refused the run. The reworked bench moves its input 0.35 ns after each rising edge; the sampling instant itself is the open failure above.

## Load comparators' inputs wired to nothing
The first reworked `latch` bench with 36 first comparators as clock load gave their inputs through E sources controlled by v(vdda, vdda), so every load comparator sat exactly balanced and the run stopped with 'timestep too small' at every corner. Plain voltage offsets from a buffered vbpre replaced them; that bench then ran over 10 minutes and did not finish (see the next note).

## Latch bench stalled under KLU
With the 36 load comparators on the clock nets, `latch` did not finish within 10 minutes at any corner. A copy of its deck took 189 s for the first 0.5 ns at tt with KLU, 1.7 s with ngspice's Sparse solver, and 2.9 s with KLU when the loads were one comparator each rather than `m=18`; the load comparators regenerate on isolated outputs. The `latch` deck now selects Sparse in its own options, and the whole bench runs in about 2.5 minutes.

## Overlap reset lost under the array's clock load
With the whole array's clock load in `latch`, the overlap of c1trk and c1ltch that pulled the first comparator's outputs down and joined them was about 100 ps between 50 % points with 150 ps edges, so at tt the outputs still stood 108 mV apart after it and decayed with a time constant of about 0.45 ns; every period decided the same way (5 errors at each corner). The pull-down and the three-device equaliser are replaced by one 12 um by 0.13 um pMOS between the outputs, gated by its own active-low pulse c1eqb from clkd's fall to clke's fall, while the latch pair is off.

## Equaliser pulse eaten by its drivers
The first c1eqb pulse spanned one 200 ps delay gate and passed a slow NOR output and four gates; in a copy of `latch` at tt it reached only 0.70 V, then 0.25 V for about 100 ps, and left 126 mV between the outputs. The pulse now spans a dlygate4sd3 (370 ps at tt in the delay table), starts from clkd through an inv_2 rather than from the NOR, and the NOR that starts c1trk drives one inv_8 only. In `latch` the outputs then part by the sign of each 1 mV sample at every corner.

## Clock drivers with a fan-out of eight
Each first-comparator phase went through one inv_16 into eight inv_16, a fan-out of eight at the inner stage and about 0.4 ns from clkd to c1trk at tt in `latch`. With the pull-down gone each phase carries about 0.7 pF, and an inv_8 into three inv_16 gives a fan-out near five at each stage.


## Same-sign sample after an opposite full-scale step
With samples of +1, +1, -1, -1 mV and the opposite full scale at each trk edge (`latch` with `repeat=1`), ss_cold decided 3 of 10 samples wrong, each the second of a same-sign pair; the alternating pattern had hidden this, because there the step's residue had the sign of the coming sample. At the 0.61 V output level of ss_cold the preamplifier's 8 um pMOS reset switch has little overdrive, so the outputs still stood 205 mV apart during reset and 15 mV apart when trk fell. Not fixed: the preamplifier is frozen by the drawn array, and the row `latch_repeat_errors` stands in `signoff/pending`.

## Wider equaliser slowed the first comparator
To clear the memory seen with ss transistors and bcs passives in the crossing runs, a 24 um equaliser with four output drivers on c1eqb was tried in `latch`. The added output capacitance and charge raised the regeneration time constant at ss_cold from 205 to 225 ps and gave one wrong decision there in the alternating pattern, and the ss_bcs case still failed. The 12 um equaliser stays, and the crossing miss stands in `signoff/pending`.

## Track-and-hold gain fell after the bias rework
When vbp was copied from the input diode rather than through the vbn mirror chain, the followers lost the 4 to 20 % of extra current that the chain had given, and `th` at ss_cold fell from 0.958 to 0.952 at the ends of a +0.5 dBFS input (CI run of the comparator rework, schematic). Fixed with the third attempt of the attempts record of the track-and-hold gain, a current source of 980 um by 1 um (0.47 mA at tt, 0.40 mA at ss_cold): 0.979, 0.970 and 0.980 at tt, ss_cold and ff_hot and at least 0.970 at the five crossings (`th`, extracted array).

## Planted fault's bench crashed with a longer follower source
With the followers' current source at 980 um by 1 um (0.47 mA at tt), the whole `bash .ci/run` met `th_gain` but failed its faults check: under the planted neutralisation fault the first comparator in `latch` at ss_cold never reached 0.1 V, so the post stopped with an error rather than a count of wrong decisions, and an error is not a catch (schematic). The change was taken back at first. The latch post now counts a period whose first comparator holds less than 0.1 V of the right sign at the c2clk edge as a wrong decision, so the fault is caught with 5 errors at each corner, and the longer source is back in the sources.


## Fictitious junction on every preamplifier output
The extracted array put a 25.6 um2, 247.5 um source junction on one dummy finger of each preamplifier output, about 26 fF that is not drawn. The dummies at the island ends had drain, gate and source on the output, and for such a shorted device Magic's netlister wrote the node's Metal1 area and perimeter as its junction. Every dummy finger now has its gate and outer diffusion on its own rail, the dummies are listed in the slice's schematic so LVS matches them, and the output's extracted junction equals its drawn Activ (37.8 um2, 183 um). The output capacitance is now 139 fF extracted against 138 fF in the schematic at ss_cold (`array`, `out_cap_ff`).

## Device probes lost in the extracted array
The first `thresholds` run on the extracted array stopped with "no such vector d1p", because the extraction renumbers the devices and the bench read the diode currents from the slices' own devices. The bench now reads each diode's current from a copy of the diode at the same Vsg, driven from the slice's output by a controlled source outside the array.

## Extraction of the array refused its own configuration
`signoff extract signoff/preamp_array.toml` failed with "there is no file build/extracted/preamp_array.merged.spice" once the configuration named the merged netlist as the array's extraction, since that file is made from the extraction. The configuration takes the path from a variable, and `make extract` runs the extraction with `-D merged=`, which takes the key away, before it merges the fingers.

## Preamplifier diode current low at the crossings
The diode loads of slices 1, 16 and 31 carried 6.6 to 7.4 uA at tt and 5.7 to 6.2 uA at ss_cold against 7.05 to 11.75 uA, because the unbalanced neighbours push about 1.5 uA into a balanced slice through the averaging resistors. The bias replica's current source is now 94 um against the slice's 90 um, which gives 8.5 to 9.5, 7.5 to 8.3 and 9.7 to 11.2 uA at tt, ss_cold and ff_hot (`thresholds`, extracted array).

## Equaliser pulse eaten at ss_cold
With the equaliser started earlier, a NAND2_2 into one inv_8 and three inv_16 left c1eqb no lower than 0.49 V at ss_cold, so the pMOS equaliser, which conducts only near the bottom of c1eqb's swing at a 0.6 V output level, barely turned on (`latch`). Two NAND2_2 and two inv_8 in parallel now drive five inv_16.

## Equaliser too short at ss_cold
A 280 ps equaliser pulse left up to 60 mV of a 0.6 V decision at ss_cold and gave 2 wrong decisions in `latch`. The pulse is now a dlygate4sd2 long, 370 ps at ss_cold, and it still ends 173 ps before the rising edge there.

## First comparator latched before it stopped tracking
When c1ltch was taken from a fast NAND, it rose before c1trk fell, so the latch pair started while the input pair still conducted. c1ltch's path now goes through a NAND2_2 with its inputs joined, whose slow fall puts c1ltch 30 to 60 ps after c1trk's fall (`latch` at every corner).

## Latch bench load overstated
The `latch` bench first carried 95 fF more on each preamplifier output, the review's estimate of the extracted load less the schematic's, and gave 22.6 mV of reset residue at ss_cold. The array bench measured the difference at under 2 fF at every corner once the dummies were listed in the schematic, so the added load was taken out, and the residue with the same switch fell to 10.1 mV.

## Wider reset lost repeated-sign decisions at ff_hot
A reset switch of 24 um (and 48 um) cleared more of a full-scale step at ss_cold, but its channel charge lifts the preamplifier's output common mode at each rstb edge, and at ff_hot 3 (and 5) of 10 samples of 1 mV whose sign repeats were decided wrong in `latch`. The 48 um switch was rejected. The 24 um switch is kept for the next note's reason, and `latch_repeat_errors` stays open (attempts record of the preamplifier reset).

## Overdrive at 500 MS/s failed with the narrow reset
With the 8 um reset switch and the reworked clock, the whole sign-off run decided 14 of 16 samples wrong in `overdrive` at 500 MS/s at ss_cold, where the reset has about 0.4 ns to clear a full-scale step, and a 10 ps time step gave the same 14. The 24 um switch, with 10.1 mV of residue at 400 MS/s against 29.5 mV, keeps those decisions right, so it is the one drawn.

## First judged latch period after the operating point
At ss_cold the first judged period of `latch` follows an operating point in which the first comparator is latched at 0.68 V, and its kick of about 2 mV is as large as the sample at the preamplifier's output, so small changes of the sources turned that period's decision either way. A defined start state moved the failure to ff_hot and was taken out. Not fixed; the final runs decide it right.

## Converter runs timed out in CI
The first whole `bash .ci/run` with the extracted array in the converter benches voided `sine_hf`, two `sine_lf` runs and all six `overdrive` runs: ngspice had not finished after the benches' 30 and 10 minutes. Fourteen ngspice processes shared the eight cores in that run (the sign-off's eight and six of other work), and the extracted array's 7,300 capacitors lengthen each run; `sine_lf` at ss_cold finished in 28 minutes there against 18 minutes on a machine with five runs side by side. The benches' time-outs are now 45 minutes for the sines and 20 for `overdrive`, and the CI run is made with nothing else on the machine.

## Threshold sweep lost its first point at ss_cold
In the CI run of the three-finger reset, the nominal `thresholds` run at ss_cold failed gmin and source stepping at the sweep's first point (-0.45 V, every slice driven hard), fell back to a transient operating point and was voided after 5 minutes, while the 20 mismatch samples at the same corner converged (extracted array). The deck now puts a 1 Tohm shunt on every node (`rshunt=1e12`), which converges that point without stepping failures in 46 s and moves no figure of that run: INL 0.0687 LSB, slopes 0.947 and diode currents 7.52 to 8.34 uA, as before.

## Follower current above its design value

The followers' current source was written down as 0.35 mA, 3.5 times a 100 uA bias diode. Reading the operating point of `th` showed 0.47 mA at tt, 0.40 mA at ss_cold and 0.54 mA at ff_hot: the copy of the input diode that feeds the pMOS diode (`xmq`) has its drain at vbp, 0.76 V at tt against the input diode's 0.32 V, and at 0.5 um it carries 134 uA rather than 100 uA. The gain rows were met with these currents, so the sizes stay and the comments in the bias and track-and-hold netlists now give the real currents (DC operating point of `th` at each corner, extracted array). The benches' reference track-and-hold runs its follower from 100 uA directly, so the ladder's midpoint sits 18 mV (tt), 30 mV (ff_hot) and 9 mV (ss_cold) below the held signal's common mode at zero input. Both pairs of every slice see that shift alike.

## Reset switch with an even finger count

The first complementary reset had a 48 um nMOS in six fingers. With an even count the kit's model puts both outer diffusions on the same net, so one output carried 2.4 fF more than the other (172.8 against 175.2 fF in the array bench at ss_cold) and the reset residue was skewed by sign, +1.45 and -1.53 mV. Five fingers put one outer diffusion on each output, and the residue became a symmetric 1.33 mV (`latch` and `array`, schematic). The kept switch has 60 um in five fingers.

## Reset phase coupled into one held input

With the complementary reset drawn, the pair row's gate tracks ran inp, refp, rst, inn, refn, so the rst track lay beside the thn track in every slice. The extraction gave 153.7 fF from rst to thn and 51.2 fF to thp, and rst's fall after the sampling instant kicked the held signal differentially. `overdrive` decided 8 of 16 samples wrong at tt and at ff_hot, and `sine_lf` had 2 LSB of largest error at every corner (whole CI run, extracted array). The schematic, which has no wiring, had decided every sample right. Ordering the tracks inp, refp, rst, refn, inn put both held inputs two tracks from rst (51.2 and 45.5 fF), and `overdrive` on the new extraction decided every sample right at tt and ff_hot. The fix is in the release with the complementary reset.

## Ring closure pushed the end slices out

The averaging network's ring was closed with one unit resistor from slice 35 to slice -3, crossed. At nominal matching slices 1 and 31 then sat 1.7 mV (0.07 LSB) outside the line through the other slices at ss_cold, and the diodes of those slices carried 6.95 uA with ss transistors and bcs passives, under their 7.05 uA. The closing resistor brings round slice 35, fully saturated, where a real neighbour of slice -3 would still be partly linear, so the ends were pulled too hard. That systematic error was half of the averaged array's spread, and the averaging ratio over 20 seeds sat at 0.47 to 0.50 against 0.5 once the reset's new devices had changed the mismatch draws. Four unit resistors in series leave under 0.2 mV at every corner, the averaging ratio became 0.41 to 0.42 on the extracted array, and the diode current at that crossing 7.62 uA (`thresholds`, nominal and 20 seeds, and the crossing record).

## Reset phase reached thp more than thn through the gate columns

With the gate tracks ordered inp, refp, rst, refn, inn, the five Metal1 columns of each nMOS reset gate still ran under the thp rail on their way up to the rst track, and under no rail above it. The extraction gave rst 51.2 fF to thp and 45.5 fF to thn over the array, and rst's fall after the sampling instant moved slice 16's clocked threshold 1.83 mV above its DC threshold at ss_cold at nominal matching (`chain`, extracted array), against 0.10 mV on the schematic. Setting both couplings equal in a copy of the extracted netlist left 0.35 mV; adding 87 fF to thp, whose wiring carries less than thn's, left 1.63 mV, so the rst imbalance was the cause. Each rst column now runs on past its track under the refn and inn rails, which gives 51.2 and 49.8 fF and a nominal shift of 0.71 mV. The 20-seed chain run has not been repeated on this layout.

## Model's follower slew read from the edge's feedthrough

The model bench first took the follower's slew rate as the fastest change over 20 ps after a full-scale step of a track-and-hold copy. That window caught the jump that the step couples through the follower's gate-source capacitance, 1.18 V/ns at tt, while the output then rose at 0.26 V/ns and was still rising when trk fell. With that figure the model kept 30.2 dB at 190.625 MHz for a follower current source drawn at a tenth of its width, a slip that makes the follower rise ten times more slowly. The rate is now the mean slope from 30 % to 70 % of the step (0.26, 0.23 and 0.30 V/ns up at tt, ss_cold and ff_hot), the nominal SNDR is unchanged (31.0 dB at tt), and the same slip gives 11.8 dB, which is the planted fault on `model_sndr_typ` (`model` bench at tt, nominal matching; 10.7 dB once the model also took the arrays' load, source bd3067e).

## Held difference shrinks during hold

Reading the 9.375 MHz record's codes against its input showed the converter's clocked thresholds spread wider than the DC ones: the step between them, referred to the input, is 25.07 mV at tt, 25.51 mV at ss_cold and 25.19 mV at ff_hot, where the DC thresholds and the model give 24.7 to 24.9 mV (`sine_lf` of `make model-agreement`, extracted array). At ss_cold thresholds 1 and 31 sit near -387 and +387 mV. A converter run at a constant 0.3 V input at ss_cold (a copy of the `power` deck with a DC input) showed where the gain goes: thp - thn falls from 0.987 of the input when trk falls to 0.935 when c1ltch rises 1.35 ns later, and the hold nodes lose 2.7 % of their difference over the same time. The likely path is the preamplifier outputs, which move after the hold, pulling the follower outputs through the input devices' gate-drain capacitance, and the follower's large gate-source capacitance carrying part of that back onto the 0.6 pF hold node; the run does not separate the two. With alternating full-scale samples, the follower is still slewing up when the next latch comes, and the held difference overshoots by up to 20 %. The directed thermometer bench shows the same at ss_cold: for a -16 mV input after -400 mV the held difference goes from -65 mV when trk falls to +55 mV, so slice 16's clocked threshold sits about 18.5 mV towards the previous sample. All converter rows are met with this loss, but it takes up to half an LSB of the code-error margin at full scale at ss_cold. A larger hold capacitor or a follower whose gate-source capacitance is bootstrapped would reduce it. The model now takes the share of the held difference left at the latch from a held pair loaded by the averaged arrays (0.977, 0.948 and 0.979 of the unloaded copies' at tt, ss_cold and ff_hot at a constant input), which brings its 9.375 MHz SNDR within 2 dB of the transistors' at every corner; the memory of the previous sample is not in it. The same memory costs the 190.625 MHz record at ss_cold 6.7 dB against tt: 24.23 dB with 2 missing codes (`make sine-corners`, source 5d94cd3, extracted array), where no row asks for it. The memory is now reduced by the larger hold capacitor and follower current of the next entry, and the shrinking held difference stands in `signoff/pending` as `clocked_thresholds_ends`.

## Model bench's comparator gain swamped by mismatch

The model bench measured the first comparator's gain at the c2clk edge on two copies driven at plus and minus 0.1 mV. In the first whole CI run with the model rows, 40 of the 60 mismatch samples gave no figure: the copies carry their sample's offset (2.2 mV sigma), both regenerated the same way (0.737 and 0.762 V at tt, sample 3), and the bench stopped, as it must when the swings do not follow the input's sign. The copies are now written from the netlist's own `comp1` with `mm_ok=0` on each kit device, so they run at nominal matching inside the sample, while every other device of the sample keeps its mismatch. The gain only refers the StrongARM's offset to the input, where it is a few microvolts. Six samples at each corner then gave 29.55 to 31.36 dB (`signoff sim signoff/tokavel.toml model --corner tt,ss_cold,ff_hot --samples 6`, source e47c388).

## Held signal remembers the previous sample

At ss_cold the 190.625 MHz record gave 24.23 dB with 2 missing codes and 2 LSB of largest error (`make sine-corners`, source 5d94cd3, extracted array), 6.7 dB under tt. After a large upward step the pMOS follower is cut off while its current source slews the output up into the averaged arrays' 1 pF; the 0.87 ns track phase at ss_cold ends before it settles, and as its channel forms again in hold it takes its charge from the floating 0.6 pF hold node, which moves in the step's direction. The hold capacitor is now 1.2 pF with an 80 um switch and 40 um dummy, and the follower and its current source are 1.5 times wider (480 um and 1470 um, 0.70 mA at tt, the architecture's budget), so every device keeps its current density and the DC gain and level are unchanged. The same record at ss_cold now gives 29.14 dB, no missing code and 1 LSB (`signoff sim signoff/tokavel.toml sine_hf --corner ss_cold`, extracted array); the attempts are in the track-and-hold memory record. A full-scale step inside one track phase still leaves its mark: in the directed thermometer bench at ss_cold the held difference moves by about 46 mV in hold after a 400 mV step, and slice 16's clocked threshold sits 18.8 mV below mid-scale after minus full scale and 19.3 mV above it after plus full scale. Read on the 190.625 MHz sine itself (a copy of the `sine_hf` deck cut to 45 ns, nominal matching, extracted array), the hold nodes' difference still moves in hold, between trk's fall and c1ltch's rise, by up to 48 mV at ss_cold and 50 mV at ff_hot, against 70 mV with the 0.6 pF capacitor at ss_cold, while the follower outputs' difference moves by up to 149 and 116 mV as they settle. The move grows with the step from the sample before, so it acts mostly as a gain and phase on a sine, which is why the held SNDR rose to 42.5 dB; on a broadband signal it is intersymbol interference of about an eighth of the step. It is reduced, not removed.

## Model's code error read against the clock edge

The model bench printed a largest code error of 4 to 6 LSB for the 190.625 MHz record (`max_error_lsb`; 4 at tt and 6 at ss_cold in `signoff sim signoff/tokavel.toml model --corner tt,ss_cold,ff_hot --samples 0` on source cd42706), where its SNDR of 31 dB and the transistors' 1 LSB left no room for such errors. It took each code's ideal value from the input at the sampling clock's falling edge, while the model samples its trk delay later (307 ps at tt, 457 ps at ss_cold), and at 190.625 MHz the input moves up to 5.4 LSB in 300 ps. The reference is now taken at the model's own sampling instant, with a test whose record is sampled 300 ps late. Recomputed from the same runs' parameters, the largest error is then 2, 3 and 2 LSB at tt, ss_cold and ff_hot; the rest is the hold node's lag in track (its time constant reaches 123, 271 and 98 ps at the top of the swing), which the transistors share; their figure is read against the encoder clock's edge less the latency rather than the sampling instant. No row reads the 190.625 MHz code error. The 9.375 MHz figures, which move 20 times less, and every SNDR are unchanged.

## Directed bench without centres for the new track-and-hold

With the 1.2 pF track-and-hold, the thresholds after a full-scale sample were not known, and the bench's search only reaches about 1 mV from its centres. A first run with an 8 times wider step from 0 mV stopped without a bound, its upward search ending at -7.5 mV, the end of its reach. A second run with that step from -12 and +12 mV (`signoff sim signoff/tokavel.toml therm_directed --corner ss_cold --at step=2m ...`, extracted array), put the thresholds at -19.0 and +19.4 mV within 0.25 mV, but stopped too, because its last step was still 0.25 mV. With the centres moved to -18.9 and +19.35 mV the normal search converged, at -18.76 and +19.33 mV, each bracketed within 31 uV (`make therm-directed`, source cd42706, extracted array).
