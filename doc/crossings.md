# Corner crossings

These runs take the three short benches of the converter (`th`, `thresholds` and `latch`) to supply, temperature and passive combinations that the locked corners do not cover. Each bench ran once at each of five crossings, outside CI, from the root of the working copy, with nominal matching (`--samples 0`), one core per run (`-j 1`) and a fresh output folder for each run. Every run simulated the schematics, as signoff printed ("Schematic of th, bias, ..."). The figures and verdicts in the tables are copied from what `signoff sim` printed. A run that missed a row ended with exit code 1, and the others with 0.

| Crossing | Corner and override | What run.sp simulated |
|---|---|---|
| 1 | `--corner ss_cold --at temp=85` | ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs, vddd = 1.08 |
| 2 | `--corner ff_hot --at vdd=1.08` | ff, 1.08 V, 85 C, res bcs, cap bcs, hbt bcs, vddd = 1.32 |
| 3 | `--corner ff_hot --at temp=0` | ff, 1.32 V, 0 C, res bcs, cap bcs, hbt bcs, vddd = 1.32 |
| 4 | `--corner ss_bcs` of `doc/crossings.toml` | ss, 1.08 V, 0 C, res bcs, cap bcs, hbt bcs, vddd = 1.08 |
| 5 | `--corner ff_wcs` of `doc/crossings.toml` | ff, 1.32 V, 85 C, res wcs, cap wcs, hbt wcs, vddd = 1.32 |

The third column is read from the header and parameters of each generated `run.sp`. The option `--at vdd=1.08` sets the parameter vdd and leaves the corner's own parameter vddd at 1.32, so crossing 2 ran with vdd = 1.08 and vddd = 1.32. None of the three benches reads vddd. Their circuits, including the standard cells of the clock generator, are all fed from vdda, which the benches set to vdd, so crossing 2 is a true 1.08 V run.

The locked limits file has no corner that pairs one process with the other side's passives. A configuration may add corners, because included files add up. The file `doc/crossings.toml` includes `signoff/tokavel.toml` and adds the corners ss_bcs and ff_wcs with the supply, temperature and vddd of ss_cold and ff_hot, and `signoff validate doc/crossings.toml` accepted it. The hbt setting of these two corners follows the passives. It has no effect, because the design has no bipolar transistors.

The track-and-hold bench (`th`) judges one row, th_gain, at least 0.97.

| Crossing | Command | Figures | Verdict |
|---|---|---|---|
| 1 | `signoff sim signoff/tokavel.toml th --corner ss_cold --at temp=85 --samples 0 -j 1` | gain_min=0.95593, gain_mid=0.97281, cm_v=0.70543 | th_gain missed, 0.955929 |
| 2 | `signoff sim signoff/tokavel.toml th --corner ff_hot --at vdd=1.08 --samples 0 -j 1` | gain_min=0.96799, gain_mid=0.97393, cm_v=0.61823 | th_gain missed, 0.96799 |
| 3 | `signoff sim signoff/tokavel.toml th --corner ff_hot --at temp=0 --samples 0 -j 1` | gain_min=0.97397, gain_mid=0.97641, cm_v=0.66829 | th_gain met, 0.973974 |
| 4 | `signoff sim doc/crossings.toml th --corner ss_bcs --samples 0 -j 1` | gain_min=0.95153, gain_mid=0.97109, cm_v=0.74118 | th_gain missed, 0.951528 |
| 5 | `signoff sim doc/crossings.toml th --corner ff_wcs --samples 0 -j 1` | gain_min=0.97446, gain_mid=0.97711, cm_v=0.62928 | th_gain met, 0.974461 |

The thresholds bench judges four rows at nominal matching. These are threshold_inl_nominal (inl_lsb from -0.1 to 0.1), threshold_slope_first and threshold_slope_last (slope ratios from 0.7 to 1.3) and preamp_diode_current (diode_ua from 7.05 to 11.75 uA). The rows threshold_dnl, threshold_inl and averaging_ratio need 20 mismatch samples, which `--samples 0` leaves out, so dnl_lsb and the sigma figures were printed and not judged. The last column gives the diode currents at the crossings of slices 1, 16 and 31 that the post script logged.

