# Macro benches and the trim search

The trimmed benches (trim, noise, thd, function and model) run the tester's search first, in the same ngspice session as the figure they print, so a mismatch sample holds through the search and the run after it.

## Search

The coarse pass bisects the state at fine code 0 and finds the state M with f0(M, 0) ≤ target < f0(M − 1, 0). The search then keeps the closest code of all, in log f0. It measures the codes that are still open, the one whose estimate lies nearest the target first, until none is left. A code is settled once a measured code lies between it and the target by the two orders that the macro must keep: at every fine code f0 falls as the state rises, and a code whose fine bits are a subset of another's gives no higher f0, because each bit adds current to every tail. The step from one code to the next may still fall (from code 3 to code 4 when the upper weight falls short of the two below), and nothing relies on it. A measured pair that breaks the state order stops the search. One that breaks the bit order leaves the state order alone, so from then on every fine code gets its own bracket.

Over 3,000 targets on each of three test models (even steps, a step that falls from code 3 to 4 with overlapping ranges, and the same with ratio errors between states), every trim gets the closest code of all, with 9.7 to 9.8 measurements on average and 14 at most. A fine bit that lowers f0 is seen only where the search measures both codes, and 97 of 1,000 targets on such a model miss the closest code. The tests keep that case as an expected failure.

Targets of our own between 100 and 300 kHz are trimmed with `python3 -m wesbiq.bench trim --targets 150k 220k`. The bench prints the same figures under a label made from the target, for example `f0_150k_err_pct`, or `f0_167p74k_err_pct` for 167.74 kHz. The specified targets keep their labels `100k` and `300k`.

## Function bench and settling

The function bench trims to 300 kHz and then runs a first transient with a tone of 100 mVpp at the trimmed f0. The run starts from the operating point in state 19, fine code 0, where every increment is on, so every bottom plate is held at 0 V while the supply is up and both nodes sit at vref. This is the state that power-up in state 19 settles to, and the worst case for a code write, because every plate that the write turns off starts at 0 V. At 2 µs the pins write the trimmed code through the decode with 2 ns edges, and `precharge`, high from the start, falls 20 µs after the write. The run ends 100 µs after the write plus eleven cycles.

`measure.cycle_gains_db` takes the gain from the source to vout at the tone over every whole cycle from the write onwards, by a one-bin DFT of each cycle on a uniform grid of 64 points. `measure.settling_time` returns the end of the last cycle whose gain lies more than 0.2 dB from the final gain, counted from the write. The final gain is the AC run's gain at f0 for the same code, taken by the search just before, because its operating point has every off plate at rest. A mean over the last cycles would not do: without precharge the gain still creeps up through the whole record (−0.89 dB at its end at ff_hot against −0.29 dB in AC, scratch run), so it would look settled against its own tail. On the transistors the transient's settled gain lay 0.01 to 0.08 dB from the AC gain (function bench at tt, ss_cold, ss_hot and ff_hot, schematic OTAs). The bench prints that as `settle_us`, held at 100 µs by the project's row settle_after_powerup, and `gain_f0_db` over the last ten cycles, which start after the 100 µs. A run that has not settled within the budget therefore fails the settling row, and its gain is taken where it stands. The tests check both functions on a tone whose envelope settles exponentially, where the time to 0.2 dB is known (3.1 τ for a step of −50%), in both directions, on a record that ends short of the final gain on either side, and on garbled, short and misspaced records.

### Writes in both directions

