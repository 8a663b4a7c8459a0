# Clocked end thresholds against the DC ones

The rows judge the DC thresholds of the averaged array. The converter decides on the held difference at the first comparator's latch, and that difference is smaller than the one when trk falls, because in hold the preamplifier outputs pull the follower outputs through the input pairs' gate-drain capacitance and the followers' gate-source capacitance carries part of that onto the floating hold nodes (Design failures, "Held difference shrinks during hold"). A loss of s of the held difference moves threshold k out by s times its distance from mid-scale, so at thresholds 1 and 31, 372 mV out, 0.1 LSB (2.5 mV) allows a loss of 0.67 %.

The loss is measured by the `model` bench as `hold_share`: a held pair at +0.3 V loaded by the averaged arrays, against unloaded copies, at the second latch (nominal matching, extracted array). The clocked thresholds are bracketed from the codes of the 9.375 MHz +0.5 dBFS record at nominal matching (`sine_lf`, extracted array), against the DC thresholds of the `thresholds` bench at nominal matching; the brackets are wide because only a few samples of the record fall near each end threshold.

| Attempt | Track-and-hold | hold_share tt, ss_cold | Clocked threshold 1 beyond the DC one | Outcome |
|---|---|---|---|---|
| start | 0.6 pF, 40 um switch, 320 um follower at 0.47 mA (tt) | 0.977, 0.948 | about 7 mV at tt, 13 mV at ss_cold, 2 to 7 mV at ff_hot | the earlier release |
| 1 | 1.2 pF, 80 um switch, 480 um follower at 0.70 mA | 0.987, 0.971 | 2.2 to 5.1 mV at tt, 1.0 to 10.2 mV at ss_cold, 3.3 to 7.8 mV at ff_hot | kept, for the memory at ss_cold (track-and-hold memory record) |
| 2 | 1.8 pF, 120 um switch, 480 um follower at 0.70 mA | 0.989, 0.978 | not run | not kept: the held amplitude at 190.625 MHz falls by 5 % and the loss at ss_cold only from 2.9 to 2.2 % |
| 3 | 1.2 pF, 80 um switch, 640 um follower at 0.93 mA | 0.989, 0.973 | not run | not kept: a third more current, above the architecture's 0.7 mA a follower, for 0.2 % |

Attempts 2 and 3 ran the `model` bench at tt and ss_cold at nominal matching (`signoff sim signoff/tokavel.toml model --corner ss_cold,tt --samples 0`) on copies of this release's working tree with only the track-and-hold's devices changed; the start's figures are those recorded in the README of the earlier release. The hold capacitor is the lever: from 0.6 to 1.2 to 1.8 pF the loss at ss_cold goes 5.2, 2.9 and 2.2 %, about as the capacitance to the power 0.7 to 0.85, so 0.67 % would take some 9 to 10 pF, whose 50 ohm source and switch would cost the 190.625 MHz record most of its amplitude. More follower current lowers the follower's output impedance but not the part carried to the hold node.

What is left would take a change outside the track-and-hold's sizing: a ladder span set from the held gain at the latch rather than the DC gain, which the architecture's reference requirement and the DC threshold rows do not allow, or a preamplifier input that kicks back less (a cascode or a neutralised input pair), which is a change of the slice and its drawn array. Neither is made in this release, and `clocked_thresholds_ends` stays in `signoff/pending` with attempt 1's figures.
