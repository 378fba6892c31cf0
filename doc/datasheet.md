# Wesbiq datasheet

Wesbiq is a trimmable gm-C bandpass biquad for the receive channel of a wearable bio-impedance chip. It is a hard macro on IHP SG13G2 that uses only the 1.2 V sg13_lv devices. After trim at the temperature and supply of use, its centre frequency f0 lies within 2% of 100 kHz or 300 kHz, with a Q of 4 and 0 dB gain at f0 that are set by ratios and never trimmed.

The filter is a two-integrator loop of four single-ended OTAs around two matched capacitor arrays, all referred to `vref`. The two integrator OTAs (70 µS at tt) set f0 = Gm/(2πC). An input OTA and a damping OTA, each a quarter of the integrator, set the gain at f0 (Gin/Gq = 1) and Q (G/Gq = 4). The coarse trim switches capacitance in both arrays at once, 20 states at 1.13 a state, so f0 moves while Q and the gain stay put. The fine trim scales the current of every OTA through a 3-bit bias DAC, about 2% to 3% a step. A test mode puts the filter's input and output on an analog test bus.

```
  vin ──[input OTA, Gm/4]──┐
                           ▼
          ┌──────────────── bp ─────────────┬───────────── vout
          │  [damping OTA, Gm/4, −bp]       │
          │  [capacitor array C1]           ├──[follower]── atb_out
  lp ──[integrator 1, −lp]──▶ bp            │
  bp ──[integrator 2, +bp]──▶ lp ──[capacitor array C2]
  vin ──[T-switch]── atb_in

  iref ──[bias DAC, fine[2:0]]── bias of every OTA and the follower
  coarse[4:0], atb_in_en, atb_out_en ──[decode]── array switches, test switches
  precharge ── precharge driver of both arrays (high level from vref)
  pd ──[decode]── every increment on, test path off, DAC off
```

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vin | input | filter input, biased at vref, from a source of up to 10 kΩ |
| vout | output | bandpass output at vref, for a next stage of up to 1 pF |
| vref | input | signal reference, 0.60 V from a low-impedance reference |
| iref | input | 5 µA, sunk by the macro from the chip's reference |
| coarse[4:0] | input | coarse state, 0 (highest f0) to 19; 20 to 31 act as 19 |
| fine[2:0] | input | fine code, 0 (lowest Gm) to 7 |
| atb_in_en | input | high: vin is connected to atb_in |
| atb_out_en | input | high: the follower drives vout onto atb_out |
| atb_in, atb_out | analog | test bus lines, 20 pF each |
| precharge | input | high for 20 µs after power-up, after every code write and after power-down, low in operation |
| pd | input | high: power-down, every bias off, every increment on, the test path off |

The code, mode, precharge and pd pins are CMOS logic levels on vdd. They come from the host chip's trim registers and are decoded without a clock, so the switches follow a new code within a few nanoseconds and there is no load strobe. The filter itself needs longer to settle after a code write, as the next section explains. In the SPICE view (`cells/wesbiq.spice`) the buses are split into `coarse0` to `coarse4` and `fine0` to `fine2`.

## Power-up and code changes

An increment that a code turns off keeps its capacitor on the filter node through a bottom plate that floats. If that plate sits at 0 V when the increment turns off (it does after any time in a state that had the increment on), it can only creep up through the off switch's leakage, and until it has risen the node sees a loss of about C/t. At ff_hot that keeps the gain at f0 low for about a millisecond. While `precharge` is high, a precharge device lifts every off plate towards one threshold below vref, because a driver inside each array takes the high level of their gates from vref. A 20 µs pulse leaves the plates at 0.20 V (ss_cold) to 0.47 V (ff_hot), and a hold of a millisecond or more takes them to 0.50 to 0.72 V (array bench, five corners). Once `precharge` is low the plates stay there, cut off on both sides.

Every write moves charge between the plates and the filter nodes. A write that turns increments on pulls their precharged plates to vss and steps bp and lp down by the plate voltage times those increments' share of the node. A write that turns increments off lets `precharge` lift their plates from 0 V and steps the nodes up. The precharge level near the plates' own rest level keeps both steps inside the rails. Drive the pins like this:

