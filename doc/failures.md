# Design failures

Each entry is a failure met while the first cut was designed, with its cause and the fix that is now in the sources. Every figure here is from the schematic at tt, from the bench named in the note (`signoff sim signoff/tokavel.toml BENCH --corner tt`, or a copy of that bench's deck changed as the note says), at the design state before the fix.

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

## Missing co-simulation image passes quietly
When the Icarus image named in d_cosim is missing, ngspice prints "Unable to open input file" and runs on with every code bit at 0. The sign-off tool treats that message as an error, and `make encoder` builds the image before any bench runs.

## Unknown values hidden in the encoder
With `if (hot[k]) gray |= ...` an unknown one-hot bit took the false branch in simulation, so the reset test counted no unknown output even with the input register's reset removed. The OR plane now masks with `{5{hot[k]}} & ...`, so unknowns reach the output and the reset test catches a missing reset.

## Mismatch samples lost their operating point under KLU
Two of the 60 mismatch runs of the thresholds sweep stopped with "timestep too small" in the operating point when the sign-off options selected KLU. The same decks converge with Sparse, so the DC benches (`thresholds` and `th`) select Sparse in their own options.

## Clock drivers too weak for their loads
In `overdrive`, with 10 um reset switches, the reset phase rose over 1 ns and c1ltch over 0.4 ns, so the preamplifiers were hardly reset. The buffers had been chosen for fanout, not for the 0.3 to 0.5 pF that each phase drives. c1ltch and c1trk now come from inv_16, trk from buf_16 and rstb from inv_16, and the edges take under 0.1 ns.

## Latch bench changed its input at the latch edge
The first `latch` bench switched its input at the clock's rising edge, while the preamplifier was still amplifying, and both neighbours sat on the other side of the centre slice, so it reported wrong decisions that the converter does not make. The input now changes 0.3 ns after the edge, after trk and rstb, and the neighbours sit one LSB above and below, as in the array.

## StrongARM decides against a small input at ff_hot
In `latch` at ff_hot the second comparator decided against a 9 mV first-comparator input in two of five periods. Its outputs drive the NAND latch directly, and the latch's input load depends on the state it holds. This is not fixed yet and stands in `signoff/pending` under `latch_errors`. Inverters between the StrongARM and the latch, or a later c2clk, are the candidates.
