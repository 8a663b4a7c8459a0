Design review
=============

The plan was reviewed before design, and twice more when the design changed it: once when the encoder registered its thermometer input first, and once when the preamplifier reset, the clock generator and the first comparator were reworked. Each reviewer had only the specification and the plan, and worked concrete cases by hand. The tables below keep every finding, the fix taken or the reason for none, and the bench or test that covers it. Figures are from the schematic unless a row says otherwise, and each names its bench; ``signoff sim signoff/tokavel.toml BENCH --corner CORNER`` reproduces it.

Plan review
-----------

Before any block was sized, ``sizing/headroom.py`` recomputed the binding stack at ss_cold from the project's own gm/ID tables (``make tables``). It needs 1.069 V of the 1.08 V supply, 11 mV spare against the 50 mV planned: the pair's Vgs is 23 mV and the tail's Vdsat 17 mV above the plan. With the follower at gm/ID 15 the common mode at ss_cold sits 35 mV under the top and 24 mV short at the bottom, which is why the bench input common mode was later lowered to 0.15 V (R2) and the tails moved to gm/ID 18 (R3, F1).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 23 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - Pairs that compare the whole input with the whole reference see 375 mV at slice 31, so the end thresholds are set by tail mismatch.
     - Blocks threshold and sine rows
     - Each pair compares one input side with one tap (thp with tap k + 4, thn with tap 36 - k) and handles only its residue.
     - ``thresholds`` prints ``slope1_ratio`` and ``slope31_ratio``, held to 0.7 to 1.3 by ``threshold_slope_first`` and ``threshold_slope_last`` at every corner. ``make tail-check`` gives the 1 % tail case: slice 31 moves by 0.0004 LSB at tt.
     - Tail case met at tt, slopes open at ss_cold
   * - R2
     - A strong-inversion follower with a 0.25 V input common mode needs 1.18 V at ss_cold.
     - Blocks sine rows at ss_cold
     - Follower in moderate inversion, input common mode lowered to 0.15 V by the bench, wide current source.
     - ``th`` at every corner, row ``th_gain``. The crossing at ss, 1.08 V, 85 C is not run yet.
     - Open at ss_cold
   * - R3
     - A pMOS first comparator with nMOS loads leaves 0.08 V for tail and steering at ss_cold.
     - Blocks rows at ss_cold
     - nMOS pairs sharing pMOS diode loads.
     - ``latch`` prints the swing at c2clk, row ``latch_swing`` (0.3 V). The tt figure is 10 mV, because the latch only reaches 0.1 V about 0.97 ns after c1ltch.
     - Open
   * - R4
     - A pMOS-input StrongARM precharges low, and a NAND latch then reads all ones.
     - Blocks every sine row
     - nMOS-input StrongARM that precharges high, with a NAND SR latch.
     - ``latch`` with the real clock generator, rows ``latch_errors`` and ``latch_equal`` at every corner.
     - Met at tt
   * - R5
     - An open chain with four dummies pulls thresholds 1 and 31 by 0.34 to 0.56 LSB.
     - Blocks INL and averaging rows
     - Rings closed with crossed polarity, and averaging resistors raised to 3.2 kohm after 0.58 kohm gave 0.5 LSB of end shift.
     - ``thresholds`` at nominal matching, row ``threshold_inl_nominal`` (0.1 LSB), with ``shift1_lsb`` and ``shift31_lsb`` printed.
     - Met at tt (0.06 LSB)
   * - R6
     - The first comparator's offset was not budgeted, and its latch rule forces a large averaging resistor.
     - Costs margin
     - Input pair of 4 um2, first-comparator resistors of 9.5 kohm.
     - ``thresholds`` over 20 seeds gives the averaged sigma. The first comparator's own offset and regeneration over 20 seeds are not run yet.
     - Open
   * - R7
     - A bench aligned two periods back reports 2 to 3 LSB of error from a perfect converter.
     - Breaks ``sine_code_error``
     - Latency is a parameter of the measurement, 2.5 periods in this design.
     - pytest ``tests/test_sine.py``: zero errors at the right latency, 2 LSB half a period off.
     - Met
   * - R8
     - A track-and-hold gain of 0.9 moves threshold 30 by 14 mV.
     - Blocks ``sine_code_error``
     - Gain of at least 0.97, ladder span set to 0.5 V times the typical gain (0.487 V).
     - ``th`` at every corner, row ``th_gain``. ``sine_lf`` at tt.
     - Open at ss_cold (0.96)
   * - R9
     - Four 20-minute transients and 60 fine sweeps exceed a 30-minute CI.
     - Breaks CI time
     - Thresholds with a 5 mV step and interpolation, and sign-off options that keep a 128-sample run at 12.5 to 15 minutes.
     - A whole ``bash .ci/run`` with the time of each bench recorded in the README: 25.9 minutes on 8 cores.
     - Met
   * - R10
     - trk and c1ltch from separate trees let a late latch see the new sample.
     - Blocks overdrive rows
     - trk and rstb are buffered from c1ltch.
     - ``overdrive`` prints ``skew_ps``: 125 ps at tt, 206 ps at ss_cold, 86 ps at ff_hot, with no wrong decision at 400 MS/s.
     - Met