| Crossing | Command | Figures | Verdict | Diode currents (uA) |
|---|---|---|---|---|
| 1 | `signoff sim signoff/tokavel.toml thresholds --corner ss_cold --at temp=85 --samples 0 -j 1` | dnl_lsb=-0.0084628..0.057408, inl_lsb=-0.082207..0.082207, sigma_ratio=4.4484, avg_sigma_mv=1.3681, raw_sigma_mv=0.30755, shift1_lsb=0.021085, shift31_lsb=-0.021085, slope1_ratio=0.95542, slope31_ratio=0.95542, step_mv=24.965, gain_error_pct=-0.14057, diode_ua=6.584..7.6778 | threshold_inl_nominal met, 0.0822069 LSB. threshold_slope_first met, 0.955425. threshold_slope_last met, 0.955425. preamp_diode_current missed, 6.58397 uA, 1 of 2 values outside | d1p 6.69, d1n 6.58, d16p 7.68, d16n 7.68, d31p 6.58, d31n 6.69 |
| 2 | `signoff sim signoff/tokavel.toml thresholds --corner ff_hot --at vdd=1.08 --samples 0 -j 1` | dnl_lsb=-0.0055716..0.042501, inl_lsb=-0.056573..0.056573, sigma_ratio=15.774, avg_sigma_mv=0.92307, raw_sigma_mv=0.058518, shift1_lsb=0.14473, shift31_lsb=-0.14473, slope1_ratio=0.98052, slope31_ratio=0.98052, step_mv=24.759, gain_error_pct=-0.96484, diode_ua=7.6955..8.7931 | threshold_inl_nominal met, 0.0565731 LSB. threshold_slope_first met, 0.980515. threshold_slope_last met, 0.980515. preamp_diode_current met, 7.69551 uA | d1p 7.78, d1n 7.70, d16p 8.79, d16n 8.79, d31p 7.70, d31n 7.78 |
| 3 | `signoff sim signoff/tokavel.toml thresholds --corner ff_hot --at temp=0 --samples 0 -j 1` | dnl_lsb=-0.0039362..0.033261, inl_lsb=-0.042174..0.042174, sigma_ratio=15.913, avg_sigma_mv=0.67352, raw_sigma_mv=0.042324, shift1_lsb=0.23292, shift31_lsb=-0.23292, slope1_ratio=0.97955, slope31_ratio=0.97955, step_mv=24.612, gain_error_pct=-1.5528, diode_ua=6.8744..7.4808 | threshold_inl_nominal met, 0.0421742 LSB. threshold_slope_first met, 0.979552. threshold_slope_last met, 0.979552. preamp_diode_current missed, 6.87441 uA, 1 of 2 values outside | d1p 6.94, d1n 6.87, d16p 7.48, d16n 7.48, d31p 6.87, d31n 6.94 |
| 4 | `signoff sim doc/crossings.toml thresholds --corner ss_bcs --samples 0 -j 1` | dnl_lsb=-0.0084162..0.062504, inl_lsb=-0.087205..0.087205, sigma_ratio=3.5717, avg_sigma_mv=1.4227, raw_sigma_mv=0.39832, shift1_lsb=-0.031182, shift31_lsb=0.031182, slope1_ratio=0.92158, slope31_ratio=0.92158, step_mv=25.052, gain_error_pct=0.20788, diode_ua=5.139..5.7385 | threshold_inl_nominal met, 0.0872049 LSB. threshold_slope_first met, 0.921577. threshold_slope_last met, 0.921577. preamp_diode_current missed, 5.13895 uA, 2 of 2 values outside | d1p 5.23, d1n 5.14, d16p 5.74, d16n 5.74, d31p 5.14, d31n 5.23 |
| 5 | `signoff sim doc/crossings.toml thresholds --corner ff_wcs --samples 0 -j 1` | dnl_lsb=-0.0033565..0.029996, inl_lsb=-0.037403..0.037403, sigma_ratio=16.878, avg_sigma_mv=0.59053, raw_sigma_mv=0.034988, shift1_lsb=0.27332, shift31_lsb=-0.27332, slope1_ratio=0.99617, slope31_ratio=0.99617, step_mv=24.544, gain_error_pct=-1.8221, diode_ua=8.4258..9.2954 | threshold_inl_nominal met, 0.0374032 LSB. threshold_slope_first met, 0.996168. threshold_slope_last met, 0.996168. preamp_diode_current met, 8.42583 uA | d1p 8.50, d1n 8.43, d16p 9.30, d16n 9.30, d31p 8.43, d31n 8.50 |