The writes bench covers the other direction and the node excursions. It picks the coarse state whose f0 lies nearest 100 kHz at fine code 4 by the nominal 1.13 a state from state 0, which takes two AC runs, and makes one run. It starts in state 0 at its operating point with `precharge` held, where every off plate sits at the level that a long hold gives, the highest it can reach. At 2 µs it writes state 19, which drops every precharged plate to vss, at 50 µs it writes state 0 with `precharge` for 20 µs, which lifts every plate from 0 V, and at 80 µs it writes the state near 100 kHz with `precharge` for 20 µs. The 48 µs leave state 19's slow loop (2Q/ω0 of about 40 µs) to recover most of the way before the return write. The run ends three cycles after the settling budget, which is all that `settle_up_us` needs (its first form, a second run of the function bench with writes at 80 and 120 µs and eleven cycles more, made the function bench the longest of the sign-off run, and the two planted faults that rerun the function bench at tt took 507 s of a CI run of 29 min 40 s, so the run moved to a bench of its own without a trim). The tone runs at the f0 of the last state, from an AC run at that code, which also gives the final gain for `settle_up_us`, counted from the last write. `node_low_v` and `node_over_vdd_v` are the lowest value of bp and lp and their highest value less vdd over the run, and `plate_max_v` the highest voltage of any of the 38 plates. The fixture takes a start code and up to three writes, two more `precharge` pulses, a `pd` pulse and a delayed tone, all as parameters, and every run sets them all, so a run never inherits another's. A transient saves only the nodes that its bench reads.

## Power-down bench

The power-down bench works at fine code 4 in the coarse state whose f0 lies nearest 300 kHz by the nominal 1.13 a state from state 0, which takes two AC runs where a trim takes about ten, and the settling is taken against the AC gain at f0 of that code. It makes two runs. The first starts at that code with `precharge` held, takes it low at 1 µs, raises `pd` at 2 µs and takes it low at 22 µs with `precharge` raised for 20 µs from then on, and the tone starts when `pd` falls. It ends three cycles after the settling budget and prints `settle_us`, counted from the fall of `pd`. The second run starts at the same code with `precharge` low, raises `pd` at 2 µs and holds it to the end at 2 ms with no tone and steps of up to 1 µs, and it prints the macro's own supply current (the fixture's `vmacro`, which leaves out the reference) over its last 200 µs as `idd_na`, and over 0.8 to 1 ms as `idd_1ms_na`, which shows how far the current still moves. `node_low_v` covers both runs, so the entry step counts. The fixture's reference sinks its 5 µA through a compliance that closes near the supply, so an open `iref` rises to the supply and no further.

## Sweeps and run time

Most of the time of a trimmed bench goes into its AC sweeps, and most of a sweep is not the frequencies. In a scratch run at tt that set five codes from state 0 to state 19 three times each, setting a code (the `alterparam` lines and the `reset` that reloads the deck) took 1.6 s of CPU on average, the operating point 4.3 s, a sweep of the whole band 7.6 s and a narrow sweep 6.2 s, each sweep with its own reset and operating point. The operating point starts from nothing after every reset, fails its first Newton pass and needs dynamic gmin stepping. The 991 frequencies of the whole band cost about 1.7 s, so a narrow sweep costs about 0.81 of a whole one. The times of single runs differ by up to 70% on this shared machine, so the ratios come from that scratch run, where full and narrow sweeps alternated.

### Faults and samples

A planted fault reruns its row at every corner of the row, with the cores shared among the faults. In the CI run on the extracted slices (34 min 5 s), the fault with precharge unwired ran the function bench at five corners on two cores and took 772 s of the run's 34 minutes, and the fine bits reversed took 554 s on the model bench. Both showed at tt alone (settling 134.7 µs against 100 µs, model error +7.14% against 3%), so they are now aimed at copies of their rows held at tt (settle_after_powerup_typical and model_f0_typical), and the rows themselves still run at every corner.

Only the 300 kHz rows take mismatch samples, so the trim bench trims a sample to 300 kHz alone (`--sample-targets 300k`, used where signoff sets SIGNOFF_SEED). Its corner runs still trim to both targets and measure the span. `make mismatch`, whose samples read the 100 kHz trim too, sets WESBIQ_SAMPLE_TARGETS to both targets.

### Narrow sweeps

