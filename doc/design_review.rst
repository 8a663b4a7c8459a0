Design review
=============

The plan was reviewed before design, and again each time the design changed it: when the encoder registered its thermometer input first, when the preamplifier reset, the clock generator and the first comparator were reworked, for the slice rework, for the equaliser and clock rework, and for the repairs of the corners review. The first cut itself was reviewed on its netlists and waveforms. Each plan reviewer had only the specification and the plan, and worked concrete cases by hand. The tables below keep every finding, the fix taken or the reason for none, and the bench or test that covers it. Figures are from the schematic unless a row says otherwise, and each names its bench; ``signoff sim signoff/tokavel.toml BENCH --corner CORNER`` reproduces it.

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
     - ``th`` at every corner, row ``th_gain``, and the crossing runs of ``doc/crossings.md`` (0.956 at ss, 1.08 V, 85 C on the schematic).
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
     - ``thresholds`` over 20 seeds gives the averaged sigma; the ``chain`` bench (``make chain-offset``) gives the first comparator's offset and the whole chain's over 20 seeds at ss_cold; ``latch`` gives the regeneration from 1 mV.
     - Met for slice 16 at ss_cold. The first comparator's track-mode offset at its own input, in the averaged ring, has a sigma of 1.65 mV and at most 2.66 mV over 20 seeds, within the 3 mV budget, and the whole chain (track-and-holds, preamplifier, first comparator and StrongARM, as the converter decides) has an input-referred sigma of 2.21 mV (0.088 LSB) (``make chain-offset``, extracted array). ``latch`` regenerates 1 mV with a time constant of 190 ps at ss_cold.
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
     - Rows ``therm_setup`` and ``therm_hold`` hold the measured margins to 0.3 ns and 0.1 ns. The directed bench ``therm_directed`` alternates full-scale samples with search samples and bisects slice 16's clocked threshold at ss_cold.
     - ``sine_lf`` at every corner; ``therm_directed`` at ss_cold.
     - Met. After the track-and-hold's memory was reduced (1.2 pF hold capacitor, 0.70 mA followers), the directed search at ss_cold converges: slice 16's clocked threshold is -18.76 mV after minus full scale and +19.33 mV after plus full scale, each bracketed within 31 uV, its slowest change comes 529 ps after c2clk, and the smallest setup of any bit is 0.474 ns (therm15) and the smallest hold 1.898 ns (``make therm-directed``, extracted array, outside CI because no row reads it). The encoder's constraints take the 0.474 ns as their setup.
   * - F4
     - A follower at 0.4 mA slews 0.57 V/ns into 0.7 pF and takes half of the track phase.
     - Costs SNDR margin
     - Follower current raised to 0.7 mA with a 0.6 pF hold capacitor. When the current source was lengthened to L 1 um for ``th_gain`` (review Y4) its width kept 0.47 mA at tt, and at ss_cold the follower again did not settle within the 0.87 ns track phase (24.23 dB with 2 missing codes at 190.625 MHz). The follower and its source are now 1.5 times wider, 0.70 mA at tt and 0.62 mA at ss_cold, with a 1.2 pF hold capacitor against the follower's gate charge.
     - ``sine_hf`` at tt and at ss_cold; ``th`` at every corner.
     - Fixed: 31.37 dB at tt and 29.14 dB at ss_cold with no missing code (``signoff sim signoff/tokavel.toml sine_hf --corner C``, extracted array), ``th_gain`` 0.9701 at ss_cold as before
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
     - Met on the schematic. Diode loads at a twelfth of the current beside replica-biased sources, a 12 um by 0.3 um latch pair, a pMOS equaliser on its own pulse c1eqb at the start of track, and c2clk at the falling clock edge give 0.49, 0.40 and 0.44 V at the c2clk edge with a regeneration time constant of 176, 205 and 194 ps at tt, ss_cold and ff_hot (``latch``, the whole array's clock load, ``doc/attempts/latch.md``).
   * - V2
     - The StrongARM's input level at ss_cold left its pair nearly off, and at ff_hot the NAND latch loaded its outputs by the state it held.
     - Blocks the latch rows
     - The first comparator's output level is raised by V1, and two inverters on each StrongARM output drive the NAND latch, so each output sees one fixed load and the latch keeps its active-low inputs.
     - ``latch`` at every corner, rows ``latch_errors`` and ``latch_equal``.
     - Met on the schematic. Two inverters on each StrongARM output and a 4 um StrongARM pair give no wrong decision and at most 55, 95 and 40 ps of equal outputs at tt, ss_cold and ff_hot in ``latch``.
   * - V3
     - The preamplifier's diode current was the difference of two mirrors: 4.1 uA at tt, 0.08 uA at ss_cold, 16.8 uA at ff_hot.
     - Blocks the threshold rows at ff_hot
     - The current sources take vbpre from a replica half-slice whose diode and current source are both wired as diodes, so the share is a width ratio.
     - ``thresholds`` prints ``diode_ua``, the diode-load currents of slices 1, 16 and 31 read at their own crossings, held by the project row ``preamp_diode_current`` to 7.05 to 11.75 uA (the 9.4 uA planned, 12 of 102 um of an 80 uA node, plus or minus 25 %).
     - Open. The bias block's vbn is now the input diode itself, with no mirror chain. The diode carries 6.6 to 7.4 uA at tt, 5.7 to 6.2 uA at ss_cold and 8.1 to 9.1 uA at ff_hot (``thresholds``). An operating point of slice 16 at ss_cold shows why: the neighbours' common mode sits 7 mV higher, because the diode load is square-law, so the two 4.8 kohm resistors bring 2.9 uA into the node that the diode would otherwise carry, and the tails give 72 uA rather than 80 uA because their drains sit lower than the bias diode's. The row stands in ``signoff/pending``.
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
     - Met on the schematic for the case named here: with the opposite full scale at each trk edge, no wrong decision at any corner in ``latch``. The harder case of X3 below, where a sample follows a step of the other sign than its own, is a listed miss at ss_cold.
   * - V6
     - The latch bench's averaging resistors were not the array's.
     - The latch figures described another circuit
     - ``ip/generate.py`` writes the bench's three-slice network from the same constants as the arrays.
     - Reading ``benches/latch_network.inc`` against ``ip/preamp_array.sp`` and ``ip/comp1_array.sp``.
     - Fixed. ``ip/generate.py`` writes the bench's three-slice network from the arrays' constants, and the other 36 first comparators as the clock nets' load.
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
     - Fixed. A pMOS equaliser gated by its own pulse c1eqb joins the outputs at the start of track; ``overdrive`` gives no wrong decision at any corner at 400 and 500 MS/s, and ``latch`` none at any corner.
   * - W2
     - One inverter on each StrongARM output puts 0 and 0 on the NAND latch during precharge, so q = qb = 1 at every encclk and every code reads 31.
     - Blocks every converter row
     - Two inverters on each output, which keep the latch's active-low inputs, or a NOR latch.
     - ``latch`` rows ``latch_errors`` and ``latch_equal``, and every sine bench.
     - Fixed. Two inverters on each output keep the latch's active-low inputs; ``latch`` and every sine bench run correctly at every corner.
   * - W3
     - A c2clk delay placed just after the regeneration at ss_cold fires at 0.35 to 0.47 ns at ff_hot, while the fixed bias current makes the regeneration slowest there (0.76 to 0.83 ns).
     - Wrong decisions at ff_hot and at ff, 1.08 V, 85 C
     - Time c2clk from the clock's other edge or from a bias-tracking delay, and check the window at every corner and crossing.
     - ``latch`` at every corner and the crossing runs.
     - Fixed. c2clk rises at the falling clock edge and the sampling instant no longer waits on the StrongARM or the reset: trk falls 0.23, 0.35 and 0.17 ns after the falling edge at tt, ss_cold and ff_hot, and ``overdrive`` passes at every corner. The crossing runs are in ``doc/crossings.md``.
   * - W4
     - R1 of 4.8 kohm is about R0, so the preamplifier network alone filters to about 0.5, and the neighbours' higher common mode lowers the balanced slice's diode current by 12 to 30 %.
     - Blocks ``averaging_ratio``
     - A stronger network with eight dummies a side, or a budgeted first-comparator network.
     - ``thresholds`` over 20 seeds at every corner, the operating point of V3.
     - Met on the schematic. With the reworked first comparator, whose loads carry a twelfth of the current, its network filters more: over 20 seeds the ratio is 0.469, 0.487 and 0.483 and ``threshold_inl`` spans -0.34 to 0.30, -0.38 to 0.32 and -0.33 to 0.32 LSB at tt, ss_cold and ff_hot (``thresholds --samples 20``). The margin to 0.5 is small.
   * - W5
     - The reference rule moves the tracking buffer into the user's system, and its replica's power is not counted.
     - Compliance
     - State the rule, its tolerance and the drive for users.
     - README, section on the reference.
     - Fixed in the documents. A fixed midpoint costs about 0.5 LSB of full-scale error, which is stated.

Checked and found sound by the reviewer: the preamplifier stack at ss_cold and at the crossings, the replica levels at every corner and crossing, the DC action of the reference rule, the follower's gain (marginal at ss_cold), the preamplifier reset, the power, and the encoder's timing margin.

Review of the equaliser and clock rework
----------------------------------------

When the overlap reset of the first comparator was replaced by a pMOS equaliser on its own pulse c1eqb, and trk was taken straight from the clock's falling edge, the amended plan was reviewed by one reviewer who had only the specification and a short plan of the comparators and clock phases, with the latch, overdrive and operating-point figures measured at the three corners. The figures in the failing cases are the reviewer's hand estimates, unless the state names a run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 23 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - X1
     - No static level of clk gives a DC sweep through the converter: with clk high the preamplifier outputs are shorted and the first comparator latched, with clk low the hold node floats.
     - Blocks the threshold rows
     - Drive the phase nets of the arrays from sources in the DC bench, not from the clock generator.
     - ``thresholds`` at every corner: 31 crossings about 25 mV apart.
     - Not a fault of the sources. ``thresholds`` holds trk and rstb high, c1trk high, c1ltch low and c1eqb high from sources, and finds 31 crossings with a step of 24.75, 25.03 and 24.57 mV at tt, ss_cold and ff_hot.
   * - X2
     - The first comparator's diode carries a small difference of two large currents (2.5, 1.0 and 5.3 uA measured at balance against 6.7 uA planned), so with source mismatch of about 1 uA some sides at ss_cold carry no diode current and their common mode is set by history. The 80 um tail is near triode at ss_cold (124 uA against 160 uA).
     - Puts DNL, INL and overdrive over mismatch at risk
     - A larger diode share or longer current sources, and more headroom for the tail at ss_cold.
     - An operating point over 20 seeds at every corner that prints the smallest diode current and the tail's Vds less Vdsat.
     - Open, in ``signoff/pending`` as ``comp1_load_share``. ``thresholds`` now prints ``comp1_diode_ua``, the first comparator's diode currents at the crossings of slices 1, 16 and 31. Over 20 seeds at ss_cold they span 0.48 to 1.95 uA, so none of those sides ran dry, and the threshold rows are met at every corner over 20 seeds; the other 33 slices and the tail's Vds are not printed.
   * - X3
     - When c1trk rises, the input pair turns on with its drains 0.5 V apart while the preamplifiers already amplify, so part of the kick survives to the next decision. An alternating +1, -1 mV pattern hides the part that favours the opposite of the last decision.
     - Wrong decisions on small inputs after large steps
     - Start the equaliser before the input pair turns on, and test same-sign pairs.
     - ``latch`` with ``repeat=1`` (samples +1, +1, -1, -1 mV, the opposite full scale at each trk edge), row ``latch_repeat_errors``.
     - Open, in ``signoff/pending``: 3 of 10 wrong at ss_cold, at ss with bcs passives and at ff_hot, none at tt. Three reset sizes were tried (review Y3, attempts record of the preamplifier reset). The chain bench measures the memory that is left: after a high decision slice 16's clocked threshold is 0.56 mV higher than after a low one at ss_cold (0.88 mV with the earlier clock timing).
   * - X4
     - The first comparator's track window is half a period less two delay gates, so it shrinks as the gates slow; at 500 MS/s it closes about 17 % beyond ss_cold's delays.
     - Stretch row at 500 MS/s
     - A shorter equaliser pulse, or one that starts earlier.
     - ``overdrive`` at 500 MS/s at every corner, and the crossing runs.
     - Fixed at 400 MS/s by the clock rework of review Y5: the track window is at least 564 ps at every corner and crossing, and ``latch_track_window`` holds it at 450 ps. At 500 MS/s the equaliser still ends 102 and 122 ps after the rising edge at ss_cold and at ss, 1.08 V, 85 C, and ``latch`` at repeat=0 decides every sample there.
   * - X5
     - c1trk falls only about 0.16 ns before rstb shorts the preamplifier outputs at tt, and the two nets have different loads, so a far steering switch might still conduct when the outputs collapse.
     - Wrong decisions on small inputs
     - Delay trk's rise by one more gate if the margin is under 50 ps.
     - ``latch`` waveforms at every corner and crossing.
     - Margin measured in ``latch`` with the reworked clock generator: c1trk falls 272, 416 and 198 ps and rstb 539, 819 and 403 ps after the rising edge at tt, ss_cold and ff_hot, so the reset starts 267, 403 and 205 ps after the steering switches open, and c1ltch has risen 177 ps or more before it at every corner. The wire RC of the drawn nets is not in the bench.
   * - X6
     - The 31 StrongARMs fire 0.05 to 0.09 ns after the sampling edge, and their current burst can couple into the held value through the supplies.
     - Sine rows and SNDR
     - Delay c2clk by one or two gates, or separate the StrongARM supply.
     - A sine bench with supply and ground impedance.
     - Not run. The benches use ideal supplies, which this review names as a limit of them.
   * - X7
     - The threshold rows are judged on DC crossings with the first comparator in track, but decisions follow 1.2 ns of regeneration through the 9.5 kohm links, so the clocked thresholds may differ.
     - Model agreement and sine rows under mismatch
     - Compare clocked and DC thresholds over 20 seeds at the worst corner.
     - The ``chain`` bench of review R6: one netlist and one mismatch sample give the DC threshold and, from a clocked staircase swept up and down around it, the clocked threshold of slice 16 (``make chain-offset``).
     - Met for slice 16 at ss_cold on the layout with the rst columns under both rails: over 20 seeds the clocked threshold lies within 1.79 mV (0.071 LSB) of the DC one, mean -0.05 mV, and within 2.19 mV (0.088 LSB) after a decision of either sign (``make chain-offset``, source 8ea80bb, extracted array, with the 1.2 pF track-and-hold; the 0.6 pF one had given 2.05 and 2.51 mV). The phases of that bench come from sources with the clock generator's ss_cold timing, so that the DC and clocked parts share one sample. At the ends the converter's clocked thresholds, bracketed from the 9.375 MHz codes at nominal matching, lie 2.2 to 5.1, 1.0 to 10.2 and 3.3 to 7.8 mV beyond the DC ones at tt, ss_cold and ff_hot (about 7, 13 and 2 to 7 mV with the 0.6 pF track-and-hold), because the held difference shrinks during hold; that stands in ``signoff/pending`` as ``clocked_thresholds_ends``, with three attempts in the attempts record of the clocked end thresholds.
   * - X8
     - q is unknown from power-up until the first c2clk, and the encoder's flow needs input delays for q.
     - Reset test and slack rows
     - Reset the encoder's registers and take the input delays from the measured arrival of ``therm``.
     - ``encoder_reset``, the encoder's flow.
     - ``encoder_reset`` is met (0 unknown bits after reset). The flow's input delays are the period less the directed bench's 0.474 ns setup at ss_cold and the smallest hold of the ``sine_lf`` runs, 1.513 ns at ff_hot; ``encoder_flow`` meets its slack rows with them.

Checked and found sound by the reviewer: the decoding of c2clk and c1eqb at both clock edges, the break-before-make of the steering at the rising edge, the regeneration time to c2clk (6 to 7 time constants at every corner), the StrongARM's window, offset, memory and kickback, the SR latch and the encoder's sampling of q, the equaliser's charge injection, the polarity and matching of the neutralisation capacitors, and the crossed ring closure.

Review of the corners work
--------------------------

The state with the reworked comparators, the replica-biased slice, the XSPICE encoder and the drawn preamplifier array was reviewed as at a design review: the netlists of every block, the extracted array's netlist, the latch waveforms at ss_cold, one slice's layout, a whole CI run, 190.625 MHz records at ss_cold and ff_hot, and the converter run with the extracted array. One fresh reviewer hunted faults at the limits. The state column gives the repair and the run that shows it. Figures are at nominal matching and from the extracted array wherever the bench holds the array (``th``, ``thresholds``, ``array``, ``overdrive``, ``sine_lf``, ``sine_hf``); ``latch`` holds three schematic slices, whose output capacitance is within 2 fF of the extracted array's.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 23 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - Y1
     - Magic's netlist of the array has one device a finger (2,613 MOS instances against 429 in the schematic) and made a 12 ns window of the converter take 79 s against 34 s, so the converter benches still simulated the schematic array.
     - Blocks every row that the specification judges on the extracted array, and the CI time
     - Merge the parallel fingers of each device into one multi-finger instance, keep every capacitor, and give the result to signoff as the array's extraction.
     - ``tests/test_merge.py``; the converter benches on the merged netlist; CPU time of each bench in the README.
     - Fixed. ``make extract`` runs ``signoff extract`` and ``scripts/merge_fingers.py`` (2,613 fingers into 665 instances), both configurations name the merged netlist in the array's ``extracted`` key, so signoff still matches it to the schematic and checks its capacitance, and ``th``, ``thresholds``, ``overdrive``, ``sine_lf``, ``sine_hf`` and ``chain`` simulate it. The thresholds bench reads the diode currents from copies of the diodes, because the extraction renumbers the devices.
   * - Y2
     - Dummy fingers with drain, gate and source on each preamplifier output, and a 25 um2, 245 um diffusion lump on one of them, were estimated to load each output with about 225 fF against 130 fF in the schematic.
     - Slows the reset and amplification
     - Tie each dummy's gate and outer diffusion to its own rail, find whether the lump is real, keep the output lines apart.
     - ``array`` prints ``out_cap_ff`` of slice 16's outputs; ``make output-load`` runs it on the extracted array and on the schematic.
     - Fixed. The lump was not diffusion: for a dummy whose drain and source were one node, Magic's netlister wrote the output net's Metal1 area and perimeter (25.58 um2, 247.5 um) as its junction, about 26 fF on every output. Every dummy now has its gate and outer diffusion on its rail and is listed in the slice's schematic, the pair row has a tie of its own, and each output's extracted junction equals its drawn Activ (37.8 um2, 183 um). ``out_cap_ff`` is 139.8 to 140.2 fF extracted against 139.1 fF in the schematic at tt, 139.2 to 139.6 against 138.4 fF at ss_cold and 141.2 to 141.6 against 140.5 fF at ff_hot. Shield tracks bring the outputs' coupling to each other from 9.0 to 5.9 fF.
   * - Y3
     - The preamplifier's pMOS reset, at the 0.6 V output level of ss_cold, leaves about 15 mV of a full-scale step when trk falls, and 1 mV samples whose sign repeats after an opposite step are decided wrong 3 times in 10.
     - Wrong decisions after large steps at ss_cold
     - A reset that leaves under a tenth of the smallest overdrive sample at every corner, then the array redrawn.
     - ``latch`` prints ``reset_residue_mv`` (row ``preamp_reset_residue``, at most 1.25 mV); ``latch_repeat_errors``; ``overdrive``.
     - Open, three attempts in the attempts record of the preamplifier reset. The 24 um switch is drawn: it cuts the residue at ss_cold from 29.5 mV (8 um) to 10.1 mV and keeps every overdrive decision right at 500 MS/s at ss_cold, where the 8 um switch lost 14 of 16, but 1 mV samples whose sign repeats are still decided wrong 3 times in 10 at ss_cold and, from the switch's channel charge, at ff_hot. A 48 um switch reached 6.8 mV with 5 wrong decisions at ff_hot, and a complementary switch on trk 3.6 mV with 2 at ff_hot. Both rows stand in ``signoff/pending``.
   * - Y4
     - The followers' longer current source, which meets ``th_gain``, was taken back because with it the planted neutralisation fault stopped the latch post with an error.
     - ``th_gain`` open with a fix in hand
     - Restore the source, and count a first comparator that has not regenerated at the c2clk edge as a wrong decision.
     - ``th`` at every corner and crossing; the planted fault through ``latch_errors``.
     - Fixed. The source is 980 um by 1 um (0.47 mA at tt, 0.40 mA at ss_cold), and ``th_gain`` is 0.979, 0.970 and 0.980 at tt, ss_cold and ff_hot and at least 0.970 at the five crossings. A period whose first comparator holds less than 0.1 V of the right sign at c2clk counts as a wrong decision, with tests of a period that never regenerates and one that regenerates the wrong way. The source and the follower have since been widened together by 1.5 (1470 um and 480 um, 0.70 mA at tt) for the memory at ss_cold (review F4); every device keeps its current density, so ``th_gain`` is unchanged at every corner and crossing.
   * - Y5
     - The StrongARM's window and the equaliser pulse ran in series after the falling edge, so at ss, 1.08 V, 85 C c1eqb ended 127 ps after the next rising edge, and the first comparator kept memory of its last decision with ss transistors and bcs passives.
     - Wrong decisions at slow crossings and at 500 MS/s
     - A c2clk window set from the StrongARM's decision at the slowest crossing, and an equaliser sized for what it must clear.
     - ``latch`` prints ``track_window_ps``, row ``latch_track_window`` (at least 450 ps, three of the first comparator's input time constants of 110 to 160 ps).
     - Fixed at 400 MS/s. The equaliser now starts a dlygate4sd1 after the falling edge, 1.5 times the StrongARM's slowest decision (160 ps) after c2clk rises, c2clk falls inside the pulse, and the pulse lasts 370 ps at ss_cold from two NAND2_2, two inv_8 and five inv_16. The track window is 806, 588 and 910 ps at tt, ss_cold and ff_hot and 564, 786, 937, 588 and 909 ps at the five crossings, and ``latch`` decides every sample at repeat=0 at all of them. At 500 MS/s the equaliser still ends 102 ps after the rising edge at ss_cold and 122 ps after it at ss, 1.08 V, 85 C, leaving track windows of 338 and 313 ps, and ``latch`` at repeat=0 decides every sample there too.
   * - Y6
     - The sign-off started its four 128-sample sine runs last, because it runs in the order of the locked rows.
     - CI time
     - The locked file lists the sine rows first.
     - Whole CI time in the README.
     - Fixed by copying the lock again.

Review of the reset, clock window and extraction repairs
--------------------------------------------------------

Before the repairs above were signed off, the amended plan (the wider reset, the dummies on their rails, the replica's wider current source, the longer follower source, the new clock phases with their times at the three corners, and the merged extraction) was reviewed by one fresh reviewer who had only the specification and the plan, with small ngspice runs of the reviewer's own sizing. The reviewer's runs used a follower of 400 um by 0.5 um on a 150 fF hold capacitor, the plan's starting point, where the sources have 320 um by 0.3 um on 0.6 pF. The figures in the failing cases are the reviewer's; the state names the project's own runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 23 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - Z1
     - The 24 um pMOS reset has 1.9 kohm at the 0.60 V output level of ss_cold and 10.9 kohm at the 0.53 V it reaches while a full-scale step is applied, and it conducts only near the foot of rstb's edge, so a 1 mV sample after an opposite full-scale step leaves 3.9 to 4.5 mV of the wrong sign when trk falls. The reset gates are 1.45 pF when on, not 0.75 pF.
     - Breaks the reset requirement at ss_cold and the repeated-sign decisions there
     - A complementary reset with an nMOS of the same size on an active-high phase, its driver's edge matched to rstb's, both drivers sized for about 1.6 pF.
     - ``latch`` at ss_cold and at ss, 1.08 V, 85 C with the residue printed and repeated-sign samples.
     - Fixed. The slice has an nMOS of 60 um in five fingers on a new phase rst beside the 24 um pMOS, and the clock generator matches rst's fall to rstb's rise within 13 ps at every corner. ``latch`` with the other slices' switches as devices on both phases (0.9 to 1.1 pF on rstb, about 2.1 pF on rst) leaves 0.87 mV at ss_cold and at most 1.02 mV at the five crossings, and no repeated-sign decision is wrong at any corner or crossing (attempt 4 in the reset record). On its first extraction the rst track coupled 102 fF more to thn than to thp and broke ``overdrive``, which a reordering of the pair row's gate tracks cured. The averaging ratio's margin, which the new devices' mismatch draws had eaten, came back when the ring was closed through four unit resistors. The figures of the whole CI run are in the README.
   * - Z2
     - With a follower of 400 um by 0.5 um on a 150 fF hold capacitor, the follower's 1.5 pF of gate dominates the hold node, and at 190.625 MHz the held sample is 1.2 to 1.4 times too large, 17.7 dB of SNDR at tt.
     - Would block ``sndr_190m``
     - A smaller follower and a larger hold capacitor.
     - ``sine_hf`` at tt.
     - Not a fault of the sources, whose hold capacitor is 0.6 pF, four times the reviewer's, against a follower of 320 um by 0.3 um, 96 um2 of gate against the reviewer's 200 um2. ``sine_hf`` on the extracted array meets ``sndr_190m`` (README, CI run). The hold capacitor is now 1.2 pF against a 480 um by 0.3 um follower (144 um2), for the memory at ss_cold (review F4).
   * - Z3
     - At a diode current of 9.4 uA the slice's output resistance is 3.3 to 4.2 kohm, so R1/R0 is 0.8 to 1.45 against the 0.1 to 0.15 budgeted, the preamplifier network alone filters to about 0.5, and the preamplifier settles with 0.46 to 0.85 ns against the 0.4 ns budget.
     - Thins the margin of ``averaging_ratio``, DNL and INL
     - Budget against the real load, or raise the diode current together with the pair's gm.
     - ``thresholds`` over 20 seeds at every corner.
     - Known and measured. The first comparator's network carries the rest of the filtering (review W4), and over 20 seeds on the extracted array the ratio and INL are met at every corner with the margins the README gives. The settling budget is not a row; the preamplifier is reset, not settled, and the latch and overdrive rows are judged on its real settling.
   * - Z4
     - The plan names the reset phase rst (active high) in the array and clock generator, while the slice's pin is rstb; a bench that holds "rst low" on the rstb pin shorts every slice.
     - Would void the threshold rows
     - One name and polarity, rstb, throughout.
     - Reading the sources.
     - Not a fault of the sources when reviewed: every block then used rstb (active low) alone. The complementary reset of Z1 has since added an active-high phase rst, a port of its own on the slice, the array and the clock generator; ``thresholds``, ``th`` and ``array`` hold rstb at vdda and rst at vss, so both switches are off there, and ``chain`` drives both phases with the clock generator's ss_cold times.

Checked and found sound by the reviewer: the ladder scaling and the top code at ss_cold, the track-and-hold's DC range at ss_cold with the 980 um source, the clock order (break before make, first comparator latched 140 to 280 ps before trk rises, reset ending 50 to 80 ps after sampling, over 1.2 ns of regeneration before c2clk, the track windows), the thermometer's arrival at the encoder, the common-mode kick at the reset's release, the dummies on their rails, the symmetry of the reset between outp and outn, the tap kickback, the merged extraction's junction areas, and the power. The reset's end has since moved: with the complementary reset's phase splitter and drivers it comes 140, 210 and 110 ps after the sampling edge at tt, ss_cold and ff_hot (``latch`` waveforms of the CI run in the README), and the preamplifiers still amplify for at least 1.09 ns at 400 MS/s before the first comparator latches.
