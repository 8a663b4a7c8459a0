# Preamplifier reset at ss_cold

The preamplifier's outputs are shorted by a pMOS switch while trk is high. After a full-scale step the switch must leave less than a tenth of the smallest overdrive sample (12.5 mV, so 1.25 mV at the preamplifier output) when trk falls, and the row `latch_repeat_errors` asks that a 1 mV sample whose sign repeats after an opposite full-scale step is decided right. The `latch` bench steps the held signal to the opposite full scale at each trk edge and returns it to the next sample 1 ns after the rising edge, so at 400 MS/s the reset has about 0.6 ns at ss_cold to clear the step before trk falls. The bench prints the residue as `reset_residue_mv` (row `preamp_reset_residue`).

At ss_cold the outputs sit at about 0.60 V at balance and fall to 0.53 V while the step is applied, so the pMOS has a gate drive of only about 0.55 V against a threshold of about 0.45 V. Every figure below is from `signoff sim signoff/tokavel.toml latch --corner C --at repeat=R --samples 0` on the schematic slices, whose output capacitance is within 1 fF of the extracted array's (139 fF, the array bench's `out_cap_ff`), with the reworked clock generator.

| Attempt | Reset switch | Residue at ss_cold | Repeat errors at ss_cold | ff_hot | Outcome |
|---|---|---|---|---|---|
| Starting point | pMOS 8 um by 0.13 um | 29.5 mV (30.1 mV at repeat=1) | 3 of 10 | no wrong decision, residue 0.4 mV | `overdrive` at 500 MS/s: 14 of 16 wrong at ss_cold |
| 1 | pMOS 24 um by 0.13 um, three fingers | 10.1 mV | 3 of 10 | 3 of 10 wrong at repeat=1, none at repeat=0 | kept and drawn |
| 2 | pMOS 48 um by 0.13 um, six fingers | 6.8 mV | 3 of 10 | 5 wrong at repeat=0 and at repeat=1 | rejected |
| 3 | pMOS 24 um with an nMOS of 16 um by 0.13 um on trk in parallel | 3.6 mV | 1 of 10 | 2 wrong at repeat=1, residue 3.4 mV | rejected, needs a new port through the array |

A 16 um switch gave 16.0 mV and 3 of 10 at ss_cold and 2 wrong decisions at ff_hot. At tt every version decides right.

The waveforms of attempt 1 at ss_cold show the held signal settled within 0.1 mV by 1.4 ns after the rising edge and the preamplifier's difference decaying from 150 mV with a time constant of about 170 ps, which is the switch's on-resistance of about 1.2 kohm on the 139 fF output. A wider switch clears more of the step, but the wrong decisions at ss_cold stay at 3 of 10 down to a residue of 6.8 mV, so the residue is not their only cause: the first comparator's equaliser also kicks the preamplifier's outputs by 6 to 9 mV toward its last decision while they amplify. Widening the switch adds its channel charge, which lifts the outputs' common mode by 50 to 100 mV at each rstb edge at ff_hot and lowers the slice's gain while that kick is still on its outputs, so 1 mV samples whose sign repeats are lost there. The nMOS of attempt 3 conducts about as well as the pMOS at 0.55 V but releases its charge at trk's fall, 80 ps before the pMOS, which leaves a differential kick.