The search sweeps the whole band (10 kHz to 3 MHz) for the first code of a search, for every code whose estimate lies within 1.5% of the target during a trim, and for the code that a trim returns. Every other code is swept from its estimate over 1.5 to its estimate times 1.5 at the same 400 points a decade, which is about 141 points against 991. The estimate comes from the codes already measured, with the nominal step (1.13) and span (1.18) where they are too few. At Q = 3.2 the −3 dB points lie at 0.855 and 1.170 f0, so a narrow sweep holds the whole −3 dB width with about 28% to spare on either side for the estimate's error.

`measure.bandpass` judges a narrow record as it judges a full one. A peak on the edge of the record or a −3 dB point outside it is refused as `OutsideBand`, and the search then sweeps that code over the whole band. A record cut short, a second peak, a dead output or a grid too coarse for the Q still stop the search. Where the code that a trim returns was swept narrow first, it is swept again over the whole band, and the two f0 must agree within 1e-4 or the search stops. Codes near the target are swept whole from the start because one of them is usually the answer, and sweeping it twice costs a second operating point. The benches print `ac_narrow_runs` and `ac_refused` beside `ac_runs`. A second peak far from a code's estimate is now seen only on the codes that are swept whole.

| Figure | Record |
|---|---|
| f0, f0 error, Q and gain of each trimmed code | whole band |
| f0_top_khz, f0_bottom_khz, fine_over_step | narrow, where the code had an estimate and its record was not refused |
| the transistors' f0 at the eight codes of the model bench | narrow, except the trimmed code |

The narrow figures agree with the whole band's to far less than any row's margin. ngspice steps a band of less than a decade by exactly 10^(1/400) from its start, while it spreads the 991 points of the whole band to end on 3 MHz, so the points of the two records lie up to half a step apart. On biquads of Q = 3.2 to 4.8 from 45 to 520 kHz this moves f0 by at most 3.3e-6, Q by 6e-6 and the gain by 1e-5 dB. On the macro at tt (the scratch run above, five codes) f0 moved by at most 1.6e-6, Q by 2.7e-6 and the gain by 4.2e-6 dB. Against the trim bench before the change, f0_bottom_khz moved from 43.6632 to 43.6631 at tt and f0_top_khz from 397.865 to 397.866 at ss_hot. Every other printed figure of the trim bench at tt and ss_hot was unchanged, and the 300 kHz trim of the thd, function and noise benches at tt still landed on state 4, code 5 at 299.041 kHz. The nearest margin is fine_over_step at 1.2348, 0.23 above its limit, against a change of less than 1e-5. In the model bench at tt the worst error stayed at code 7 and moved from −0.09765% to −0.09761%, and no code moved by more than 0.0002 percentage points against the row's 3%.

| Run (trim bench, no mismatch samples) | AC sweeps, whole + narrow | Relative sweep cost | CPU time per run (s) |
|---|---|---|---|
| tt, before | 20 + 0 | 20 | 163, 111, 124, 111, 131 |
| tt, narrow sweeps only | 3 + 19 | 18.4 | 110, 139, 117, 120 |
| tt, narrow sweeps with whole sweeps near the target | 4 + 16 | 17.0 | 135, 87, 127 |
| ss_hot, before | 21 + 0 | 21 | 176, 105, 163 |
| ss_hot, narrow sweeps only | 3 + 20 | 19.2 | 121 |
| ss_hot, narrow sweeps with whole sweeps near the target | 5 + 16 | 18.0 | 92, 148 |

The relative cost counts a whole sweep as 1 and a narrow one as 0.81. It puts the saving at 14 to 15% of the sweeps of a trim run, which the single runs can neither confirm nor rule out, since two runs of the same code differed by up to 71 s. Over 300 targets on each of the three test models, a code was swept twice 0, 0.49 and 0.25 times a trim on average.

### KLU