Review of the registered encoder input
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 23 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - F1
     - At ss_cold the preamplifier output common mode (0.50 V) is 62 mV too low for slice 31's first pair to stay saturated.
     - Threatens threshold rows at ss_cold
     - Tails moved to gm/ID 18 for about 0.1 V more headroom. The output common mode itself is not raised yet.
     - ``thresholds`` at ss_cold, rows ``threshold_slope_first`` and ``threshold_slope_last``.
     - Open
   * - F2
     - The first comparator's tail is crushed at ss_cold.
     - Threatens overdrive at ss_cold
     - Same as F1.
     - ``overdrive`` and ``latch`` at ss_cold.
     - Open
   * - F3
     - Setup and hold margins taken from a sine run depend on how close a sample falls to a threshold, so they are not a bound.
     - Costs margin
     - Rows ``therm_setup`` and ``therm_hold`` hold the measured margins to 0.3 ns and 0.1 ns. The directed bench with slice 16 held at its threshold is not built yet.
     - ``sine_lf`` at every corner.
     - Open
   * - F4
     - A follower at 0.4 mA slews 0.57 V/ns into 0.7 pF and takes half of the track phase.
     - Costs SNDR margin
     - Follower current raised to 0.7 mA with a 0.6 pF hold capacitor.
     - ``sine_hf`` at tt.
     - Fixed
   * - F5
     - A therm register without reset leaves the first code unknown.
     - Blocks ``encoder_reset``
     - Both encoder registers have the asynchronous reset.
     - ``encoder_reset``.
     - Already handled

Review of the reset, clock and comparator rework
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 23 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - G1
     - At ss_cold the first comparator's stack (diode load, latch pair, switch, tail) needs 1.31 V, so the latch cannot regenerate.
     - Blocks overdrive and sine rows at ss_cold
     - None yet. Longer loads with parallel current sources, as in the preamplifier, are the candidate.
     - ``overdrive``, ``sine_lf`` and ``latch`` at ss_cold.
     - Open
   * - G2
     - The StrongARM's input common mode at ss_cold (0.33 to 0.46 V) leaves its nMOS pair nearly off.
     - Blocks overdrive and sine rows at ss_cold
     - None yet. The fix of G1 raises the first comparator's output level.
     - ``overdrive`` at ss_cold.
     - Open
   * - G3
     - The 50 mV standing offset at ss_cold and starved end-slice tails turn into threshold error at the ends.
     - Costs INL and DNL margin at ss_cold
     - None yet. A ladder midpoint set per corner, or tails sized for the end crossings.
     - ``thresholds`` at ss_cold, rows ``threshold_inl_nominal`` and ``threshold_slope_first``.
     - Open
   * - G4
     - 3.2 kohm averaging resistors give R1/R0 of 0.34 to 0.64, far from the 0.1 to 0.15 budget.
     - Uses the sigma-ratio margin
     - Kept, because 0.58 kohm pulled the end thresholds by 0.5 LSB. The mean ratio over 20 seeds in the CI run is 0.38 at tt, 0.43 at ss_cold and 0.55 at ff_hot, on the schematic.
     - ``thresholds`` over 20 seeds, row ``averaging_ratio``.
     - Open at ff_hot
   * - G5
     - With an active-low reset, a thresholds bench that holds the reset low kills the preamplifier gain.
     - Breaks threshold rows
     - The ``thresholds`` and ``th`` benches hold ``rstb`` at vdda.
     - ``thresholds`` prints the slopes at the crossings.
     - Already handled

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 23 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - C1
     - A late slice-16 decision that reaches the encoder as a half-settled thermometer code can be registered as code 31 instead of 15 or 16.
     - Wrong codes about once in 100,000 samples
     - The encoder registers therm first and encodes in the next period, so a late bit changes one captured thermometer bit. The latency is 2.5 periods.
     - ``encoder_tb`` and ``encoder_reset`` on the new RTL, ``sine_lf`` and ``sine_hf`` with latency 2.5.
     - Fixed
   * - C2
     - The encoder's slack can pass while therm arrives too late at the slow corner, because neither side holds the interface.
     - Wrong codes at ss_cold
     - The interface is now therm arriving at least 0.3 ns before encclk and changing at least 0.1 ns after it, measured on transistors.
     - ``sine_lf`` at every corner, rows ``therm_setup`` and ``therm_hold``. The flow's input delays follow once the encoder flow is built.
     - Open until the flow is built