1. Power up with `precharge` high (it may rise with the supply).
2. Write the code. Keep `precharge` high for 20 µs after the write, then take it low. A longer hold lifts the off plates further (about 65 mV for each tenfold longer hold at ff_hot), which makes the next write that turns them on step the nodes further down.
3. The gain at f0 settles to within 0.2 dB of its final value within 100 µs of the write.

Do the same for every later code write, in either direction. While `precharge` is high the filter is not in its normal state, and `precharge` must be low in operation. Changing only the fine code needs no precharge.

Two benches check both directions at every corner with the arrays and OTA slices extracted. The function bench starts from the state that power-up in state 19 settles to (both nodes at vref, every plate at 0 V) and writes the 300 kHz trim with `precharge` held for 20 µs, which turns increments off. The writes bench starts in state 0 at its operating point with `precharge` held, so the off plates sit at their highest level, and writes state 19, then state 0 again with `precharge` for 20 µs, then, 30 µs later, the state nearest 100 kHz at fine code 4, again with `precharge` for 20 µs. In the sign-off run below they gave:

| Figure | Result | Row |
|---|---|---|
| settling after the 300 kHz trim from state 19 at rest | 33.0 to 33.3 µs | settle_after_powerup, 100 µs at most |
| settling after the write from precharged state 0 into the state near 100 kHz | 40.5 µs (ss_hot) to 70.3 µs (tt) | settle_up, 100 µs at most |
| lowest value of bp and lp over the writes | −0.011 V (ff_hot) to 0.037 V (ss_cold) | node_low, −0.1 V at least |
| highest value of bp and lp less vdd | −0.187 V (tt) to −0.036 V (ff_cold) | node_over_vdd, 0.1 V at most |
| highest plate voltage | 0.56 V (ss_cold) to 0.76 V (ff_cold) | none; below the lowest supply |

The lowest node value comes from the write from state 0 to state 19 with the plates at the level of a long hold, which is the worst write there is (scratch runs at ff_hot, where it fell 2 µs after that write).

## Power-down

With `pd` high the decode turns every increment on and the test path off, and the DAC opens its reference branch and clamps every mirror gate, so no OTA, the follower or the DAC draws current and `iref` sinks nothing. The `iref` pin then rises to the compliance of the chip's reference (the supply in the benches). The nodes bp and lp float, held by the arrays, and drift over about a millisecond. Entering power-down is a write that turns increments on, so its step on the nodes is that of any such write. Power-down ends like power-up:

1. Take `pd` low with `precharge` high.
2. Keep `precharge` high for 20 µs after the fall of `pd`, then take it low.
3. The gain at f0 settles to within 0.2 dB of its final value within 100 µs of the fall of `pd`.

The code pins may keep the trimmed code through power-down. The power-down bench enters power-down from normal operation in the state nearest 300 kHz at fine code 4, leaves it 20 µs later with the sequence above and prints the settling time (row settle_after_powerdown, 100 µs at most) and the lowest node value (row node_low_powerdown). A second run holds power-down for 2 ms with every pin at its idle level and prints the macro's own supply current over its last 200 µs (rows powerdown_current_typical, 100 nA at tt, and powerdown_current, 1000 nA at every corner). In the sign-off run below they gave:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Row |
|---|---|---|---|---|---|---|
| supply current in power-down (nA) | 79.1 | 7.1 | 60.3 | 635 | 398 | 100 at tt, 1000 at every corner |
| settling from the fall of `pd` (µs) | 26.9 | 9.9 | 23.3 | 31.8 | 27.9 | 100 |
| lowest value of bp and lp (V) | 0.090 | 0.148 | 0.060 | 0.034 | 0.131 | −0.1 at least |

Most of the current at ff_hot is the gate current of the array switches, the lift PMOS devices of the on increments and the OTAs, whose outputs drift back after the entry step (DAC note). Early in power-down it is higher: 118 nA at tt 30 µs after `pd` rose.

## Operating conditions

| Item | Range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | 0 to 85 C |
| vref | 0.60 V |
| iref | 5 µA |
| source at vin | up to 10 kΩ |
| load on vout | 1 pF |
| input swing | 100 mVpp for the THD row; see the THD curve below for more |

The macro is simulated at five corners, and each figure below names the corners it covers: tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 85 C), ff_hot (1.08 V, 85 C) and ff_cold (1.32 V, 0 C). The slow corners take high rppd and cmim values and the fast corners low ones.

## Trimming