KLU does not serve this macro. With `.options klu` in the deck, the operating point failed at tt in a scratch run (dynamic gmin stepping, true gmin stepping and source stepping all failed), ngspice fell back on a transient operating point with vout at 0.43 V, and the sweep at state 9, code 0 peaked at its 10 kHz edge and was refused. The `option klu` command in a running session leaves ngspice on Sparse, so KLU could only be chosen for a whole deck, and the noise bench could not have used it for its search either. Every bench stays on Sparse.

### THD settling

The thd bench runs 20 cycles of the tone and takes THD over the last 10, where it ran 40. The filter settles with a time constant of 2Q/ω0, 1.3 cycles at Q = 4, so the 10 cycles ahead of the window leave 4e-4 of the start. THD at tt moved from −55.171 dB to −55.223 dB and vin_mvpp stayed at 99.967 (thd bench, tt, twice each). The two pairs of runs took 99 and 107 s of CPU with 40 cycles and 77 and 91 s with 20. The function bench runs its own length, set by the settling budget (see above).

### Not tried

The operating point and the reset are about 80% of every sweep, and the narrow band cannot touch them. Setting the code pins without a reset, or starting each operating point from the last one's node voltages, would go at that share. Neither was tried. Fewer points a decade was not tried either, because the −3 dB width must keep 20 points.

## Tests

The session's code map and reading are tested through `tests/cases/rlc_macro.sp`, an RLC stand-in for the macro placed in the benches' own fixture. Its coarse pins add 140 pF a state to 330 pF and its fine pins add 1/16, 1/8 and 1/4 of 1/mH to 1/(1 mH), so every bit moves f0 and Q by a known amount and a record read as its conjugate gives a negative Q. The trim, thd, noise and function benches also run on it whole, with narrow sweeps. Its states step by less than the estimate's 1.13, so some of its narrow records miss their peak and are swept again, which the trim test requires. `tests/test_trim.py` checks the narrow bands on test models whose f0 is known: each band is centred on the estimate, a code whose peak lies outside its band is swept again whole, and the code that every trim returns comes from a whole sweep. Its noise is checked against the 3.6 kΩ drive resistor, the fixture's 10 kΩ source and the 50 Ω of vref, integrated over the tank's response.

The AC runs see only the code at the start of the fixture's step, so the step itself is tested apart from them, in a transient of the fixture around a stand-in `wesbiq` that loads each pin with 1 GΩ and needs no kit. The stand-in takes its pins from the fixture's own `xdut` line, so a pin added there is loaded too. In each case one code pin is the only one high before `tcode` and the only one low after it, or the other way round, and every code pin must sit within 1 mV of 0 or vdd on both sides of the step. A swap of any two pins, or of a pin's levels before and after the step, therefore fails some case. For example, bits 0 and 4 of the coarse code swapped after the step pass every AC run on the RLC stand-in but fail this test.

A refused analysis whose kind matches the previous plot (`ac` with an unknown sweep type, or `tran` without a stop time, after a run of the same kind) must fail on the plot check alone, with ngspice's error lines not read. That is the case where the name of the current plot still starts with the right kind.

## Records and datasheet plots

Three benches leave their records in the run folder as CSV files, with every number written in full.

| Bench | File | Columns | Contents |
|---|---|---|---|
| noise | `noise.csv` | frequency_hz, density_v_rthz | the whole output noise spectrum of the 300 kHz trim, 9.5 kHz to 3.15 MHz |
| thd | `thd.csv` | time_s, vout_v, vin_v | the last ten cycles of the 300 kHz tone and the sample before them, which is exactly the window that `thd_db` is taken from |
| responses | `responses.csv` | state, code, frequency_hz, magnitude_db | \|H\| of every coarse state at fine code 4, one row per point |

The responses bench runs no trim search. It sweeps states 0 to 19 at fine code 4 and prints the f0 of each state (`f0_state0_khz` and so on). It has no rows, so only `signoff sim` runs it.

