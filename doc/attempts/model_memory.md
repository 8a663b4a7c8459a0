# Model of the track-and-hold's memory

At 190.625 MHz the transistors give 30.92 dB at tt (`make main`, source c21d252), 31.52 dB at ff_hot and 24.23 dB at ss_cold with 2 missing codes and 2 LSB of largest error (`make sine-corners`, source 5d94cd3), all at nominal matching with the extracted array. No row asks for the 190.625 MHz record at ss_cold, but the model rows do, and the model gives 30.46 dB there (`model` bench, source bd3067e). The directed thermometer bench shows the mechanism at ss_cold: after a full-scale sample the follower is still slewing up when trk falls, its gate capacitance drags the hold node along, and the held difference keeps moving for about 1.5 ns, so a sample depends on the one before it.

| Attempt | Change to the model | tt | ss_cold | ff_hot | Outcome |
|---|---|---|---|---|---|
| Starting point | followers slew-limited, hold node frozen in hold | 31.00 dB | 30.28 dB | 31.48 dB | misses the collapse at ss_cold |
| 1 | held difference scaled by the share that a held pair loaded by the averaged arrays keeps at the second latch (0.977, 0.948, 0.979) | 31.54 dB | 30.46 dB | 31.23 dB | kept: it brings the 9.375 MHz record within 2 dB of the transistors at every corner, but does not touch the memory |
| 2 | as 1, and in hold each node moves by the share of its follower output's change measured on a full-scale step copy (0.485, 0.416, 0.559 at tt, ss_cold and ff_hot) | 25.42 dB | 24.29 dB | 27.07 dB | taken back: right at ss_cold, but 5.5 dB and 4.5 dB under the transistors at tt and ff_hot |

The step copy of attempt 2 is one full-scale step at the start of track, which leaves the follower slewing for the whole hold, while a sine moves the input gradually and the follower has mostly caught up at tt and ff_hot. The model's follower is one time constant with a slew limit on every step, so the catch-up in hold it predicts for a sine is larger than the transistors'. A better model needs the follower's large-signal current (its slew only while the pMOS is cut off) and the coupling taken from a sine-like input, or the circuit fixed so the follower settles before trk falls (more follower current, or a larger hold capacitor against the follower's gate). The circuit was then changed instead (the track-and-hold memory record): with a 1.2 pF hold capacitor and 0.70 mA followers the transistors give 29.14 dB at ss_cold with no missing code (`signoff sim signoff/tokavel.toml sine_hf --corner ss_cold`, extracted array) and the model, with attempt 1's share now 0.987, 0.971 and 0.989, gives 30.91 dB there, 1.77 dB above; at tt the two give 31.37 and 31.15 dB (`signoff sim signoff/tokavel.toml sine_hf --corner tt` and `signoff sim signoff/tokavel.toml model --corner tt,ss_cold,ff_hot --samples 0`). The model still holds each node frozen in hold, so it lacks the step memory that the directed thermometer bench shows, about 19 mV of threshold after a full-scale step at ss_cold; a sine record does not make such steps within one track phase.
