Design review
=============

The plan was reviewed before design work by calculation only, and a second
reading of the plan added three cases (R1 to R3 below). Each case is stated as
it failed on paper, with its severity, the change that answers it, and the
test or run that covers it. "Not yet" names the part of the work that will
cover it. Figures quoted as measured name their bench and corner; the runs are
listed in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Fine span shorter than one coarse step. With x = 1 the current
       sensitivity S = beta/(1 + x) is only 0.29 to 0.34, so a current span
       of 1.28 moves Gm by 1.07 to 1.10 against the 1.13 step, and a target
       between steps ends up to 5% off.
     - serious
     - Degeneration held at x = 0.5 to 0.8, DAC current span about 1.54
       (code 7 over code 0), sized from the lowest S of the corners.
     - Row fine_over_coarse at every corner (trim bench); S printed by the
       OTA bench at every corner.
   * - 2
     - Noise above the limit. The OTA noise factor F is 4.4 to 5.8 (the PMOS
       mirror alone about 2.3), so 20 pF at 85 C gives 100 to 116 uVrms.
     - serious
     - Gm = 70 uS with C0 about 22 pF, so the 300 kHz trim sits at 30 pF or
       more at ss_hot.
     - Row noise_300k at every corner (noise bench, .noise on transistors);
       F printed by the OTA bench.
   * - 3
     - Q and gain are four times as sensitive as the OTAs. Gain at f0 is
       1/(1 + 10/A - 8 phi), so phi of 27 mrad from large input gates and the
       mirror pole pushes the gain above +1 dB.
     - serious
     - Budgets of A and phi per OTA, gate capacitance at most 0.6 pF per
       input device.
     - Rows gain and q at both trims (trim bench); A, phi and the port
       capacitances printed by the OTA bench.
   * - 4
     - Off capacitor switches leak into bp and lp. An off NMOS at Vds = 0,
       85 C, fast process conducts I0/UT, about 1 to 3 uS per array, which
       gives -3.3 dB and Q = 2.7 at ff, 85 C.
     - serious
     - Each increment is isolated by a series pair of NMOS whose midpoint a
       small PMOS lifts to vdd when off; corner ff_hot is in the lock.
     - Rows gain and q at ff_hot (trim bench); node leakage printed by the
       array bench.
   * - 5
     - Planted faults that would not fail. A swapped damping input leaves
       the AC magnitude unchanged, so f0, Q and gain pass.
     - serious
     - The swap is aimed at the transient function row, and Q carries the
       sign of the phase slope. The fine bits reversed in the top netlist
       are the model's fault.
     - [[fault]] damping_swap against function_typical. The model fault:
       not yet (the model).
   * - 6
     - The drawn array had no configuration that runs DRC and LVS.
     - serious
     - A configuration of kind analog for cap_array, with locked limits of
       its own, before layout starts.
     - Not yet (the drawn array).
   * - 7
     - OTA input gates load bp and lp with 0.7 to 1.5 pF, moving f0 by 4 to
       5% from a model that counts only the netlist's capacitors.
     - serious
     - The model carries each OTA's input and output capacitance from the
       block bench; input length set by the gate capacitance budget.
     - Row model_f0: not yet (the model). The OTA bench prints the port
       capacitances.
   * - 8
     - Test switches at mid-rail are nearly off at ss_cold and 1.08 V, so the
       follower's in-loop pole falls under its 5 MHz UGB.
     - serious
     - Long-channel devices in both test switches; follower output switch
       Ron at most 400 Ohm at ss_cold, counted in the output pole.
     - Rows follower_phase_margin and test_output_loss at every corner
       (stability and testbus benches).
   * - 9
     - Array switch Ron at full gate drive is 1.2 to 1.4 times higher at
       ss_hot than at ss_cold, costing Q 2 to 4%.
     - minor
     - Ron times Ci at most 2 ns at ss_hot as well as ss_cold.
     - Row q at ss_hot (trim bench); Ron times Ci printed by the array
       bench.
   * - R1
     - No run trims f0 with the extracted array. The f0 rows judge
       schematics, so a layout that turns a 1.13 step into 1.21 leaves a
       gap in the fine range that no row sees.
     - serious
     - The trim bench runs on the macro with both arrays replaced by the
       extracted netlist, at every corner, and the f0 rows take that run.
     - Not yet (the drawn array); listed in the open items.
   * - R2
     - The off input transmission gate leaks when the bus sits near vss. At
       ff_hot the off NMOS has Vgs = 0 and passes about 1.3 uS at its
       source, 38 dB into 10 kOhm against the 40 dB row.
     - serious
     - A T-switch: two transmission gates in series with the midpoint tied
       to vref when off.
     - Row isolation_bus_to_filter with the bus held at vss, vref and vdd
       (testbus bench); the tgate bench at the same three levels. A single
       gate gave 37.3 dB at ff_hot with the bus at vss in a scratch run of
       the tgate bench, which confirms the case.
   * - R3
     - Blocks on budget still miss the 1 dB gain row. With A = 100 and
       0.5 uS per node at ff_hot, 100 kHz trim, the loss terms add to 0.157
       and the gain is -1.15 dB.
     - serious
     - The loss terms are budgeted together: A at least 200 per OTA and
       node leakage at most 0.2 uS per node.
     - Rows gain_100k and gain_300k at every corner (trim bench); A printed
       by the OTA bench, node leakage by the array bench.