`scripts/plot_datasheet.py` draws the datasheet's plots into `doc/img/`. It finds a bench's record in the folder that `signoff sim --out DIR` leaves, under `DIR/spec/BENCH/CORNER/`, and the model's `trim_map.csv` (corner, state, code, f0_hz) and `thd_amplitude.csv` (corner, vin_mvpp, thd_db) in one folder. The trim map must hold all 20 states and 8 codes at every corner it names. Every record is read and checked before anything is drawn, and a missing, empty or garbled record stops the script with its file and line. The harmonics in dBc, the THD and the swing at vin come from `wesbiq/measure.py` over the same window as the bench, so the plot repeats the bench's figure. Each title names the bench and corner and says whether the array was extracted, which the script reads from the cells that signoff put in the run folder.

| Plot | Made from | Make target |
|---|---|---|
| `response.png` | responses bench, tt | `plots-transistors` |
| `noise.png` | noise bench, ss_hot, where the noise row is worst | `plots-transistors` |
| `thd_spectrum.png` | thd bench, tt | `plots-transistors` |
| `trim_map.png` | the Verilog-A model, every corner | `plots-model MODEL_RECORDS=DIR` |
| `thd_amplitude.png` | the Verilog-A model | `plots-model MODEL_RECORDS=DIR` |

The three transistor plots in `doc/img/` were made by `make plots-transistors`, which runs each bench with `--samples 0 -j 2` into `build/plots/`. Those runs gave:

- responses bench, tt: f0 at fine code 4 from 493.7 kHz at state 0 to 47.7 kHz at state 19, a span of 10.36.
- noise bench, ss_hot: state 2, code 4 at 300.44 kHz, 86.61 µVrms.
- thd bench, tt: state 4, code 5 at 302.89 kHz, vin 99.97 mVpp, THD −55.32 dB.

These are the runs on the arrays and OTA slices extracted, with the precharge driver on vref, the redrawn slice and the power-down mode, made after the CI run of the results table.

The model plots come from the records of `make model-records` (`doc/runs/model-records.md`), which ran before the unit counts were solved again (C0 from 40 to 38 units) and before the OTA slice was drawn, and were not rerun since. `make plots` makes both parts and stops with a message when `MODEL_RECORDS` is not set.

## Failures met

### Search missed closer codes

The fine pass bisected the code and compared only its two neighbours and state M − 1 at code 0. On the search's own test model 542 of 3,000 targets missed the closest code, for example 167.74 kHz, which took state 8, code 1 at +1.19% where state 9, code 6 gives +0.79%. With a step that falls from code 3 to 4, the bisection could also land beside the bracketing pair (786 of 3,000 targets on that test model). The search now follows the rule above. At tt the 300 kHz trim lands on state 4, code 5 at −0.003%, where the old search kept state 3, code 0 at −0.37%, and the bench takes 21 AC runs where it took 17 (trim bench, tt, no mismatch samples).

### Session hung on a question

A deck that names an undefined parameter makes ngspice ask "Run Spice anyway? y/n". The question takes the session's end marker as its answer, and ngspice then waits for more input, so the read never returned. Whenever ngspice is quiet, the session now reads its system call (`/proc/PID/syscall`, or the wait channel where that is missing). If ngspice sits reading its stdin with nothing left in the pipe and the marker has not come, it waits for input that will never come, and the session stops with ngspice's lines and the deck line that uses the parameter (`tests/cases/undefined_parameter.sp`). The poll period only paces the looks, so a slow run is never cut short.

### Refused commands passed

"acc: no such command available" and "Check your input line" (an analysis that ngspice runs with its default parameters in place of the ones asked for) were not among the error lines. A refused analysis also left the previous plot current, to be measured again. Both lines are errors now, every command's end marker carries the name of the current plot, and each analysis must make a new plot of its own kind.

### ngspice's switches stay off in AC

The first RLC stand-in switched its capacitors and inductors with voltage-controlled switches. In an AC analysis they kept their off state whatever the pins held, so every code gave the same f0. The stand-in now scales the current of one replica capacitor and one replica inductor by the pins' code through behavioural sources.