The latch bench judges latch_errors (at most 0), latch_equal (at most 100 ps) and latch_swing (at least 0.3 V). The figures regeneration_ps and regeneration_tau_ps are printed and not judged.

| Crossing | Command | Figures | Verdict |
|---|---|---|---|
| 1 | `signoff sim signoff/tokavel.toml latch --corner ss_cold --at temp=85 --samples 0 -j 1` | strobe_swing_v=0.44622, regeneration_ps=570.19, regeneration_tau_ps=211.27, errors=0, equal_ps=90 | latch_errors met, 0. latch_equal met, 90 ps. latch_swing met, 0.446221 V |
| 2 | `signoff sim signoff/tokavel.toml latch --corner ff_hot --at vdd=1.08 --samples 0 -j 1` | strobe_swing_v=0.39207, regeneration_ps=748.66, regeneration_tau_ps=216.6, errors=0, equal_ps=60 | latch_errors met, 0. latch_equal met, 60 ps. latch_swing met, 0.392067 V |
| 3 | `signoff sim signoff/tokavel.toml latch --corner ff_hot --at temp=0 --samples 0 -j 1` | strobe_swing_v=0.51381, regeneration_ps=470.72, regeneration_tau_ps=155.59, errors=0, equal_ps=35 | latch_errors met, 0. latch_equal met, 35 ps. latch_swing met, 0.513806 V |
| 4 | `signoff sim doc/crossings.toml latch --corner ss_bcs --samples 0 -j 1` | strobe_swing_v=-0.31627, regeneration_ps=822.57, regeneration_tau_ps=229.13, errors=1, equal_ps=95 | latch_errors missed, 1. latch_equal met, 95 ps. latch_swing missed, -0.316265 V |
| 5 | `signoff sim doc/crossings.toml latch --corner ff_wcs --samples 0 -j 1` | strobe_swing_v=0.51525, regeneration_ps=528, regeneration_tau_ps=180.31, errors=0, equal_ps=40 | latch_errors met, 0. latch_equal met, 40 ps. latch_swing met, 0.515252 V |

The next table is read from `latch.txt` of each latch run for the period whose clock falls at 26.25 ns and rises again at 27.5 ns. Each time is where a phase crosses half of vdda, in ps after the start of the clock source's 50 ps ramp. The source itself crosses half supply 25 ps after that start. The first seven columns count from the falling edge at 26.25 ns, and the last three from the rising edge at 27.5 ns. The swing is c1p minus c1n at the rising c2clk edge. The sample latched in this period is -1 mV, so a correct swing is negative.

| Crossing | trk falls | c2clk rises | c2clk falls | c1trk rises | c1eqb falls | c1ltch falls | c1eqb rises | c1trk falls | c1ltch rises | trk rises | Swing at c2clk |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 372 | 459 | 793 | 875 | 902 | 948 | 1377 | 410 | 479 | 730 | -510.1 mV |
| 2 | 251 | 303 | 535 | 583 | 613 | 628 | 962 | 280 | 325 | 504 | -436.9 mV |
| 3 | 184 | 220 | 375 | 409 | 427 | 438 | 657 | 203 | 232 | 350 | -541.8 mV |
| 4 | 374 | 461 | 782 | 870 | 894 | 944 | 1307 | 413 | 479 | 719 | -500.8 mV |
| 5 | 190 | 228 | 398 | 431 | 452 | 461 | 727 | 210 | 243 | 373 | -532.7 mV |

