# Corner crossings

These runs take the three short benches of the converter (`th`, `thresholds` and `latch`) to supply, temperature and passive combinations that the locked corners do not cover. Each bench ran once at each of five crossings (`latch` twice, with alternating and with repeated signs), outside CI, from the root of the working copy, with nominal matching (`--samples 0`), one core per run (`-j 1`) and a fresh output folder for each run. `th` and `thresholds` simulated the extracted preamplifier array (Magic's extraction with the fingers merged, `make extract`) and the schematics of the other blocks. `latch` holds three schematic slices, whose output capacitance is within 2 fF of the extracted array's. The figures and verdicts in the tables are copied from what `signoff sim` printed. Every run is of the slice with the complementary reset and the array drawn with it; the `th` and `thresholds` runs are also of the ring closed through four unit resistors. All twenty runs were made again on the track-and-hold with the 1.2 pF hold capacitor, the 80 um switch and the 0.70 mA follower, whose devices scale finger for finger from the earlier ones; every figure moved by at most 0.12 % (0.042 % apart from a reset residue of 8 uV), and every verdict is the same. The `latch` bench feeds its slices from the reference replica and not through the signal path's track-and-holds, so its figures do not see the larger switch on trk; the converter benches do.

| Crossing | Corner and override | What run.sp simulated |
|---|---|---|
| 1 | `--corner ss_cold --at temp=85` | ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs, vddd = 1.08 |
| 2 | `--corner ff_hot --at vdd=1.08` | ff, 1.08 V, 85 C, res bcs, cap bcs, hbt bcs, vddd = 1.32 |
| 3 | `--corner ff_hot --at temp=0` | ff, 1.32 V, 0 C, res bcs, cap bcs, hbt bcs, vddd = 1.32 |
| 4 | `--corner ss_bcs` of `doc/crossings.toml` | ss, 1.08 V, 0 C, res bcs, cap bcs, hbt bcs, vddd = 1.08 |
| 5 | `--corner ff_wcs` of `doc/crossings.toml` | ff, 1.32 V, 85 C, res wcs, cap wcs, hbt wcs, vddd = 1.32 |

The option `--at vdd=1.08` sets the parameter vdd and leaves the corner's own parameter vddd at 1.32, so crossing 2 ran with vdd = 1.08 and vddd = 1.32. None of the three benches reads vddd, and their circuits, the clock generator's standard cells included, are all fed from vdda, which the benches set to vdd. The file `doc/crossings.toml` includes `signoff/tokavel.toml` and adds the corners ss_bcs and ff_wcs with the supply, temperature and vddd of ss_cold and ff_hot.

## Track-and-hold

The bench judges th_gain, at least 0.97. Its figures are DC, so the passive corner does not move them, and crossings 4 and 5 repeat ss_cold and ff_hot.

| Crossing | Command | Figures | Verdict |
|---|---|---|---|
| 1 | `signoff sim signoff/tokavel.toml th --corner ss_cold --at temp=85 --samples 0 -j 1` | gain_min=0.97263, gain_mid=0.98074, cm_v=0.67932 | th_gain met, 0.972628 |
| 2 | `signoff sim signoff/tokavel.toml th --corner ff_hot --at vdd=1.08 --samples 0 -j 1` | gain_min=0.97685, gain_mid=0.98062, cm_v=0.5904 | th_gain met, 0.976849 |
| 3 | `signoff sim signoff/tokavel.toml th --corner ff_hot --at temp=0 --samples 0 -j 1` | gain_min=0.97996, gain_mid=0.98188, cm_v=0.64306 | th_gain met, 0.97996 |
| 4 | `signoff sim doc/crossings.toml th --corner ss_bcs --samples 0 -j 1` | gain_min=0.9701, gain_mid=0.97981, cm_v=0.72023 | th_gain met, 0.970098 |
| 5 | `signoff sim doc/crossings.toml th --corner ff_wcs --samples 0 -j 1` | gain_min=0.97993, gain_mid=0.98216, cm_v=0.59928 | th_gain met, 0.979925 |

## Thresholds

The bench judges threshold_inl_nominal (from -0.1 to 0.1 LSB), threshold_slope_first and threshold_slope_last (from 0.7 to 1.3) and preamp_diode_current (from 7.05 to 11.75 uA) at nominal matching. The mismatch rows need 20 samples, which `--samples 0` leaves out, so dnl_lsb and the sigma figures are printed and not judged.

| Crossing | Command | Figures | Verdict |
|---|---|---|---|
| 1 | `signoff sim signoff/tokavel.toml thresholds --corner ss_cold --at temp=85 --samples 0 -j 1` | dnl_lsb=-0.0014427..0.0072976, inl_lsb=-0.0094135..0.0094135, sigma_ratio=2.5236, avg_sigma_mv=0.17218, raw_sigma_mv=0.068225, shift1_lsb=0.12055, shift31_lsb=-0.12055, slope1_ratio=0.99607, slope31_ratio=0.99607, step_mv=24.799, gain_error_pct=-0.80365, diode_ua=8.4845..9.8218, comp1_diode_ua=2.2659..2.5148 | threshold_inl_nominal met, 0.00941347. threshold_slope_first met, 0.99607. threshold_slope_last met, 0.99607. preamp_diode_current met, 8.48452 |
| 2 | `signoff sim signoff/tokavel.toml thresholds --corner ff_hot --at vdd=1.08 --samples 0 -j 1` | dnl_lsb=-0.0011021..0.00047286, inl_lsb=-0.0011472..0.0011472, sigma_ratio=0.1822, avg_sigma_mv=0.017985, raw_sigma_mv=0.098713, shift1_lsb=0.1943, shift31_lsb=-0.1943, slope1_ratio=1.0217, slope31_ratio=1.0217, step_mv=24.676, gain_error_pct=-1.2953, diode_ua=9.66..11.187, comp1_diode_ua=4.1851..4.3655 | threshold_inl_nominal met, 0.00114716. threshold_slope_first met, 1.02167. threshold_slope_last met, 1.02167. preamp_diode_current met, 11.1865 |
| 3 | `signoff sim signoff/tokavel.toml thresholds --corner ff_hot --at temp=0 --samples 0 -j 1` | dnl_lsb=-0.0076751..0.0012426, inl_lsb=-0.011606..0.011606, sigma_ratio=16.606, avg_sigma_mv=0.16108, raw_sigma_mv=0.0096997, shift1_lsb=0.24726, shift31_lsb=-0.24726, slope1_ratio=1.0014, slope31_ratio=1.0014, step_mv=24.588, gain_error_pct=-1.6484, diode_ua=9.275..9.6342, comp1_diode_ua=3.0054..3.1592 | threshold_inl_nominal met, -0.0116061. threshold_slope_first met, 1.00138. threshold_slope_last met, 1.00138. preamp_diode_current met, 9.63423 |
| 4 | `signoff sim doc/crossings.toml thresholds --corner ss_bcs --samples 0 -j 1` | dnl_lsb=-0.0034728..0.0068365, inl_lsb=-0.0068365..0.0068365, sigma_ratio=0.25824, avg_sigma_mv=0.049955, raw_sigma_mv=0.19344, shift1_lsb=0.10079, shift31_lsb=-0.10079, slope1_ratio=0.94832, slope31_ratio=0.94832, step_mv=24.832, gain_error_pct=-0.67191, diode_ua=7.6185..7.8711, comp1_diode_ua=0.76581..0.92255 | threshold_inl_nominal met, 0.00683654. threshold_slope_first met, 0.94832. threshold_slope_last met, 0.94832. preamp_diode_current met, 7.61847 |
| 5 | `signoff sim doc/crossings.toml thresholds --corner ff_wcs --samples 0 -j 1` | dnl_lsb=-0.0027006..0.00052629, inl_lsb=-0.0052338..0.0052338, sigma_ratio=0.61046, avg_sigma_mv=0.083607, raw_sigma_mv=0.13696, shift1_lsb=0.26983, shift31_lsb=-0.26983, slope1_ratio=1.0259, slope31_ratio=1.0259, step_mv=24.55, gain_error_pct=-1.7989, diode_ua=10.566..11.739, comp1_diode_ua=5.1951..5.3699 | threshold_inl_nominal met, 0.0052338. threshold_slope_first met, 1.02594. threshold_slope_last met, 1.02594. preamp_diode_current met, 11.7386 |

## Comparator latch

The bench judges latch_errors (at most 0), latch_equal (at most 100 ps), latch_swing (at least 0.3 V), latch_track_window (at least 450 ps) and preamp_reset_residue (at most 1.25 mV) with alternating samples (`repeat=0`), and latch_repeat_errors (at most 0) with repeated signs (`repeat=1`), at 400 MS/s. The repeated-sign case ran at every crossing.

| Crossing | Command | Figures | Verdict |
|---|---|---|---|
| 1 | `signoff sim signoff/tokavel.toml latch --corner ss_cold --at temp=85 --at repeat=0 --samples 0 -j 1` | strobe_swing_v=0.41506, regeneration_ps=667.34, regeneration_tau_ps=221.68, errors=0, equal_ps=90, reset_residue_mv=0.025537, track_window_ps=563.93 | latch_errors met, 0. latch_equal met, 90. latch_swing met, 0.415064. latch_track_window met, 563.932. preamp_reset_residue met, 0.0255373 |
| 2 | `signoff sim signoff/tokavel.toml latch --corner ff_hot --at vdd=1.08 --at repeat=0 --samples 0 -j 1` | strobe_swing_v=0.3778, regeneration_ps=815.43, regeneration_tau_ps=216.03, errors=0, equal_ps=55, reset_residue_mv=0.10667, track_window_ps=786.61 | latch_errors met, 0. latch_equal met, 55. latch_swing met, 0.377803. latch_track_window met, 786.606. preamp_reset_residue met, 0.106668 |
| 3 | `signoff sim signoff/tokavel.toml latch --corner ff_hot --at temp=0 --at repeat=0 --samples 0 -j 1` | strobe_swing_v=0.50178, regeneration_ps=504.64, regeneration_tau_ps=156.13, errors=0, equal_ps=40, reset_residue_mv=0.036855, track_window_ps=937.41 | latch_errors met, 0. latch_equal met, 40. latch_swing met, 0.501777. latch_track_window met, 937.407. preamp_reset_residue met, 0.0368555 |
| 4 | `signoff sim doc/crossings.toml latch --corner ss_bcs --at repeat=0 --samples 0 -j 1` | strobe_swing_v=0.3883, regeneration_ps=594.64, regeneration_tau_ps=201.73, errors=0, equal_ps=95, reset_residue_mv=1.0188, track_window_ps=588.41 | latch_errors met, 0. latch_equal met, 95. latch_swing met, 0.3883. latch_track_window met, 588.406. preamp_reset_residue met, 1.01882 |
| 5 | `signoff sim doc/crossings.toml latch --corner ff_wcs --at repeat=0 --samples 0 -j 1` | strobe_swing_v=0.50096, regeneration_ps=587.54, regeneration_tau_ps=182.07, errors=0, equal_ps=40, reset_residue_mv=0.0080716, track_window_ps=909.69 | latch_errors met, 0. latch_equal met, 40. latch_swing met, 0.500961. latch_track_window met, 909.69. preamp_reset_residue met, 0.00807163 |
| 1 | `signoff sim signoff/tokavel.toml latch --corner ss_cold --at temp=85 --at repeat=1 --samples 0 -j 1` | strobe_swing_v=0.39567, regeneration_ps=801.08, regeneration_tau_ps=232.65, errors=0, equal_ps=90, reset_residue_mv=0.18701, track_window_ps=563.94 | latch_repeat_errors met, 0 |
| 2 | `signoff sim signoff/tokavel.toml latch --corner ff_hot --at vdd=1.08 --at repeat=1 --samples 0 -j 1` | strobe_swing_v=0.3059, regeneration_ps=939.46, regeneration_tau_ps=213.81, errors=0, equal_ps=55, reset_residue_mv=0.035371, track_window_ps=786.61 | latch_repeat_errors met, 0 |
| 3 | `signoff sim signoff/tokavel.toml latch --corner ff_hot --at temp=0 --at repeat=1 --samples 0 -j 1` | strobe_swing_v=0.50178, regeneration_ps=497.38, regeneration_tau_ps=155.51, errors=0, equal_ps=40, reset_residue_mv=0.035197, track_window_ps=937.35 | latch_repeat_errors met, 0 |
| 4 | `signoff sim doc/crossings.toml latch --corner ss_bcs --at repeat=1 --samples 0 -j 1` | strobe_swing_v=0.39443, regeneration_ps=543.24, regeneration_tau_ps=194.27, errors=0, equal_ps=95, reset_residue_mv=1.0066, track_window_ps=588.41 | latch_repeat_errors met, 0 |
| 5 | `signoff sim doc/crossings.toml latch --corner ff_wcs --at repeat=1 --samples 0 -j 1` | strobe_swing_v=0.50096, regeneration_ps=589.78, regeneration_tau_ps=182.08, errors=0, equal_ps=40, reset_residue_mv=0.041009, track_window_ps=909.63 | latch_repeat_errors met, 0 |

## Findings

The track-and-hold meets th_gain at every crossing, with its lowest gain, 0.9701, at the ss crossings as at ss_cold. The threshold arrays meet the INL and slope rows at every crossing, with INL within 0.012 LSB. The preamplifier's diode current stays within its band at every crossing, from 7.62 uA at crossing 4 to 11.74 uA at crossing 5, just under 11.75 uA. Before the ring of the averaging network was closed through four unit resistors, the closing resistor pushed slices 1 and 31 outward and unbalanced their diodes, which then carried 6.95 uA at crossing 4; the `th` and `thresholds` tables above were rerun with the four-unit closing path (`th` gave the same figures to the last digit, since its gains are DC into the array's gates), and the `latch` table was not, because that bench holds three slices and no ring.

The comparators decide every sample at every crossing, with alternating and with repeated signs, and the first comparator's track window is at least 564 ps (crossing 1), so the equaliser ends well before the rising edge at all five. The complementary reset leaves at most 1.02 mV at crossing 4, where ss transistors meet bcs passives, and under 0.2 mV at the others.

All twenty runs completed with no simulator error, and signoff voided none. The converter benches, the mismatch samples and the encoder benches were not run at the crossings.