The 24 um switch is kept. With the 8 um switch the whole sign-off run decided 14 of 16 overdrive samples wrong at 500 MS/s at ss_cold (`overdrive`, the specification's stretch row), where the reset has only about 0.4 ns after the step, and a 10 ps time step gave the same 14. The 24 um switch leaves a third of the residue at ss_cold and keeps every overdrive decision right, at the cost of the repeated-sign case at ff_hot.

A reset that meets the row at every corner needs more conductance without more channel charge on the outputs.

## Attempt 4: complementary reset on matched phases

The slice now has a second reset switch, an nMOS on a new active-high phase `rst`, beside the 24 um pMOS on rstb. The clock generator splits the reset NAND's output into two nodes, one through two inverters and one through one, and a cross-coupled pair of inv_4 pulls them together, so rst falls within 13 ps of rstb's rise at every corner (without the pair, rst fell 30 to 41 ps early). Each phase has its own bank of inv_16. The latch bench now carries the other 36 slices' switches as devices on both phases, at the outputs' level, because their gate capacitance nearly doubles when they conduct (0.9 to 1.1 pF on rstb, 2.1 pF on rst with 60 um), rather than the 0.75 pF estimate of the earlier attempts.

On one 24 um switch at ss_cold, the pMOS has 2.3 kohm at the 0.59 V output level and 11 kohm at the 0.53 V the outputs reach under a full-scale step, and the nMOS 6.7 kohm and 1.2 kohm, so the two halves cover each other's weak end. Figures are repeat=0 / repeat=1 from `latch` on the schematic slices at 400 MS/s.

| Variant | pMOS | nMOS | Residue at ss_cold | Wrong decisions at ss_cold | ff_hot | tt |
|---|---|---|---|---|---|---|
| a | 24 um, 3 fingers | 24 um, 3 fingers | 2.53 / 2.46 mV | 0 / 0 | 0 / 0, swing 0.196 V at repeat=1 | 0 / 0 |
| b | 24 um | 48 um, 6 fingers | 1.56 / 1.43 mV | 0 / 0 | 0 / 0 | 0 / 0 |
| c | 24 um | 48 um, 5 fingers | 1.35 / 1.28 mV | 0 / 0 | 0 / 0 | 0 / 0 |
| d | 40 um, 5 fingers | 48 um, 6 fingers | 0.57 / 0.49 mV | 0 / 0 | 0 / 2, swing 0.178 V at repeat=0 | 0 / 0 |
| e | 24 um | 56 um, 7 fingers | 1.21 / 1.15 mV | 0 / 0 | 0 / 0 | |
| f | 24 um | 60 um, 5 fingers | 0.87 / 0.82 mV | 0 / 0 | 0 / 0, swing 0.32 V at repeat=1 | 0 / 0 |

With six fingers both outer diffusions of the nMOS land on outn, so outp and outn carried 172.8 and 175.2 fF and the residue was skewed (+1.45 and -1.53 mV); an odd count balances them. Variant d meets the residue but loses decisions and swing at ff_hot, where the wider pMOS's channel charge moves the common mode at release. Variant f was the best. At ss_cold its outputs' common mode drops 55 to 60 mV at the release, against a 52 mV rise with the pMOS alone, and the difference decays with a time constant of about 116 ps (180 ps before). At 500 MS/s it leaves 11.8 mV at ss_cold, where the reset has 0.4 ns after the step, and one wrong decision at ff_hot comes in a quiet period before any step, from the first comparator's memory of its last decision. The cost is output capacitance, 185.3 fF against 138.5 fF at ss_cold, and 2.3 mW more analog power at tt (22.7 mW in `sine_hf` on the schematic, with 30.3 dB of SNDR). The rerun of `latch` at the five crossings of the corner record met every latch row, with at most 1.02 mV of residue (ss transistors with bcs passives).

The array was redrawn with the nMOS between the two input pairs, and the whole CI run of that state failed on the extracted array. `overdrive` decided 8 of 16 samples wrong at tt and at ff_hot, `sine_lf` had 2 LSB of largest error at every corner and `sndr_190m` fell to 28.8 dB. The extraction showed why: the rst gate track ran beside the inn track, so rst reached thn through 153.7 fF and thp through 51.2 fF, and its fall after the sampling instant kicked the held signal differentially. Ordering the pair row's gate tracks inp, refp, rst, refn, inn put the held inputs at equal distance (51.2 and 45.5 fF), and `overdrive` on that extraction decided all 16 samples right at tt and at ff_hot at both rates. The same CI run also moved `averaging_ratio`, a DC figure that the reset switches (off in the threshold sweep) do not touch, from 0.415 to 0.436 to between 0.469 and 0.5005 against 0.5, the last at ss_cold. The three new devices of each slice draw their own mismatch, so every seed's sample of the other devices changed. The per-seed ratio spreads from 0.30 to 0.74, so the mean of 20 seeds has little margin whichever samples are drawn.

The complementary reset with the reordered tracks was first kept on a branch, while the release kept the 24 um pMOS.

## Margin on the averaging ratio, and the release

The averaging ratio's thin margin was not the reset's doing. Threshold sweeps at ss_cold over 8 seeds with the mismatch of one group of devices at a time (the kit's `mm_ok=0` on every other device, hand runs of copies of the sign-off's run folders, schematic) showed that about 1.1 mV of the averaged array's 2.2 mV spread came from no mismatch at all: at nominal matching slices 1 and 31 sat 1.7 mV outside the line through the other slices, because the ring's closing resistor brings round a far slice that is saturated where a real neighbour would still be partly linear. Closing the ring through four unit resistors in series, rather than one, leaves under 0.2 mV at every corner (one unit 1.11 mV rms at ss_cold, two 0.55, three 0.24, four 0.04 mV; the open ring -0.86 mV). The first comparator's ring made no difference. With the four-unit closing path drawn (the chain of three further units right of slice 35), `thresholds` over 20 seeds on the extracted array gave an averaging ratio of 0.409 to 0.417 at the three corners, where the complementary reset with the one-unit ring had given 0.469 to 0.5005, and a nominal INL within 0.007 LSB.

The complementary reset is therefore in this release, with the four-unit closing path. The figures of the whole CI run are in the README.
