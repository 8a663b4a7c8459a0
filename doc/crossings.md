# Corner crossings

These runs take the three short benches of the converter (`th`, `thresholds` and `latch`) to supply, temperature and passive combinations that the locked corners do not cover. Each bench ran once at each of five crossings, outside CI, from the root of the working copy, with nominal matching (`--samples 0`), one core per run (`-j 1`) and a fresh output folder for each run. `th` and `thresholds` simulated the extracted preamplifier array (Magic's extraction with the fingers merged, `make extract`) and the schematics of the other blocks. `latch` holds three schematic slices, whose output capacitance is within 2 fF of the extracted array's. The figures and verdicts in the tables are copied from what `signoff sim` printed. Every run is of the sources as they are. The `th` and `thresholds` runs were made before the clock generator's last change, which no DC bench sees.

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
| 2 | `signoff sim signoff/tokavel.toml th --corner ff_hot --at vdd=1.08 --samples 0 -j 1` | gain_min=0.97685, gain_mid=0.98062, cm_v=0.59041 | th_gain met, 0.97685 |
| 3 | `signoff sim signoff/tokavel.toml th --corner ff_hot --at temp=0 --samples 0 -j 1` | gain_min=0.97996, gain_mid=0.98189, cm_v=0.64306 | th_gain met, 0.979961 |
| 4 | `signoff sim doc/crossings.toml th --corner ss_bcs --samples 0 -j 1` | gain_min=0.9701, gain_mid=0.97981, cm_v=0.72023 | th_gain met, 0.970098 |
| 5 | `signoff sim doc/crossings.toml th --corner ff_wcs --samples 0 -j 1` | gain_min=0.97993, gain_mid=0.98216, cm_v=0.59928 | th_gain met, 0.979927 |

## Thresholds

The bench judges threshold_inl_nominal (from -0.1 to 0.1 LSB), threshold_slope_first and threshold_slope_last (from 0.7 to 1.3) and preamp_diode_current (from 7.05 to 11.75 uA) at nominal matching. The mismatch rows need 20 samples, which `--samples 0` leaves out, so dnl_lsb and the sigma figures are printed and not judged.

| Crossing | Command | Figures | Verdict |
|---|---|---|---|
| 1 | `signoff sim signoff/tokavel.toml thresholds --corner ss_cold --at temp=85 --samples 0 -j 1` | dnl_lsb=-0.007778..0.056677, inl_lsb=-0.080187..0.080187, sigma_ratio=19.241, avg_sigma_mv=1.3127, raw_sigma_mv=0.068224, shift1_lsb=0.025541, shift31_lsb=-0.025541, slope1_ratio=0.98542, slope31_ratio=0.98542, step_mv=24.957, gain_error_pct=-0.17027, diode_ua=8.0404..9.8211, comp1_diode_ua=2.266..2.4655 | threshold_inl_nominal met, 0.0801875. threshold_slope_first met, 0.985419. threshold_slope_last met, 0.985419. preamp_diode_current met, 8.04037 |
| 2 | `signoff sim signoff/tokavel.toml thresholds --corner ff_hot --at vdd=1.08 --samples 0 -j 1` | dnl_lsb=-0.0052444..0.043131, inl_lsb=-0.056789..0.056789, sigma_ratio=9.2438, avg_sigma_mv=0.91234, raw_sigma_mv=0.098698, shift1_lsb=0.1206, shift31_lsb=-0.1206, slope1_ratio=1.0013, slope31_ratio=1.0013, step_mv=24.799, gain_error_pct=-0.804, diode_ua=9.3095..11.155, comp1_diode_ua=4.188..4.402 | threshold_inl_nominal met, 0.0567888. threshold_slope_first met, 1.00128. threshold_slope_last met, 1.00128. preamp_diode_current met, 11.1546 |
| 3 | `signoff sim signoff/tokavel.toml thresholds --corner ff_hot --at temp=0 --samples 0 -j 1` | dnl_lsb=-0.0041861..0.03611, inl_lsb=-0.046298..0.046298, sigma_ratio=76.065, avg_sigma_mv=0.73745, raw_sigma_mv=0.0096951, shift1_lsb=0.17514, shift31_lsb=-0.17514, slope1_ratio=0.98451, slope31_ratio=0.98451, step_mv=24.708, gain_error_pct=-1.1676, diode_ua=8.8335..9.6331, comp1_diode_ua=3.0055..3.0819 | threshold_inl_nominal met, 0.0462984. threshold_slope_first met, 0.984509. threshold_slope_last met, 0.984509. preamp_diode_current met, 8.83353 |
| 4 | `signoff sim doc/crossings.toml thresholds --corner ss_bcs --samples 0 -j 1` | dnl_lsb=-0.0079487..0.063382, inl_lsb=-0.08797..0.08797, sigma_ratio=7.2876, avg_sigma_mv=1.4097, raw_sigma_mv=0.19344, shift1_lsb=-0.015374, shift31_lsb=0.015374, slope1_ratio=0.93942, slope31_ratio=0.93942, step_mv=25.026, gain_error_pct=0.10249, diode_ua=6.9497..7.8712, comp1_diode_ua=0.76582..0.84714 | threshold_inl_nominal met, 0.0879699. threshold_slope_first met, 0.939419. threshold_slope_last met, 0.939419. preamp_diode_current missed, 6.94968 |
| 5 | `signoff sim doc/crossings.toml thresholds --corner ff_wcs --samples 0 -j 1` | dnl_lsb=-0.0032805..0.031002, inl_lsb=-0.038575..0.038575, sigma_ratio=4.3688, avg_sigma_mv=0.59824, raw_sigma_mv=0.13693, shift1_lsb=0.21498, shift31_lsb=-0.21498, slope1_ratio=1.0128, slope31_ratio=1.0128, step_mv=24.642, gain_error_pct=-1.4332, diode_ua=10.272..11.7, comp1_diode_ua=5.1979..5.3006 | threshold_inl_nominal met, 0.0385749. threshold_slope_first met, 1.01284. threshold_slope_last met, 1.01284. preamp_diode_current met, 11.7001 |

## Comparator latch

The bench judges latch_errors (at most 0), latch_equal (at most 100 ps), latch_swing (at least 0.3 V), latch_track_window (at least 450 ps) and preamp_reset_residue (at most 1.25 mV) with alternating samples (`repeat=0`), and latch_repeat_errors (at most 0) with repeated signs (`repeat=1`), at 400 MS/s. The repeated-sign case ran at crossing 4, where the reset is weakest.

| Crossing | Command | Figures | Verdict |
|---|---|---|---|
| 1 | `signoff sim signoff/tokavel.toml latch --corner ss_cold --at temp=85 --at repeat=0 --samples 0 -j 1` | strobe_swing_v=0.44411, regeneration_ps=591.79, regeneration_tau_ps=222.21, errors=0, equal_ps=90, reset_residue_mv=0.15485, track_window_ps=563.66 | latch_errors met, 0. latch_equal met, 90. latch_swing met, 0.444109. latch_track_window met, 563.663. preamp_reset_residue met, 0.154852 |
| 2 | `signoff sim signoff/tokavel.toml latch --corner ff_hot --at vdd=1.08 --at repeat=0 --samples 0 -j 1` | strobe_swing_v=0.39336, regeneration_ps=761.46, regeneration_tau_ps=215.44, errors=0, equal_ps=55, reset_residue_mv=0.19175, track_window_ps=786.42 | latch_errors met, 0. latch_equal met, 55. latch_swing met, 0.39336. latch_track_window met, 786.416. preamp_reset_residue met, 0.191749 |
| 3 | `signoff sim signoff/tokavel.toml latch --corner ff_hot --at temp=0 --at repeat=0 --samples 0 -j 1` | strobe_swing_v=0.51183, regeneration_ps=516.05, regeneration_tau_ps=157.15, errors=0, equal_ps=40, reset_residue_mv=0.10533, track_window_ps=937.28 | latch_errors met, 0. latch_equal met, 40. latch_swing met, 0.511829. latch_track_window met, 937.283. preamp_reset_residue met, 0.105327 |
| 4 | `signoff sim doc/crossings.toml latch --corner ss_bcs --at repeat=0 --samples 0 -j 1` | strobe_swing_v=0.40837, regeneration_ps=534.2, regeneration_tau_ps=203.63, errors=0, equal_ps=90, reset_residue_mv=10.135, track_window_ps=588.09 | latch_errors met, 0. latch_equal met, 90. latch_swing met, 0.408373. latch_track_window met, 588.094. preamp_reset_residue missed, 10.1349 |
| 5 | `signoff sim doc/crossings.toml latch --corner ff_wcs --at repeat=0 --samples 0 -j 1` | strobe_swing_v=0.51585, regeneration_ps=559.2, regeneration_tau_ps=180.97, errors=0, equal_ps=40, reset_residue_mv=0.19313, track_window_ps=909.55 | latch_errors met, 0. latch_equal met, 40. latch_swing met, 0.515849. latch_track_window met, 909.547. preamp_reset_residue met, 0.193133 |
| 4 | `signoff sim doc/crossings.toml latch --corner ss_bcs --at repeat=1 --samples 0 -j 1` | strobe_swing_v=0.41141, regeneration_ps=486.46, regeneration_tau_ps=197.07, errors=3, equal_ps=90, reset_residue_mv=10.095, track_window_ps=588.1 | latch_repeat_errors missed, 3 |

## Findings

The track-and-hold meets th_gain at every crossing, with its lowest gain, 0.9701, at the ss crossings as at ss_cold. The threshold arrays meet the INL and slope rows at every crossing, with INL within 0.088 LSB. The preamplifier's diode current misses its band at crossing 4 (6.95 uA at slices 1 and 31, against 7.05 uA) and reaches 11.70 uA at crossing 5, just under 11.75 uA: with ss transistors and bcs passives the averaging resistors are lowest, so the unbalanced neighbours push the most current into a balanced slice. The spread over the corners and crossings, 6.95 to 11.70 uA, is as wide as the 25 % band, so no replica ratio centres it, and the miss stands in `signoff/pending` as `crossing_diode_current`.

The comparators decide every sample at every crossing with alternating signs, and the first comparator's track window is at least 564 ps (crossing 1), so the equaliser ends well before the rising edge at all five. The reset leaves 10.1 mV at crossing 4 and under 0.2 mV at the others, and at crossing 4 three of ten repeated-sign samples are decided wrong, as at ss_cold; both misses stand in `signoff/pending` with the locked corners' figures (`preamp_reset_residue`, `latch_repeat_errors`).

All sixteen runs completed with no simulator error, and signoff voided none. The converter benches, the mismatch samples and the encoder benches were not run at the crossings.