The tester trims each part with the filter in its normal mode. The 2% holds at the temperature and supply of the trim. Nothing in the macro tracks temperature, and a code trimmed at one temperature and held over 0 to 85 C does not keep f0 within 2%, so a part that must hold 2% over temperature is trimmed again at the temperature of use. Each code that the search writes is written as in the previous section, with `precharge` high for 20 µs, before its response is measured. A measurement is an AC sweep (or a tone sweep) from vin to vout, and f0 is the peak of |H|. The search has two passes.

1. Coarse: hold fine code 0 and bisect the state for the M with f0(M, 0) ≤ target < f0(M − 1, 0). f0 falls as the state rises, so five measurements find it.
2. Fine: measure the codes that could still be closest, in state M and its neighbours, and keep the closest code of all. A fine bit never lowers f0, and f0 never rises with the state, so most codes are ruled out without a measurement. The fine range of a state is wider than one coarse step at every corner, so the target always lies inside some state's range.

A trim takes about ten measurements. `wesbiq/trim.py` is the search as product code, and `make trim` runs it on the transistor netlist at tt. Q and the gain are not trimmed.

| Target | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 100 kHz: state, code | 13, 4 | 12, 4 | 10, 0 | 14, 7 | 14, 0 |
| 300 kHz: state, code | 4, 5 | 3, 4 | 2, 4 | 4, 2 | 5, 1 |

(trim bench, the sign-off run of the results below)

Each corner is trimmed at its own temperature and supply, and no code in the table is held from one corner to another.

The response over every coarse state at fine code 4 shows the log spacing. The states sit 1.13 apart, and the span from state 0 to state 19 is 10.36 at tt, from 493.7 kHz to 47.7 kHz (responses bench, tt, transistors with the arrays and OTA slices extracted, `make plots-transistors`).

![Response over the coarse states at tt](img/response.png)

The trim map shows f0 of every state and fine code at each corner, taken from the Verilog-A model with its parameters from the block runs at that corner (`make model-records`, recorded in `doc/runs/model-records.md`). That record was made before the unit counts were solved again (C0 from 40 to 38 units) and before the OTA slice was drawn, and has not been rerun. Both targets lie inside the range at every corner with at least two states to spare at each end.

![Trim map over the corners](img/trim_map.png)

## Results

Each row of the macro is held at all five corners, except the supply current and the typical function row, which the specification states at tt, the mismatch rows, which take 10 fixed-seed samples at tt, and the typical copies of the settling and model rows, which the planted faults are aimed at. The array's span row is held at its own configuration's corners (tt, ss_cold and ff_hot). "Macro in transistors, arrays and OTA slices extracted" means the whole macro on transistors, with the two capacitor arrays and the ten OTA slices as the netlists extracted from their drawn cells, and the bias DAC, the test switch, the follower and the decode as schematics (the decode as its synthesised netlist) with estimated wire loads. The sign-off calls those rows "met on the schematic", because some blocks are schematics. The slice's ratio row is held in its own configuration at tt with ten mismatch samples. The logic and flow rows run once, with no transistor corner (the table says tt), and the flow times the kit's own slow and fast Liberty corners.

