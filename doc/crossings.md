# Corner crossings

These runs take the three short benches of the converter (`th`, `thresholds` and `latch`) to supply, temperature and passive combinations that the locked corners do not cover. Each bench ran once at each of five crossings (`latch` twice, with alternating and with repeated signs), outside CI, from the root of the working copy, with nominal matching (`--samples 0`), one core per run (`-j 1`) and a fresh output folder for each run. `th` and `thresholds` simulated the extracted preamplifier array (Magic's extraction with the fingers merged, `make extract`) and the schematics of the other blocks. `latch` holds three schematic slices, whose output capacitance is within 2 fF of the extracted array's. The figures and verdicts in the tables are copied from what `signoff sim` printed. Every run is of the slice with the complementary reset and the array drawn with it.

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
| 1 | `signoff sim signoff/tokavel.toml thresholds --corner ss_cold --at temp=85 --samples 0 -j 1` | dnl_lsb=-0.0077783..0.056678, inl_lsb=-0.08019..0.08019, sigma_ratio=19.241, avg_sigma_mv=1.3128, raw_sigma_mv=0.068227, shift1_lsb=0.025537, shift31_lsb=-0.025537, slope1_ratio=0.98542, slope31_ratio=0.98542, step_mv=24.957, gain_error_pct=-0.17025, diode_ua=8.041..9.8218, comp1_diode_ua=2.2659..2.4654 | threshold_inl_nominal met, 0.0801904. threshold_slope_first met, 0.985416. threshold_slope_last met, 0.985416. preamp_diode_current met, 8.041 |
| 2 | `signoff sim signoff/tokavel.toml thresholds --corner ff_hot --at vdd=1.08 --samples 0 -j 1` | dnl_lsb=-0.0052532..0.043193, inl_lsb=-0.056887..0.056887, sigma_ratio=9.2581, avg_sigma_mv=0.91391, raw_sigma_mv=0.098714, shift1_lsb=0.12047, shift31_lsb=-0.12047, slope1_ratio=1.0013, slope31_ratio=1.0013, step_mv=24.799, gain_error_pct=-0.80314, diode_ua=9.3398..11.187, comp1_diode_ua=4.1851..4.3987 | threshold_inl_nominal met, 0.0568872. threshold_slope_first met, 1.00128. threshold_slope_last met, 1.00128. preamp_diode_current met, 11.1865 |
| 3 | `signoff sim signoff/tokavel.toml thresholds --corner ff_hot --at temp=0 --samples 0 -j 1` | dnl_lsb=-0.0041864..0.036112, inl_lsb=-0.046302..0.046302, sigma_ratio=76.065, avg_sigma_mv=0.73751, raw_sigma_mv=0.0096958, shift1_lsb=0.17514, shift31_lsb=-0.17514, slope1_ratio=0.98451, slope31_ratio=0.98451, step_mv=24.708, gain_error_pct=-1.1676, diode_ua=8.8347..9.6342, comp1_diode_ua=3.0054..3.0818 | threshold_inl_nominal met, 0.0463019. threshold_slope_first met, 0.98451. threshold_slope_last met, 0.98451. preamp_diode_current met, 8.83467 |
| 4 | `signoff sim doc/crossings.toml thresholds --corner ss_bcs --samples 0 -j 1` | dnl_lsb=-0.0079487..0.063381, inl_lsb=-0.08797..0.08797, sigma_ratio=7.2876, avg_sigma_mv=1.4097, raw_sigma_mv=0.19344, shift1_lsb=-0.015374, shift31_lsb=0.015374, slope1_ratio=0.93942, slope31_ratio=0.93942, step_mv=25.026, gain_error_pct=0.10249, diode_ua=6.9496..7.8711, comp1_diode_ua=0.76581..0.84712 | threshold_inl_nominal met, 0.0879696. threshold_slope_first met, 0.939419. threshold_slope_last met, 0.939419. preamp_diode_current missed, 6.9496 |
| 5 | `signoff sim doc/crossings.toml thresholds --corner ff_wcs --samples 0 -j 1` | dnl_lsb=-0.003288..0.031055, inl_lsb=-0.038651..0.038651, sigma_ratio=4.3772, avg_sigma_mv=0.59953, raw_sigma_mv=0.13697, shift1_lsb=0.21488, shift31_lsb=-0.21488, slope1_ratio=1.0128, slope31_ratio=1.0128, step_mv=24.642, gain_error_pct=-1.4326, diode_ua=10.309..11.739, comp1_diode_ua=5.1951..5.2974 | threshold_inl_nominal met, 0.0386515. threshold_slope_first met, 1.01284. threshold_slope_last met, 1.01284. preamp_diode_current met, 11.7386 |

## Comparator latch

The bench judges latch_errors (at most 0), latch_equal (at most 100 ps), latch_swing (at least 0.3 V), latch_track_window (at least 450 ps) and preamp_reset_residue (at most 1.25 mV) with alternating samples (`repeat=0`), and latch_repeat_errors (at most 0) with repeated signs (`repeat=1`), at 400 MS/s. The repeated-sign case ran at every crossing.

| Crossing | Command | Figures | Verdict |
|---|---|---|---|
| 1 | `signoff sim signoff/tokavel.toml latch --corner ss_cold --at temp=85 --at repeat=0 --samples 0 -j 1` | strobe_swing_v=0.41506, regeneration_ps=667.35, regeneration_tau_ps=221.68, errors=0, equal_ps=90, reset_residue_mv=0.025538, track_window_ps=563.93 | latch_errors met, 0. latch_equal met, 90. latch_swing met, 0.415062. latch_track_window met, 563.932. preamp_reset_residue met, 0.0255383 |
| 2 | `signoff sim signoff/tokavel.toml latch --corner ff_hot --at vdd=1.08 --at repeat=0 --samples 0 -j 1` | strobe_swing_v=0.37781, regeneration_ps=815.43, regeneration_tau_ps=216.03, errors=0, equal_ps=55, reset_residue_mv=0.10666, track_window_ps=786.61 | latch_errors met, 0. latch_equal met, 55. latch_swing met, 0.377805. latch_track_window met, 786.606. preamp_reset_residue met, 0.106664 |
| 3 | `signoff sim signoff/tokavel.toml latch --corner ff_hot --at temp=0 --at repeat=0 --samples 0 -j 1` | strobe_swing_v=0.50178, regeneration_ps=504.63, regeneration_tau_ps=156.13, errors=0, equal_ps=40, reset_residue_mv=0.036854, track_window_ps=937.41 | latch_errors met, 0. latch_equal met, 40. latch_swing met, 0.501782. latch_track_window met, 937.407. preamp_reset_residue met, 0.0368543 |
| 4 | `signoff sim doc/crossings.toml latch --corner ss_bcs --at repeat=0 --samples 0 -j 1` | strobe_swing_v=0.3883, regeneration_ps=594.63, regeneration_tau_ps=201.73, errors=0, equal_ps=95, reset_residue_mv=1.019, track_window_ps=588.41 | latch_errors met, 0. latch_equal met, 95. latch_swing met, 0.388303. latch_track_window met, 588.406. preamp_reset_residue met, 1.01902 |
| 5 | `signoff sim doc/crossings.toml latch --corner ff_wcs --at repeat=0 --samples 0 -j 1` | strobe_swing_v=0.50097, regeneration_ps=587.52, regeneration_tau_ps=182.07, errors=0, equal_ps=40, reset_residue_mv=0.0080811, track_window_ps=909.69 | latch_errors met, 0. latch_equal met, 40. latch_swing met, 0.500971. latch_track_window met, 909.69. preamp_reset_residue met, 0.00808112 |
| 1 | `signoff sim signoff/tokavel.toml latch --corner ss_cold --at temp=85 --at repeat=1 --samples 0 -j 1` | strobe_swing_v=0.39567, regeneration_ps=801.08, regeneration_tau_ps=232.66, errors=0, equal_ps=90, reset_residue_mv=0.18702, track_window_ps=563.94 | latch_repeat_errors met, 0 |
| 2 | `signoff sim signoff/tokavel.toml latch --corner ff_hot --at vdd=1.08 --at repeat=1 --samples 0 -j 1` | strobe_swing_v=0.3059, regeneration_ps=939.46, regeneration_tau_ps=213.81, errors=0, equal_ps=55, reset_residue_mv=0.03538, track_window_ps=786.61 | latch_repeat_errors met, 0 |
| 3 | `signoff sim signoff/tokavel.toml latch --corner ff_hot --at temp=0 --at repeat=1 --samples 0 -j 1` | strobe_swing_v=0.50178, regeneration_ps=497.39, regeneration_tau_ps=155.51, errors=0, equal_ps=40, reset_residue_mv=0.035196, track_window_ps=937.35 | latch_repeat_errors met, 0 |
| 4 | `signoff sim doc/crossings.toml latch --corner ss_bcs --at repeat=1 --samples 0 -j 1` | strobe_swing_v=0.39443, regeneration_ps=543.23, regeneration_tau_ps=194.27, errors=0, equal_ps=95, reset_residue_mv=1.0068, track_window_ps=588.41 | latch_repeat_errors met, 0 |
| 5 | `signoff sim doc/crossings.toml latch --corner ff_wcs --at repeat=1 --samples 0 -j 1` | strobe_swing_v=0.50097, regeneration_ps=589.76, regeneration_tau_ps=182.08, errors=0, equal_ps=40, reset_residue_mv=0.040998, track_window_ps=909.63 | latch_repeat_errors met, 0 |

## Findings

The track-and-hold meets th_gain at every crossing, with its lowest gain, 0.9701, at the ss crossings as at ss_cold. The threshold arrays meet the INL and slope rows at every crossing, with INL within 0.088 LSB. The preamplifier's diode current misses its band at crossing 4 (6.95 uA at slices 1 and 31, against 7.05 uA) and reaches 11.74 uA at crossing 5, just under 11.75 uA: with ss transistors and bcs passives the averaging resistors are lowest, so the unbalanced neighbours push the most current into a balanced slice. The spread over the corners and crossings, 6.95 to 11.74 uA, is as wide as the 25 % band, so no replica ratio centres it, and the miss stands in `signoff/pending` as `crossing_diode_current`.

The comparators decide every sample at every crossing, with alternating and with repeated signs, and the first comparator's track window is at least 564 ps (crossing 1), so the equaliser ends well before the rising edge at all five. The complementary reset leaves at most 1.02 mV at crossing 4, where ss transistors meet bcs passives, and under 0.2 mV at the others.

All twenty runs completed with no simulator error, and signoff voided none. The converter benches, the mismatch samples and the encoder benches were not run at the crossings.