### Measurements accepted bad records

Two peaks (100 and 300 kHz at a 0.9 ratio gave f0 = 99.05 kHz and Q = 4.08), a record that stops inside the sweep, a grid too coarse for the Q, a dead output (−5974 dB), a NaN or non-numeric trim target, and a harmonic that the record cannot hold all gave numbers. Each now stops the measurement with its own error. The −3 dB width must hold 20 points, where the benches' 400 points a decade give 36 at Q = 4.8, and the record must cover the sweep to within one of its steps. The gain at f0 is now the vertex of the parabola through the three points at the peak rather than a straight line between two of them, which moved q_100k at tt from 3.904 to 3.906 (trim bench, tt).

### THD drive not checked

The THD bench drove 50 mV peak at the source and never looked at vin. It now prints the swing at vin as `vin_mvpp` (99.97 mVpp at tt, thd bench) and stops if that is more than 2% from 100 mVpp. THD is summed over harmonics 2 to 10 (−54.9 dB at tt, thd bench).

### Noise plot not found

The noise bench stopped with "no such plot named noise1" at tt (noise bench, tt). ngspice numbers its plots across the whole session, and a search runs a dozen AC analyses before the noise run, so the spectrum plot is not always `noise1`. The bench now reads `onoise_total` from the plot that the noise analysis leaves current and then steps back with `setplot previous` to the spectrum, which must be a noise plot made by the same analysis. As a check on that step, our integral of the whole spectrum must agree with ngspice's own total within 2%, or the bench stops.

### Log sweep short of its band

The first noise run asked for 10 kHz to 3 MHz and got a record that stopped just short of 3 MHz, so the integration refused the band. The sweep now runs 5% past both ends of the band and the integral is taken over the band itself.

### Recovered singular matrix

A mismatch sample at ff_hot (trim bench, ff_hot, sample 6) stopped the search on "Warning: singular matrix: check node xdut.xfollower.comp". With the follower off, its internal nodes hang on off devices only, and ngspice warns before it recovers by gmin stepping. The session treated every such line as an error. It now stops on the messages that mean an analysis was lost (an error line, "simulation(s) aborted", "iteration limit reached", a time step too small) and logs the rest.

### THD window cut short by rounding

The first `thd.csv` was written with nine significant digits. A window of exactly ten cycles then came out a hair shorter than ten cycles (9.99999999 on a test tone), and `measure.tone` refused it, so the plot could not repeat the bench's THD. The records are now written with every digit of each number (the shortest text that reads back to the same float), and the tests check that the THD of the file equals the bench's figure.

### PNG files too large

The first `response.png` was 162 kB, because twenty antialiased curves put thousands of colours in the picture. The script now reduces each PNG to 128 colours, which brought it to 39 kB (responses bench, tt) without a visible change.

### Ports joined by a wire in the logic

The first synthesis joined `tg_on` to `atb_in_en` and `fol_on` to `atb_out_en` by plain wires, which a SPICE subcircuit cannot express. `insbuf` now puts a kit buffer between such ports, so every enable is driven by a cell.

### Operating point lost on the extracted slice

With the OTA slices extracted, the trim bench stopped at ss_bcs_hot and ss_hv_cold, where the operating point at state 4, code 0 failed through dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point (crossings). Every failed attempt warned of a singular matrix at a node between two rppd bars, which the drawn slice has and the schematic does not (RD and RP are drawn as straight bars in series), and the r3_cmc model warned that V(i,c) was beyond its vmax. Such a node is held by r3_cmc alone, and it loses its conductance when Newton drives the bar far off its body. Every macro bench now gives each node 100 TΩ to ground (`rshunt=1e14` in the options of the macro's and the slice's configurations). The trim at ss_bcs_hot then ran with no singular matrix and gave the same 100 kHz trim, to five digits, as the failed run had before it stopped (trim bench, ss_bcs_hot), and the ota bench at ss_bcs_cold gave the same Gm and A as a scratch run without the shunt.