Review of the first cut
-----------------------

The first cut was reviewed on its netlists and its waveforms at every corner. The findings and their state after the rework of the slice follow. Figures are from the schematic at nominal matching, each from the bench named in the row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 23 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - V1
     - The first comparator grew with a time constant of about 0.3 ns at tt and did not regenerate at ss_cold, so the StrongARM decided on about 10 mV.
     - Blocks the latch rows
     - Diode loads carry a fixed small share beside parallel current sources biased from a replica (vbpc), the latch pair is sized against that load, and c2clk is placed after the regeneration.
     - ``latch`` at every corner, rows ``latch_swing`` and the printed ``regeneration_tau_ps``.
     - Open. The first-cut comparator is still in place (11 mV at c2clk at tt). The rework (replica-biased loads on vbpc, output pull-down and equaliser, c2clk at the falling clock edge) reached 0.32, 0.30 and 0.36 V at the c2clk edge with a regeneration time constant of 212, 259 and 215 ps in the three-slice ``latch`` bench, but failed ``overdrive`` at ss_cold in the converter, so it is not in the sources (``doc/attempts/latch.md``).
   * - V2
     - The StrongARM's input level at ss_cold left its pair nearly off, and at ff_hot the NAND latch loaded its outputs by the state it held.
     - Blocks the latch rows
     - The first comparator's output level is raised by V1, and two inverters on each StrongARM output drive the NAND latch, so each output sees one fixed load and the latch keeps its active-low inputs.
     - ``latch`` at every corner, rows ``latch_errors`` and ``latch_equal``.
     - Open, as V1. In the rework, two inverters on each StrongARM output and a 4 um StrongARM pair gave no wrong decision and 95 ps or less of equal outputs at every corner in the three-slice ``latch`` bench; not in the sources.
   * - V3
     - The preamplifier's diode current was the difference of two mirrors: 4.1 uA at tt, 0.08 uA at ss_cold, 16.8 uA at ff_hot.
     - Blocks the threshold rows at ff_hot
     - The current sources take vbpre from a replica half-slice whose diode and current source are both wired as diodes, so the share is a width ratio.
     - Operating point of ``thresholds`` at every corner, slices 1, 16 and 31 at their own thresholds.
     - Share fixed by the replica. At the crossings of slices 1, 16 and 31 the diode carries 6.7 to 8.0 uA at tt, 5.6 to 6.3 uA at ss_cold and 7.9 to 10.2 uA at ff_hot, so not yet within 25 % of one value, because the vbn mirror chain gives 104 to 120 uA for 100 uA.
   * - V4
     - The threshold step moved with corner (24.51, 23.85 and 25.31 mV), from the standing offset between the follower's level and the fixed ladder midpoint.
     - Costs code-error margin
     - The bench's reference centres VRT and VRB on a replica of the track-and-hold at the input common mode, through 2 ohm. The README states the rule for users.
     - ``thresholds`` prints ``step_mv`` and ``gain_error_pct``, rows ``threshold_inl_nominal``, ``threshold_slope_first`` and ``threshold_slope_last``.
     - Met on the schematic. Step 24.89, 25.09 and 24.79 mV, gain error -0.43, +0.37 and -0.85 %, end slopes 1.02, 0.95 and 1.04, nominal INL 0.054, 0.069 and 0.049 LSB at tt, ss_cold and ff_hot (the CI run named in the README).
   * - V5
     - A near-threshold sample followed by the opposite full scale couples into the first comparator while it still holds only a few mV.
     - Wrong decisions at 190 MHz
     - Fast regeneration (V1), kickback neutralisation and a reset of the first comparator's outputs.
     - ``latch`` kickback case at every corner.
     - Open. The rework's ``latch`` bench steps the held signal at each trk edge to the full scale opposite to the sample being regenerated, with trk rising 190 ps after c1ltch; no wrong decision at any corner there. Not in the sources.
   * - V6
     - The latch bench's averaging resistors were not the array's.
     - The latch figures described another circuit
     - ``ip/generate.py`` writes the bench's three-slice network from the same constants as the arrays.
     - Reading ``benches/latch_network.inc`` against ``ip/preamp_array.sp`` and ``ip/comp1_array.sp``.
     - Open in the sources. The rework's ``ip/generate.py`` writes the bench's three-slice network from the arrays' constants; not in the sources.
   * - V7
     - d_cosim voided a 190.625 MHz run at ss_cold with 72 time-reversal errors.
     - Sign-off runs fail at random
     - The converter benches run the encoder as XSPICE gates written from a Yosys synthesis of the RTL, every delay set. ``encoder_tb`` runs the gate netlist beside the RTL.
     - ``encoder_tb`` (0 failures on RTL and gates), ``sine_lf`` at every corner in CI, ``make sine-corners`` for 190.625 MHz at ss_cold and ff_hot.
     - Fixed. ``sine_lf`` at every corner and ``sine_hf`` at ss_cold ran with no error.