The same run planted the four faults of the macro's configuration in copies and each failed its row at tt: the damping OTA's inputs swapped gave −14.55 dB on the transient function row, the fine bits reversed in the top netlist gave a model error of +7.15%, the precharge line tied to vss gave a settling time of 135.4 µs, and an off-by-one thermometer decode gave 320 logic bench errors. The array's own configuration caught its layout fault (the lift PMOS gate cut from its switch line) by LVS, and the slice's configuration caught its own (one input finger's gate on the other input) by LVS too.

<!-- results: written by scripts/datasheet_results.py -->

From `signoff run` of all three configurations in `.ci/run`, in a fresh clone of commit 53eb5ae with an empty HOME, which ended SIGNOFF PASS for all three.

| Row | Limit | Worst | At | Bench | View | Status |
|---|---|---|---|---|---|---|
| f0 error after trim to 100 kHz | at least -2, at most 2 % | 0.65814 % | ss_hot | trim | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| f0 error after trim to 300 kHz | at least -2, at most 2 % | 0.96298 % | tt | trim | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| f0 error after trim to 300 kHz, mismatch | at least -2, at most 2 % | 0.89567 % | tt sample 9 | trim | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| highest f0 of the trim range (state 0, fine 7) | at least 300 kHz | 410.85 kHz | ss_hot | trim | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| lowest f0 of the trim range (state 19, fine 0) | at most 100 kHz | 53.882 kHz | ff_cold | trim | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| fine range over one coarse step, at both trimmed states | at least 1 | 1.1577 | ss_cold | trim | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| Q at the 100 kHz trim | at least 3.2, at most 4.8 | 3.8304 | ff_hot | trim | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| Q at the 300 kHz trim | at least 3.2, at most 4.8 | 3.8384 | ss_cold | trim | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| Q at the 300 kHz trim, mismatch | at least 3.2, at most 4.8 | 3.8442 | tt sample 7 | trim | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| gain at f0, 100 kHz trim | at least -1, at most 1 dB | -0.42912 dB | ff_hot | trim | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| gain at f0, 300 kHz trim | at least -1, at most 1 dB | -0.50938 dB | ss_cold | trim | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| gain at f0, 300 kHz trim, mismatch | at least -1, at most 1 dB | -0.43111 dB | tt sample 4 | trim | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| output noise 10 kHz to 3 MHz, 300 kHz trim | at most 100 uV | 86.605 uV | ss_hot | noise | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| output noise 10 kHz to 3 MHz, 300 kHz trim (stretch) | at most 70 uV | 86.605 uV | ss_hot | noise | macro in transistors, arrays and OTA slices extracted | missed on the schematic (stretch) |
| THD at 100 mVpp, 300 kHz trim | at most -40 dB | -54.353 dB | ss_cold | thd | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| THD at 100 mVpp, 300 kHz trim (stretch) | at most -46 dB | -54.353 dB | ss_cold | thd | macro in transistors, arrays and OTA slices extracted | met on the schematic (stretch) |
| test-mode output loss at 300 kHz into 20 pF | at most 0.5 dB | 0.033942 dB | ff_hot | testbus | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| isolation at 300 kHz, bus to filter, switches off | at least 40 dB | 69.96 dB | ff_hot | testbus | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| isolation at 300 kHz, filter to bus, switches off | at least 40 dB | 88.226 dB | ff_hot | testbus | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| test follower phase margin into 20 pF | at least 45 deg | 56.852 deg | ff_hot | stability | follower schematic on the bias DAC, codes 0 and 7 | met on the schematic |
| supply current, normal mode, test path off | at most 100 uA | 51.768 uA | tt | idle | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| transient gain at f0 after trim, whole circuit, typical | at least -1, at most 1 dB | -0.35886 dB | tt | function | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| transient gain at f0 after trim, whole circuit | at least -1, at most 1 dB | -0.52126 dB | ss_cold | function | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| model against transistors, f0 at the same code | at least -3, at most 3 % | -0.22134 % | ss_hot | model | Verilog-A model against the macro in transistors | met on the schematic |
| control logic bench errors | at most 0 | 0 | tt | logic | RTL and gate-level netlist in Icarus | met |
| control logic outputs unknown after power-up | at most 0 | 0 | tt | logic | RTL and gate-level netlist in Icarus | met |
| setup slack, slow Liberty, 5% derate | at least 0 ns | 12.473 ns | tt | flow | routed block in OpenROAD | met |
| hold slack, slow Liberty, 5% derate | at least 0 ns | 0.8466 ns | tt | flow | routed block in OpenROAD | met |
| setup slack, fast Liberty, 5% derate | at least 0 ns | 13.342 ns | tt | flow | routed block in OpenROAD | met |
| hold slack, fast Liberty, 5% derate | at least 0 ns | 0.4723 ns | tt | flow | routed block in OpenROAD | met |
| routing violations of the control logic | at most 0 | 0 | tt | flow | routed block in OpenROAD | met |
| time from the code write until the gain at f0 stays within 0.2 dB, from power-up | at most 100 us | 33.348 us | ff_hot | function | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| time from a write that turns increments on until the gain at f0 stays within 0.2 dB | at most 100 us | 70.341 us | tt | writes | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| lowest value of bp and lp over code writes in both directions | at least -0.1 V | -0.010537 V | ff_hot | writes | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| highest value of bp and lp less vdd over code writes in both directions | at most 0.1 V | -0.035763 V | ff_cold | writes | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| supply current in power-down, typical | at most 100 nA | 79.058 nA | tt | powerdown | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| supply current in power-down | at most 1000 nA | 634.98 nA | ff_hot | powerdown | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| time from the fall of pd until the gain at f0 stays within 0.2 dB | at most 100 us | 31.841 us | ff_hot | powerdown | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| lowest value of bp and lp through power-down entry and exit | at least -0.1 V | 0.033724 V | ff_hot | powerdown | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| f0 of state 0 over f0 of state 19, fine code 0 | at least 10 | 10.19 | ff_hot | trim | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| time from the code write until the gain at f0 stays within 0.2 dB, from power-up, typical | at most 100 us | 33.015 us | tt | function | macro in transistors, arrays and OTA slices extracted | met on the schematic |
| model against transistors, f0 at the same code, typical | at least -3, at most 3 % | -0.078014 % | tt | model | Verilog-A model against the macro in transistors | met on the schematic |
| capacitance of state 19 over state 0 at 300 kHz, extracted | at least 10 | 10.75 | ff_hot | array | drawn array, extracted | met |
| integrator Gm over four times one slice's, extracted, mismatch | at least 0.8, at most 1.2 | 1.0143 | tt sample 3 | ratio | integrator of four drawn slices against one, extracted | met |

<!-- end of results -->

## Noise and distortion

The output noise density at the 300 kHz trim is shown at ss_hot, the corner where the integrated noise is highest. The loop shapes the OTAs' noise into a peak at f0, which carries most of the total.

![Output noise density at the 300 kHz trim](img/noise.png)

The THD spectrum at 100 mVpp and 300 kHz is from the thd bench's own transient at tt. The second harmonic dominates at −55 dBc, with the third at −69 dBc.

![THD spectrum at 100 mVpp](img/thd_spectrum.png)

THD against input swing comes from the model, swept at the transistors' own 300 kHz trim at each corner until it passes 1%. The dynamic range below is the model's bound: the swing at vin where the model reaches 1% THD, over the transistors' output noise from 10 kHz to 3 MHz. Beside it stands one transient of the transistors at that same swing. They distort more than the model, most at ss_hot, because the model's tanh makes only odd harmonics and has no output swing limit. Take the model's curve as the OTAs' input limit, and expect the transistors to reach 1% below these swings.

| Corner | Model reaches 1% at vin (mVpp) | Dynamic range, model's bound (dB) | Transistors' THD at that swing (dB) |
|---|---|---|---|
| tt | 524 | 63.5 | −38.9 |
| ss_cold | 456 | 62.3 | −37.4 |
| ss_hot | 505 | 61.7 | −31.7 |
| ff_hot | 514 | 62.5 | −37.0 |
| ff_cold | 440 | 62.7 | −38.9 |

(model_thd bench, `make model-records`, recorded in `doc/runs/model-records.md`, on the design before the OTA slice was drawn and the unit counts were solved again)

![THD against input swing, model](img/thd_amplitude.png)

## Model

`model/ota.va` is a Verilog-A model of one OTA for system simulation. Its output current is Imax·tanh(Gm·vid/Imax), followed by one pole (or lead) that carries the excess phase, with the output resistance and the input and output capacitances. `model/filter.spice` wires four of them as the macro, under the macro's own pins, with the arrays as series RC. OpenVAF compiles the model (`make model`), and ngspice loads it with `pre_osdi`.

The model bench measures every parameter at the corner it runs at, from the OTAs on their own bias DACs at each fine code and from the extracted array at the trimmed state, and compares the model's f0 with the transistors' at all eight fine codes of the 300 kHz trim (row model_f0 above). At tt the integrator at code 4 has Gm = 69.9 µS, Imax = 14.1 µA, an output resistance of 5.3 MΩ, an input capacitance of 284 fF and an excess phase of 0.69 mrad at 300 kHz (model_map, tt, `make model-records`). Details are in `doc/notes/model.md`.

## Control logic

The decode turns the coarse state into a thermometer code on both arrays' switches (state M turns on increments 1 to M) and the two mode bits into the test switches' enables and their complements. With `pd` high it turns every increment on, both test switches off and the DAC's enable pair off. It is synthesised to the kit's standard cells, and the macro's transistor runs include that netlist. Its testbench runs every code with every mode, with `pd` low and high, against the unit counts of the drawn array, on the RTL and on the gate-level netlist, and a power-up test fails on any unknown or floating output.

The stock OpenROAD flow routes it at the kit's slow and fast Liberty corners with a 5% derate, against a 20 ns virtual clock of the host's trim registers, 4 ns of input delay and 0.6 pF on every output (the heaviest switch line, sw19). The routed block has 75 cells in a 60 × 60.5 µm core (flow bench). Details are in `doc/notes/logic.md`.

## Layout and area

Two cells are drawn, and the macro's benches simulate both as extracted: the capacitor array (used twice) and the OTA slice (used ten times, once in each quarter OTA and four times in each integrator). The array is C0 of 38 units plus 19 increments of 6 to 58 units of one 18 × 18 µm cmim, 468 units in an 18 × 26 grid inside a ring of 92 dummy plates. Each increment is placed point-symmetric about the centre, so a linear gradient moves every state alike. The switches, with their precharge devices, sit in a row along the bottom edge.

![Drawn capacitor array](img/cap_array.png)

The slice has its input pair and its mirror interdigitated about a common centroid with dummies at the row ends, RD and RP as straight rppd bars in series split about the centre, tail sinks in A B B A, a vss trunk between the inn and out trunks, tap rings, CL as a cmim beside the bars and a p+ antenna diode in an nwell on vdd at each input. The integrator is four of these slices side by side, so its Gm is four times one slice's by construction (ratio bench, 0.99 to 1.02 over ten mismatch samples at tt, ss_cold and ff_hot).

![Drawn OTA slice](img/ota_quarter.png)

| Part | Area (µm²) | Source |
|---|---|---|
| capacitor array, each of two | 226,530 | the drawn cell, `signoff run signoff/cap_array.toml` |
| OTA slice, each of ten | 6,305 (49.6 × 127.2 µm) | the drawn cell, `signoff run signoff/ota_quarter.toml` |
| DAC, test switch and follower | 12,356 | estimate from the schematics' device footprints, `make area` |
| control logic | 3,629 | the routed block's core, flow bench |
| macro | about 532,000 | the sum, before the blocks are placed and joined |

The two arrays hold 303,264 µm² of MIM, and the OTAs' phase-lead capacitors another 2,600 µm². The kit recommends at most 174,800 µm² of MIM on a whole chip (rule MIM.gR), so the macro alone holds 1.75 times that. One array passes the rule in its own DRC. A host chip with both arrays must accept the excess at its own level or waive the rule there.

## Known limits

Every row of the specification is met except the stretch noise row, which gates nothing. The other items below are budgets of the plan, each missed after at least three recorded attempts (four for the OTA's saturation margin), the model's own THD record and the antenna check, which waits for the assembled macro. They are listed in `signoff/pending` with their best figures and cost none of the specification's rows.

| Item | Budget | Best figure | Run |
|---|---|---|---|
| output noise, stretch row | 70 µVrms | 86.6 µVrms at ss_hot | noise bench |
| OTA saturation margin over ±50 mV | 50 mV | −5.7 mV at tt, −48.4 at ss_cold, −98.4 at ss_hot, −92.0 at ff_hot, −10.8 at ff_cold | ota bench on the schematic |
| OTA DC gain over ±50 mV of input and output | 200 | 187 at vref and 96 with the output low at ff_hot (extracted slice), 109 with inn high (schematic); 185.7 at vref at ff_wcs_hot (extracted slice) | ota bench; crossings |
| OTA excess phase at code 0 | 6 mrad | 7.26 mrad driven on inp and 6.02 mrad driven on inn at ff_hot, code 0; 6.21 mrad at ss_bcs_hot, code 4, before the vss trunk (extracted slice) | ota bench, code 0; crossings |
| fine Gm step | 2.8% | 2.84% at ff_hot; 2.99% at ss_bcs_hot | ota bench; crossings |
| DAC tail copy | a few percent | −7.66% at ss_cold | dac bench |
| model THD against the transistors at the model's 1% level | within 3 dB | 8.3 dB at ss_hot | model_thd, `make model-records` |
| antenna ratio on the OTA inputs | the kit's antenna deck | no violation on the drawn slice; signoff checks no antennas, and the gates meet the arrays' TopMetal1 only in the assembled macro, where the deck has not run yet | `make antenna` on the slice |