At every crossing c2clk ends before c1eqb starts, with 109, 78, 52, 112 and 54 ps to spare at crossings 1 to 5. At crossings 2, 3 and 5 c1eqb ends 288, 593 and 523 ps before the next rising edge. At the two ss crossings it does not. The equaliser ends 1377 ps after the falling edge at crossing 1 and 1307 ps at crossing 4, which is 127 and 57 ps after the next rising edge at 27.5 ns. This breaks the rule that c1eqb must end before the next rising edge, although the pulse still ends before c1trk falls and c1ltch rises in the next period. The same timing holds in every period of both ss records. At every crossing c1trk rises 29 to 74 ps before c1ltch falls, so track and latch overlap briefly after c2clk has already ended. No decision is read during that overlap, and it does not look wrong. The rising edge keeps its break before make, with c1ltch rising 29 to 69 ps after c1trk falls.

The track-and-hold missed th_gain at three crossings. gain_min was 0.95593 at crossing 1 (ss, 1.08 V, 85 C), 0.96799 at crossing 2 (ff, 1.08 V, 85 C) and 0.95153 at crossing 4 (ss with bcs passives) against at least 0.97. It met the row at crossing 3 (0.97397) and crossing 5 (0.97446). The threshold arrays met the INL and both slope rows at all five crossings, with INL within 0.088 LSB and slope ratios from 0.92 to 1.00. The preamplifier diode current missed preamp_diode_current at crossing 1 (6.58 to 6.69 uA at slices 1 and 31), crossing 3 (6.87 to 6.94 uA at slices 1 and 31) and crossing 4, where all three slices lay between 5.14 and 5.74 uA against at least 7.05 uA. The comparators and clock generator met every latch row at crossings 1, 2, 3 and 5. At crossing 4 the latch bench made one wrong decision and latch_swing was -0.316 V. The wrong decision is the -1 mV sample latched at 5.48 ns and strobed at 6.71 ns, which the first comparator regenerated to +316 mV. The equaliser pulse before it lasted 413 ps at crossing 4 and left the first comparator's outputs 37.6 mV apart at its end at 5.05 ns, in the sign of the previous decision. They were still 6.6 mV apart in that sign when c1trk fell, so the -1 mV sample could not overturn them. At crossing 1 the pulse lasted 474 ps and joined the outputs to within 0.03 mV. The equaliser ending after the next rising edge is therefore seen at both ss crossings, and the decision fails only at crossing 4, where the pulse is shorter.

All fifteen runs completed. The `th` runs took 4 to 5 s, the `thresholds` runs 26 to 33 s and the `latch` runs 24 to 29 s. ngspice printed vmax warnings from the rppd resistor model in some `thresholds` and `latch` runs (226 lines at crossing 5 of `thresholds`, none at all in the `th` runs). No run printed any other warning or error, and signoff voided none. The encoder benches were not run, because they have no corners. The converter benches sine_hf, sine_lf and overdrive, the mismatch samples and the locked corners tt, ss_cold and ff_hot were not run for this record. The extracted array was not simulated, because these benches use the schematics.

The runs were made on the circuits of this source before the `latch` bench gained its case with repeated signs (`repeat=1`), so the latch rows here are those of the alternating pattern, and the repeated-sign case was not run at the crossings. The misses stand in `signoff/pending`: `crossing_latch_ss_bcs` for the wrong decision at crossing 4, `crossing_th_gain` for the track-and-hold, and `tokavel:spec:preamp_diode_current`, which also misses at the locked corners tt and ss_cold. None of them is yet a project row with an `at` on a corner.