Review of the slice rework
--------------------------

The amended plan (replica-biased preamplifier loads, the reference centred on a replica follower, the first comparator with replica-biased loads, inverters behind the StrongARM, the encoder as XSPICE gates) was reviewed by one reviewer who had only the specification and the plan, working from the kit's gm/ID tables and short ngspice runs of single devices and small circuits of the reviewer's own sizing. The figures in the failing cases are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 23 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - W1
     - A first comparator whose diodes carry a small share has no way back from its last decision: in track its high node discharges at about 25 mV/ns, so after six full-scale cycles it still holds +270 mV at ss_cold at every later latch edge.
     - Blocks overdrive and sine rows
     - Ground or equalise the outputs at the start of track.
     - ``overdrive`` at every corner, ``latch`` kickback case.
     - Open. The rework pulls both outputs down and equalises them while trk and ltch overlap; with the converter's clock load the overlap vanished at first, and at ss_cold ``overdrive`` still fails (``doc/attempts/latch.md``). The first-cut comparator in the sources passes ``overdrive_400`` at every corner.
   * - W2
     - One inverter on each StrongARM output puts 0 and 0 on the NAND latch during precharge, so q = qb = 1 at every encclk and every code reads 31.
     - Blocks every converter row
     - Two inverters on each output, which keep the latch's active-low inputs, or a NOR latch.
     - ``latch`` rows ``latch_errors`` and ``latch_equal``, and every sine bench.
     - Open. The rework uses two inverters on each output.
   * - W3
     - A c2clk delay placed just after the regeneration at ss_cold fires at 0.35 to 0.47 ns at ff_hot, while the fixed bias current makes the regeneration slowest there (0.76 to 0.83 ns).
     - Wrong decisions at ff_hot and at ff, 1.08 V, 85 C
     - Time c2clk from the clock's other edge or from a bias-tracking delay, and check the window at every corner and crossing.
     - ``latch`` at every corner and the crossing runs.
     - Open. The rework times c2clk from the falling clock edge, so the first comparator regenerates for half a period at every corner; the StrongARM window and the reset after it make the falling-edge chain too long at ss_cold.
   * - W4
     - R1 of 4.8 kohm is about R0, so the preamplifier network alone filters to about 0.5, and the neighbours' higher common mode lowers the balanced slice's diode current by 12 to 30 %.
     - Blocks ``averaging_ratio``
     - A stronger network with eight dummies a side, or a budgeted first-comparator network.
     - ``thresholds`` over 20 seeds at every corner, the operating point of V3.
     - Open. The ratio is 0.47, 0.46 and 0.53 at tt, ss_cold and ff_hot in the CI run, and ``threshold_inl`` reaches 0.55 LSB at ff_hot (``doc/attempts/averaging_ratio.md``).
   * - W5
     - The reference rule moves the tracking buffer into the user's system, and its replica's power is not counted.
     - Compliance
     - State the rule, its tolerance and the drive for users.
     - README, section on the reference.
     - Fixed in the documents. A fixed midpoint costs about 0.5 LSB of full-scale error, which is stated.

Checked and found sound by the reviewer: the preamplifier stack at ss_cold and at the crossings, the replica levels at every corner and crossing, the DC action of the reference rule, the follower's gain (marginal at ss_cold), the preamplifier reset, the power, and the encoder's timing margin.