### Crossings table claimed no miss

The first crossings run on the extracted slice ended "No row was missed" while the trim and ota rows had no value at two corners each and the saturation margin at none. signoff leaves a row out of `values.csv` when any run of it gave no value, and the table listed only what it found. The table now takes the sweep's signoff sim lines, lists every row and corner that a bench should have measured, and marks each one without a value as not measured. The saturation margin, which probes the schematic's device names, now comes from its own run of the ota bench with `--schematic`.

### Power-down current read too early

The first power-down bench read the supply current over the last 10 µs of a 40 µs power-down and gave 118 nA at tt against the row's 100 nA. Entering power-down steps bp and lp down to 0.1 to 0.45 V, and the OTAs, now off, draw current from their internal nodes while the floating nodes drift back over about a millisecond: 328 nA at 100 µs, 114 nA at 500 µs and 93 nA at 1 ms (scratch run at tt, schematic slices). The current is now read late in a 2 ms power-down.

### Settling read low with long steps

Holding power-down for 1 ms in the same run as the exit, with the longest step raised to a twentieth of the tone's period to keep the run short, gave a settled gain 0.76 dB below the AC gain at tt and ff_hot, so `settle_us` read the end of the record. Gear integration with 20 points a period damps the resonator, and a whole run of the same macro with no power-down at all had the right gain with a hundred points a period. The exit run keeps a hundred points a period and a power-down of 20 µs, and the long power-down has a run of its own with no tone.

### Operating point in power-down

An exit run that started from the operating point in power-down, as the state that a long power-down settles to, read 1,477 nA at ss_cold, where a transient run had given about 10 nA. Its current fell from 2.1 to 1.2 µA over the first 8 µs of the transient, and the test bus lines and the follower's tail moved by 0.1 V, so the operating point was no rest state of the transient. In power-down bp, lp and most of the follower hang on leakage alone, which at 0 C is far below ngspice's current tolerance. Both runs now start from normal operation.

### Fault patch at stale lines

The first CI run of the power-down mode ended with the fault fine_bits_reversed unapplied, because the DAC's new pins had changed the `xdac` line that its patch rewrites, and signoff reports a patch that does not apply as an error, not a catch. Every patch under `tests/faults/` was made again against the present files and checked with `patch --dry-run`. The same run flagged `node_over_vdd_v`, which is negative whenever the nodes stay below vdd, as a figure that might meet its bound by its sign alone, so the writes bench names it in `as_printed`.

## What was run

For the search, session and measurement changes, the trim bench and the thd bench each ran once at tt without mismatch samples. The noise and function benches, the other corners and the mismatch samples were not rerun on the macro. They ran on the RLC stand-in only.

For the records and the plots, the responses bench (tt), the noise bench (ss_hot) and the thd bench (tt) each ran once through `make plots-transistors` without mismatch samples. The trim, function and other benches were not rerun. The records of all three benches, and the script on bad records, are also covered by tests on the RLC stand-in and on made-up files.

For the narrow sweeps and the THD settling, the trim bench ran at tt and ss_hot without mismatch samples, before each change and after it, several times each (table above). The thd bench ran at tt twice with 40 cycles and twice with 20, and the function, noise and model benches ran once each at tt after the changes: function gain_f0_db −0.3414 dB, noise vn_uvrms 72.76 µV, model f0_err_pct −0.0976% at code 7. The model bench also ran once at tt before the changes (f0_err_pct −0.0977% at code 7). The other corners, the mismatch samples, the faults and a whole `signoff run` were not run.

For the writes in both directions and the power-down mode, the function bench in its two-run form ran once at each of the five corners on the extracted arrays and slices, and the power-down bench (in the form above) at tt, ss_cold and ff_hot; the earlier forms of the power-down bench ran as the failures above say. The faults, the mismatch samples and the other benches ran only in the CI run that the README names.
