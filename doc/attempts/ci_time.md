# Sign-off time

The whole CI run of the extracted-array release took 34.5 minutes on 8 cores and 234 CPU-minutes, against 30 minutes and 180 CPU-minutes. The simulation runs account for about 229 CPU-minutes: the four 128-sample sines 112, the six overdrive runs 50, the 63 threshold sweeps 60, and `latch`, `th` and the array's own sign-off the rest. The slowest sine (`sine_lf` at ff_hot, 31.4 minutes) sets the wall time. The attempts below were measured on that run.

The latest CI run (the release with the tracking track-and-hold and the pMOS reset, on a clean clone with an empty HOME and nothing else on the machine) took 28.6 minutes on 8 cores and 189.5 CPU-minutes: the sines 92, `overdrive` 41, `thresholds` 47, `latch` and `th` 4. The wall time is met; the CPU time is still 9.5 CPU-minutes over.

The CI run of the release with the complementary reset and the four-unit ring closure took 38.4 minutes on 8 cores and 261.1 CPU-minutes: the sines 126, `overdrive` 58, `thresholds` 64, `latch` and `th` 6, with `sine_lf` at ff_hot the longest at 34.7 minutes. Paired runs of the previous and the new netlists, side by side on the idle machine, gave a 12 ns window of `sine_hf` at tt 56.4 and 59.5 s of analysis (2,937 and 3,079 iterations) and the `thresholds` sweep at ss_cold 49.4 and 57.4 s (1,767 and 1,760 iterations, so each iteration costs 16 % more with the new devices). That accounts for part of the growth; the rest was not traced. Both limits are missed. The next CI run, which added the encoder's OpenROAD flow (about 2 CPU-minutes), took 38.1 minutes and 258.1 CPU-minutes.

Each attempt below was run on copies of that CI run's `run.sp` files, by hand with the run's own `.spiceinit`, one ngspice per core, while other runs shared the machine. Iteration and time-point counts come from ngspice's `rusage all`; they do not depend on the machine's load, while the seconds do.

## Where the time goes

A 30 ns window of `sine_hf` at tt takes 7,369 Newton iterations over 2,005 time points (204 rejected) and about 140 s, of which 116 s is device evaluation. `perf` on an 8 ns window puts about half of all cycles in the PSP model's evaluation (`eval_0` of psp103.osdi with its pow, log and exp) and under 1 % in the poly resistor model. The converter holds about 2,100 PSP instances: 665 in the merged array (about 210 of them dummy fingers), 468 in the first comparators, 837 in the second comparators and about 150 in the clock generator. A threshold sweep at ss_cold takes about 46 s: 10 s to read and expand the netlist, 15 s for the operating point, which always falls back to gmin stepping (about 650 iterations), and about 20 s for the 181 points.

## Attempts

| Attempt | Change | Result | Outcome |
|---|---|---|---|
| 1 | Threshold sweep at 10 mV rather than 5 mV | The figures move by at most 0.003 LSB, but the run takes the same time (1,629 against 1,668 iterations), because each comparator's swing across its threshold costs the same iterations whatever the step | Not kept |
| 1 | Operating point of the sweep helped: spice3 gmin stepping with 3 or 6 steps, source stepping only, 1,000 direct iterations, node sets on the five bias nodes, on the first comparators' latch sources or on all their outputs | Every variant still needs stepping (650 to 2,500 iterations); node sets on every node of a converged solution reach 907 iterations but need that run's solution | Not kept |
| 1 | KLU in the sweep (now that every node has its 1 Tohm shunt) | 36 s rather than 46 s at one ss_cold seed, but the operating point failed at ss_cold nominal and needed true gmin and source stepping at an ff_hot seed (70 s) | Not kept |
| 2 | Sine with a largest step of 40 or 60 ps | 7,586 and 7,159 iterations against 7,369: fewer accepted points but twice the rejections, because the truncation error holds the step near 20 ps | Not kept |
| 2 | Sine with a smooth (tanh) clock source, without the pulse's four breakpoints a period | 7,189 iterations, 2.4 % fewer | Not kept, too small |
| 2 | Sine without the XSPICE encoder | 7,265 iterations, 1.4 % fewer | The encoder costs nothing worth removing |
| 2 | Sine with abstol 1e-10 | 7,145 iterations, 3 % fewer | Not kept, too small |
| 3 | Sine with the trapezoidal rule, or with reltol 2e-3 | 6,102 and 6,144 iterations, 17 % fewer | Not kept: SG13G2 runs need the Gear rule, and a looser reltol trades accuracy of millivolt decisions for time |

The three CI runs of this release (the 1.2 pF track-and-hold) took 42.0 minutes and 304.0 CPU-minutes (source cd42706), 40.8 minutes and 295.3 CPU-minutes (source 8ea80bb) and 36.3 minutes and 261.1 CPU-minutes (source 12f3b99), on the same circuits and benches, against 37.3 and 270.4 for the release before it in an earlier session. In the last run the sines took 90 CPU-minutes, `overdrive` 37, `model` 69, `thresholds` 52, `latch` and `th` 4, with `sine_lf` at ff_hot the longest at 25.6 minutes. The same work thus varies by about 15 % from run to run on this machine, `thresholds` included, which simulates as many devices as before; the cause was not traced.

None of these meets both limits. The sines alone need about 112 CPU-minutes and 26 minutes for the slowest one without other load, so 30 minutes on 8 cores is out of reach with the sign-off's setup time added, and cutting 55 CPU-minutes would need fewer devices (for instance a second comparator without its output inverters, 248 PSP instances) or fewer repeated decisions in `overdrive`, which holds at least 8 samples of each sign. Both are design or test changes, not run-time settings, and neither is made here. `ci_time` stays in `signoff/pending` with the figures of the last CI run.
