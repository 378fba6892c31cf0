Design review
=============

The plan was reviewed before design work by calculation only, and a second
reading of the plan added three cases (R1 to R3 below). The first cut was
then reviewed as netlists and benches (cases 10 to 16), and the plan's new
parts for the drawn array and the model by calculation and with the kit's DRC
deck (cases 17 to 19). The macro with its drawn array, model, logic and
datasheet was then run whole in a clean clone, read, simulated in scratch
decks and its product code mutation-tested (cases 20 to 26). With the OTA
slice drawn, a second such review ran code writes that the function bench
never made, read the slice's extraction and mutation-tested the product code
again (cases 27 to 35). Each case is stated as
it failed on paper, with its severity, the change that answers it, and the
test or run that covers it. Figures quoted as measured name their bench and
corner; the sign-off run's figures are in the datasheet's table of results.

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
     - [[fault]] damping_swap against function_typical, and
       fine_bits_reversed against model_f0_typical, model_f0's copy at tt
       (see case 19).
   * - 6
     - The drawn array had no configuration that runs DRC and LVS.
     - serious
     - A configuration of kind analog for cap_array, with locked limits of
       its own, before layout starts.
     - ``signoff run signoff/cap_array.toml``: DRC, LVS, the array_span row
       on the extracted array, and the planted layout fault against LVS.
   * - 7
     - OTA input gates load bp and lp with 0.7 to 1.5 pF, moving f0 by 4 to
       5% from a model that counts only the netlist's capacitors.
     - serious
     - The model carries each OTA's input and output capacitance from the
       block bench; input length set by the gate capacitance budget.
     - Row model_f0 at every corner (model bench), whose model OTAs carry
       the input and output capacitances measured at that corner. The OTA
       bench prints them too.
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
     - Every row of ``signoff/wesbiq.toml``: cap_array has its layout key,
       so each macro bench simulates both arrays as extracted.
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
   * - 10
     - OTA input stack out of saturation at ff_hot. M1C and M2C sit 6 to
       10 mV below Vdsat at vref, and with the output 50 mV low A falls
       from 202 to 79 to 94.
     - serious
     - Not closed. With the real DAC the stack has 0.294 V between the tail
       node and the output at ff_hot against 0.301 V of Vdsat, so margin
       can only move between devices. Three attempts (narrower M1C and M2C,
       shorter M1 and M2, wider mirror) are recorded in the OTA note. The
       gain and Q rows hold at every corner and crossing, and THD at every
       corner.
     - The ota bench prints A at out = vref +- 50 mV and the worst margin
       with its device at every corner (best -92.0 mV at ff_hot and
       -48.4 mV at ss_cold, A = 89 at ff_hot with the output low); listed
       in the open items. The crossing run holds the same budgets at eleven
       crossings.
   * - 11
     - Bias DAC reference cascode in triode at ff_hot, and a tail unit 9%
       low at ss_cold because it sits at another Vds than the diode.
     - moderate
     - The reference runs down two stacked diodes, so every output unit sits
       at the reference's own Vds. Every DAC device keeps 56 mV or more at
       every corner. The tail copy is still 7.6% low at ss_cold after three
       recorded attempts, because the OTA tails and the vbn diode sit at
       drain voltages whose difference changes sign over the corners.
     - The dac bench prints the worst margin with its device and the tail
       error at every corner; the copy error is listed in the open items.
   * - 12
     - Fine steps of 2.9 to 3.1% at code 0, and a search that compares too
       few codes: 542 of 3,000 targets on its own test model miss the
       closest code (167.74 kHz took +1.19% where +0.79% was there).
     - serious
     - The search keeps the closest of every code that brackets the target,
       in the neighbouring states too, ruling codes out only by the orders
       that the macro must keep, and copes with a falling step. The DAC base
       went from 14 to 15 units (largest Gm step 2.84% at ff_hot, span
       1.163 at ss_cold); no base meets both budgets over the corners' S.
     - test_every_target_gets_the_closest_code and
       test_falling_step_where_bisection_misses (3,000 targets on three
       models against a brute-force minimum); the trims between 100 and
       300 kHz recorded by ``make between``; the f0 rows at every corner and
       mismatch sample; the largest step listed in the open items.
   * - 13
     - The trim session hangs on an ngspice question ("Run Spice anyway?
       y/n") that swallows its end marker.
     - serious
     - Whenever ngspice is quiet, the session reads its system call, and if
       ngspice waits on its input with nothing left to read and no marker,
       the session fails with the deck line.
     - test_undefined_parameter_fails_with_the_deck_line
   * - 14
     - The code between the search and the pins is untested: reversed fine
       bits, a conjugated record, a dropped noise cross-check, THD over too
       few harmonics, a wrong THD drive, a coarse search short of state 19
       and a refused command all pass.
     - serious
     - An RLC stand-in for the macro in the benches' own fixture reveals
       every bit and the sign of the phase; each analysis must make a new
       plot; the THD bench prints and checks its swing at vin.
     - test_code_map_and_reading_through_the_pins,
       test_analysis_that_makes_no_plot_fails, test_refused_command_fails,
       test_thd_counts_harmonics_2_to_10,
       test_thd_bench_refuses_a_wrong_swing_at_vin,
       test_noise_spectrum_that_disagrees_with_the_total_fails and
       test_search_reaches_both_ends_of_the_array
   * - 15
     - Measurements accept two peaks, a truncated record, a grid too coarse
       for the Q, NaN targets, a dead output and too many harmonics.
     - moderate
     - Each is refused with its own error.
     - test_two_peaks_fail_in_both_orders,
       test_record_short_of_its_sweep_fails,
       test_grid_too_coarse_for_the_q_fails,
       test_target_that_is_no_frequency_fails, test_dead_output_fails and
       test_harmonic_beyond_the_record_fails
   * - 16
     - The excess phase sits on its budget at ss transistors with bcs
       passives, and S falls below the value the DAC span was sized from
       at ff transistors with wcs passives.
     - moderate
     - The crossings are run outside CI and recorded. The trim bench's rows
       and the follower's phase margin held at all twelve crossings with
       the arrays and OTA slices extracted. The block budgets that miss
       there are the ones of cases 10 and 12 (saturation margin, A at vref
       185.7 and with the output low, excess phase 6.21 mrad at
       ss_bcs_hot, fine span 1.151 and largest step 2.99%), all listed in
       the open items.
     - ``make crossings`` and ``make mismatch``, recorded under doc/runs
   * - 17
     - A ring of full MIM dummies breaks the kit's recommended total MIM
       area (MIM.gR).
     - serious
     - The dummies are Metal5 and TopMetal1 plates without MIM. One array
       holds 151,632 um2 of MIM; the pair, 303,264 um2, is above the
       recommendation for a whole chip, which the datasheet states for the
       host chip.
     - DRC of cap_array in ``signoff run signoff/cap_array.toml``; the
       datasheet's section on layout and area
   * - 18
     - The span has about 0.25 pF of room at ff_hot, and extraction adds
       more than that to state 0.
     - serious
     - The counts are solved from an extraction at ff_hot for a span of at
       least 10.2 (C0 of 40 units gives 10.29), C0 takes the outer columns
       beside the grounded dummies, and the array bench prints each
       increment's off share.
     - Row array_span on the extracted array at its three corners
       (``signoff run signoff/cap_array.toml``)
   * - 19
     - The fine-bits-reversed fault is seen only where the trim lands on a
       code that reversal moves. Codes 0, 2, 5 and 7 read the same either
       way, and the slow corners trim to code 0 with and without the fault,
       so a model compared only at the trimmed code passes there.
     - minor
     - The model bench compares f0 at all eight fine codes of the trimmed
       state and prints the worst, with the model's Gm, output resistance,
       phase and limit measured at each code on the OTAs' own DACs. Clean,
       the worst error was -0.36% (ss_hot, model bench, sign-off run); with
       the fault it was +6.95% to +7.38% at all five corners.
     - [[fault]] fine_bits_reversed against model_f0_typical, the row's
       copy at tt, where the fault gave +7.14% (model_f0 itself runs at
       every corner); test_agreement_sees_a_fault_at_codes_other_than_the_trimmed_one
   * - 20
     - After a code change that turns increments off, their bottom plates
       start at 0 V and float up through the upper switch's leakage, which
       hangs about C_off/t on bp and lp. At ff_hot the gain at f0 stayed
       1.6 dB low 100 us after a step from state 19. The function bench
       only ever turned increments on, so it never saw this.
     - serious
     - Every increment has a precharge NMOS from its plate to the lifted
       midpoint, on one line driven by the new pin ``precharge``. Held high
       for 20 us after a code write, it lifts every off plate to about vdd
       - Vt, after which both plate-side devices are cut off. The unit
       counts were solved again at the same time (case 24). The datasheet
       and the tester's flow give the sequence and the settling time.
     - Function bench from state 19 at its operating point (every plate at
       0 V, nodes at vref) at every corner, printing ``settle_us``, held at
       100 us by the project's row settle_after_powerup. With precharge the
       settling time was 30 to 34 us (function bench at tt, ss_cold, ss_hot
       and ff_hot, schematic OTAs) and 26.6 to 37.0 us at the five corners
       with the OTA slices extracted (sign-off run in CI); without it, at ff_hot, the gain was
       still 0.59 dB short of the AC gain at the end of the record (scratch
       run). [[fault]] precharge_unwired against
       settle_after_powerup_typical, the row's copy at tt, where the fault
       gave 134.7 us (CI run).
   * - 21
     - The open item for the OTA's saturation margin named two corners of
       five, and the gain with an input 50 mV off vref was never measured.
     - serious
     - The open item gives every corner. The ota bench prints A with inp
       or inn 50 mV above and below vref: 109 at ff_hot with inn high,
       351 to 430 elsewhere at tt and the slow corners (ota bench, five
       corners). A fourth attempt (a longer input pair with narrower
       cascodes, RD and CL rescaled) raised the worst margin to -75.6 mV
       at ff_hot and -29.5 mV at ss_cold but raised the excess phase at
       code 0, so it was not kept (OTA note).
     - ota bench at every corner; ``signoff/pending``
   * - 22
     - The array's TopMetal1 on bp and lp is an antenna on the OTA input
       gates (ratios of about 430 and 550 against 200 without a diode), and
       signoff does not check antennas.
     - serious
     - The drawn slice has an antenna diode on each input, in its
       schematic too. It was a dantenna first and is a dpantenna on an
       nwell at vdd now (case 27). The item stays open with a 'tool:'
       reason until the macro is assembled.
     - LVS of ota_quarter (the diodes are in both views); ``make antenna``,
       the kit's antenna deck on the drawn slice (31 checks, no violation;
       a scratch 69,000 um2 TopMetal1 plate on inp passed with the diodes
       and failed Ant.b without them, OTA note); the deck on the
       assembled macro, not yet run
   * - 23
     - The stability bench biased the follower from an ideal source and
       two diodes at one fine code.
     - moderate
     - The stability bench takes vbn from bias_dac, loaded by the four
       OTAs, at fine codes 0 and 7 and prints the worst phase margin and
       UGB. The follower's block bench now takes its bias from bias_dac
       too.
     - Row follower_phase_margin (stability bench): 56.9 degrees and
       5.28 MHz at worst (ff_hot and ss_hot, code 0)
   * - 24
     - The datasheet quoted a dynamic range from the model alone, the f0
       span over the coarse states was 9.98 at tt, and the crossings lacked
       ff at 1.32 V and 85 C.
     - moderate
     - The dynamic range is stated as the model's bound with the
       transistors' THD at that level beside it. The counts are solved
       with the nodes' fixed capacitance for an f0 span of 10.2 at ff_hot
       (C0 from 40 to 38 units), and the trim bench prints ``f0_span``.
       The crossing ff_hv_hot is added and was run: every trim row held
       there (f0 span 10.19, gain at 300 kHz -0.15 dB).
     - The project's row coarse_f0_span at every corner (10.24 at ff_hot,
       trim bench) and at every crossing (10.18 at least); ``make
       crossings``
   * - 25
     - Six mutations of the product code survived every test: a refused
       command leaving the previous plot of its kind, coarse bits 0 and 4
       swapped in the fixture's step, fine_over_step taken to the wrong
       neighbour, the datasheet quoting the least value, and the logic
       runner's two guards disabled.
     - moderate
     - A test for each.
     - test_refused_analysis_of_the_same_kind_fails, tests/test_fixture.py,
       test_fine_over_step_takes_the_step_to_the_state_above,
       test_one_sided_rows_quote_the_worst,
       test_reset_test_that_checked_no_output_fails and
       test_bench_that_made_no_check_fails, each shown to fail on its
       mutation
   * - 26
     - CI took 29 minutes in a clean clone before the OTA slices were
       drawn, against an aim of 25.
     - serious
     - The search sweeps a narrow band about each code's estimate and the
       full band only on the codes that rows read. The faults on the
       settling and model rows are aimed at the rows' copies at tt, and a
       mismatch sample trims to 300 kHz alone. With the OTA slices
       extracted, CI took 34 min 5 s before these two changes and
       24 min 43 s after them, and 17 min 33 s in a rerun on a later
       commit with the same results.
     - CI's own run time, recorded in the README (``.ci/run`` in a fresh
       clone with an empty HOME, 8 cores)
   * - 27
     - A write that turns increments on drops their precharged plates
       (about vdd - Vt) to vss through the node, and bp and lp step down by
       that voltage times the increments' share of the node: 0.73 V from
       state 0 to state 19. Such a write stopped ngspice at the antenna
       diode of an integrator input at four corners and took vout to
       -0.33 V at the fifth. The function bench wrote only the other way,
       and that direction overshot too (lp 1.185 V on a 1.08 V supply at
       ff_hot).
     - serious
     - The precharge devices' gates are driven from vref by a two-inverter
       driver in the array, so an off plate is precharged to about one
       threshold below 0.6 V: 0.20 to 0.47 V after a 20 us pulse and 0.50
       to 0.72 V with precharge held (array bench, five corners). The
       OTA inputs' antenna diodes are dpantenna on an nwell at vdd, which
       ngspice runs down to 0 V, where the dantenna model stopped at about
       0.08 V. A write from precharged state 0 to state 19 now leaves bp
       and lp at -0.011 V (ff_hot) or more, and the return write takes
       them to vdd - 0.036 V at most (writes bench, five corners, sign-off
       run in CI, extracted arrays and slices).
     - Writes bench at every corner: one run from state 0 with its plates
       precharged writes state 19, then state 0, then the state nearest
       100 kHz, and prints ``settle_up_us`` (row settle_up, 100 us at
       most; 40.5 to 70.3 us), ``node_low_v`` (row node_low, -0.1 V at least) and
       ``node_over_vdd_v`` (row node_over_vdd, 0.1 V at most)
   * - 28
     - With precharge held through a write that turns increments on, the
       plates that stay off ride above vdd when the node recovers (plate
       19 near 1.43 V after 0 to 18 at tt, by hand).
     - moderate
     - The precharge level of case 27 bounds it. The highest plate voltage
       over the writes is 0.56 V (ss_cold) to 0.76 V (ff_cold), below the
       lowest supply, so no device of the array sees more than the supply
       across its oxide (writes bench, five corners, sign-off run in CI).
     - Writes bench at every corner, ``plate_max_v``
   * - 29
     - In the slice the inn trunk ran beside out for the slice's height
       (3.48 fF a slice), and integrator 1 is driven on inn while the ota
       bench drove only inp.
     - moderate
     - A vss trunk now runs between inn and out, and the coupling is 2.38
       fF. The ota bench prints the excess phase for both drives and their
       mean. At ff_hot and code 0 it reads 7.26 mrad on inp and 6.02 on inn
       (OTA note), and the open item gives both.
     - ota bench (``phi_mrad_inn_int``, ``phi_mrad_mean_int`` and the
       quarter's), extracted slice at tt, ss_cold and ff_hot
   * - 30
     - The slice's tail sinks were single fingers side by side, and their
       mismatch is input offset. The drawn mirror fingers (3.63 and 1.43
       um) differed from the schematic's (3.625 and 1.425 um).
     - minor
     - The tails are drawn A B B A as two 1 um fingers each, and the DAC's
       vbn diode and the follower's sinks take the same unit so the mirror
       stays exact. The schematic carries the drawn widths.
     - LVS of ota_quarter; slice_ratio with ten mismatch samples
       (ota_quarter sign-off)
   * - 31
     - The datasheet said that the precharged plates stay near vdd - Vt,
       while at ff_hot they rest at 0.35 V, and no antenna check had run
       on anything.
     - minor
     - The datasheet gives the plate levels of case 27 and the write
       sequence in both directions. ``make antenna`` runs the kit's deck on
       the drawn slice, and the slice's note records its result.
     - ``make antenna`` (no violation, OTA note)
   * - 32
     - Five mutations of the product code survived every test: settle_us
       printed with 1e3 for 1e6, precharge and atb_out swapped on the
       fixture's xdut line, the function bench's start code (19, 0)
       changed to (0, 0), precharge released at 20 us rather than 20 us
       after the write, and the cycle gains counted from t = 0.
     - serious
     - A stand-in macro records the arguments of every transient that the
       function, writes and power-down benches ask for and answers with a tone
       whose gain steps to its final value at a known time after the
       write, and a test compares the fixture's xdut line with the
       ``.subckt wesbiq`` line of the macro, the model filter and the RLC
       stand-in.
     - test_function_bench_writes_from_state_19_at_rest_and_holds_precharge_after_the_write,
       test_writes_bench_writes_both_directions_from_precharged_state_0,
       test_xdut_line_takes_the_macro_pins_in_order and
       test_a_swap_on_the_xdut_line_is_seen, each shown to fail on its
       mutation
   * - 33
     - In power-down every tail sink sits at Vgs = 0 with a low threshold
       at ff_hot and 38 lift PMOS devices carry vdd, so 1 uA may not hold
       there (by hand).
     - moderate
     - No footer was needed. Late in a 2 ms power-down the macro draws
       7.1 nA (ss_cold) to 79 nA at tt and 635 nA at ff_hot (power-down
       bench, five corners, sign-off run in CI). Most of it is the array switches'
       gate current, the lift PMOS devices and the OTAs, whose outputs
       recover slowly after the entry step (DAC note). Early in power-down
       the current is higher (118 nA at 30 us at tt), so the bench reads
       it late.
     - Power-down bench at every corner: rows powerdown_current_typical
       (100 nA at tt) and powerdown_current (1000 nA)
   * - 34
     - The plan's LEF obstructed only the arrays and gave no antenna areas
       for the digital pins.
     - moderate
     - The plan's LEF now obstructs the whole footprint on every layer
       that the macro uses, except pin access, with antenna areas on every
       pin. It comes with the assembled macro and is listed in
       ``signoff/pending`` until then.
     - LEF of the assembled macro, not yet built
   * - 35
     - The DAC's span of 22/15 would leave fine_over_coarse no margin at
       the plan's lowest sensitivity S of 0.33.
     - none
     - No change. S is measured at 0.40 to 0.44 (ota bench, five corners),
       so the plan's lowest figure does not occur, and fine_over_coarse is
       at least 1.156 at the corners (CI run) and 1.080 at the crossings.
     - Row fine_over_coarse at every corner
   * - 36
     - The datasheet and README implied that one trim holds f0 within 2%
       over 0 to 85 C; nothing tracks temperature.
     - moderate
     - Both say the 2% holds at the trim's temperature and supply.
     - No run holds a code over temperature.
