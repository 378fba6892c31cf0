# bias_dac

The DAC turns the chip's 5 µA reference into the OTA bias `vbn`. The reference current runs down a stack of two diodes, a cascode unit on top of a mirror unit, 38 units of each. An NMOS mirror copies it into a base branch of 15 units and three binary branches of 1, 2 and 4 units. Their sum goes into a PMOS diode, and a 5 : 7 PMOS mirror drives the `vbn` diode. Code 0 gives 15 units and code 7 gives 22, so the span is 22/15 = 1.47 and the largest step (code 0 to 1) is 1/15. At code 4 (19 units, 2.5 µA) the `vbn` diode carries 3.5 µA. With `dac_on` low the DAC is off: it sinks nothing from `iref` and holds `vbn` at vss, so every OTA tail and the follower's bias are off too.

The `vbn` diode is part of the interface with the OTAs and the follower and must not change. It is two unit devices in parallel, sg13_lv_nmos W = 2 µm, L = 2 µm, ng = 2 (two 1 µm fingers), the same unit as the OTA tail sinks, which are drawn as two fingers in ABBA, and the follower's sinks. At code 4 each unit carries 1.75 µA.

## Ports

| Port | Direction | Use |
|---|---|---|
| iref | input | 5 µA sunk from the chip's reference |
| fine0, fine1, fine2 | input | fine code from logic, 0 or vdd, code 0 lowest |
| dac_on, dac_on_b | input | enable and its complement from logic; `dac_on` low is power-down |
| vbn | output | gate of the NMOS bias diode |
| vdd, vss | supply | |

## Devices

| Device | Size | Role |
|---|---|---|
| MNREFC | 38 × 1 µm / 8 µm | reference cascode, diode-connected on `stack_top` |
| MNREF | 38 × 1 µm / 20 µm | reference mirror diode, 0.132 µA per unit |
| MNBASEC, MNBASE | 15 units each | base branch, straight into the PMOS diode |
| MN0/1/2C, MN0/1/2 | 1, 2, 4 units each | binary branches |
| MS0/1/2 | NMOS 1 µm / 1 µm | steer a bit into the PMOS diode when `fineK` is high |
| MD0/1/2 | PMOS 1 µm / 1 µm | steer a bit to vdd when `fineK` is low |
| MPD | 5 × 8 µm / 10 µm | PMOS diode, 2.5 µA at code 4 |
| MPO | 7 × 8 µm / 10 µm | PMOS output, 3.5 µA at code 4 |
| RO | rppd 0.5 µm × 10 µm, about 5.2 kΩ | drops 17 to 20 mV at code 4 between `vbn` and the diode drains |
| MO1, MO2 | 2 µm / 2 µm each, two 1 µm fingers | `vbn` diode |
| MPREF_SW | PMOS 8 µm / 0.5 µm, ng = 2, nwell on `iref` | opens the reference in power-down |
| MNCLAMP_STACK, MNCLAMP_MIRROR, MNCLAMP_VBN | NMOS 0.3 µm / 0.13 µm | `stack_top`, `mirror` and `vbn` to vss in power-down |
| MPCLAMP_SUM | PMOS 0.3 µm / 0.5 µm | `sum` to vdd in power-down |

Every NMOS branch is cascoded, because long-channel lv NMOS has a large output conductance even at L = 10 µm (13% more current at Vds = 0.8 V than at 0.3 V in a scratch device run at tt). The cascode gates sit on `stack_top`, the top of the reference stack, which the power-down switch MPREF_SW joins to `iref`. A cascode unit carries the same current density in the reference and in every output, so each output mirror unit sits at the reference diode's own Vds, which is its Vgs (0.25 V at ff_hot to 0.35 V at ss_cold, scratch deck of the cell netlist at code 4). The mirror units are long (1 µm / 20 µm) so that this Vgs exceeds Vdsat by at least 63 mV even at ff_hot, and the cascode units (1 µm / 8 µm) are in moderate inversion so that the top diode keeps its own margin there. `stack_top` sits at 0.47 to 0.70 V and the `iref` pin 11 to 20 mV higher, at 0.49 to 0.72 V (dac bench).

The outputs need their cascode drains well above the mirror Vgs, which the PMOS diode sets. Its units are 8 µm / 10 µm, so `sum` stays at 0.56 V or more at ss_cold (same scratch deck, all codes).

The bits are steered rather than switched off. A bit that is not selected flows to vdd through its PMOS, so its cascode stays on and its NMOS switch sees a negative Vgs. Both steering devices are 1 µm long to keep their leakage well below the 0.132 µA unit at ff_hot. The branches always draw their full 22 units (2.9 µA), which the current budget can afford.

The PMOS mirror is not cascoded. Its units are 8 µm / 10 µm, and the PMOS output conductance is small enough that the 0.2 to 0.6 V between diode and output adds only 1 to 2% to the current (i_vbn_code4 below).

## Saturation margins

The dac bench reads Vds − Vdsat (PSP's vdss) of every device that must be saturated, at all eight codes, and prints the worst. The steering switches and the power-down switch MPREF_SW are left out, because a switch that is on sits in the linear region. Every other device keeps 56 mV or more at every corner (dac bench, five corners). The worst is MO1 at ff_hot, where the `vbn` diode sits at 0.23 V at code 0 and RO takes about 13 mV from it.

## Weights

The DAC keeps three bits in binary weights on a base, so the current steps are equal and the Gm steps shrink from code 0 to code 7. The base sets both the span and the first step, and the two budgets pull it in opposite directions: the Gm span (code 7 over code 0) must stay at 1.16 or more at every corner, and every Gm step at 2.8% or less. S is lowest at ss_cold (0.40) and highest at ff_hot (0.44), and it is higher still at code 0, where the current is lowest, so the span binds at ss_cold and the first step at ff_hot. The ota bench gave, with the reference otherwise unchanged (ota bench, five corners, RD 154.4 µm):

| Base | Current span | Gm span, lowest | Gm step, largest |
|---|---|---|---|
| 14 (first cut) | 21/14 | 1.174 (ss_cold) | 3.05% (ff_hot) |
| 15 | 22/15 | 1.164 (ss_cold) | 2.86% (ff_hot) |
| 16 | 23/16 | 1.155 (ss_cold) | 2.68% (ff_hot) |

The base of 14 was measured with the first cut's reference, the other two with the stacked one. The base is 15. With RD at its final value it keeps the span budget with 0.3% to spare (1.163 at ss_cold) and brings the first step from 3.05% to 2.84% at ff_hot, against 2.8% (ota bench, ss_cold and ff_hot). Scaled to the lowest S found at the crossings (0.368 against 0.391 at ss_cold, design review, review of the first cut), the span is still about 1.7% above one coarse step (1.134). A base of 16 would meet the step budget but leave the span at 1.155, only about 1% above a coarse step at those crossings, and array ratio errors need that room. No base meets both, so the step stays listed as unmet. Because the trim search also takes the closest code of the neighbouring states, whose fine ranges overlap, the trimmed error is set by the largest gap in the merged set of codes, and a model of that set gives a worst error of 1.06 to 1.25% for a base of 15 (scratch script over S of 0.37 to 0.41 and coarse steps of 1.12 to 1.14).

## Results

From the dac bench. `i_codeN` is the current of one OTA tail unit gated by `vbn` with its drain held at 0.2 V. `i_vbn_code4` is the current in the `vbn` diode at code 4, taken from a unit copy whose drain follows `vbn`. `tail_error_pct` is i_code4 against its share of the reference, 5 µA × 19/38 × 7/5 / 2 = 1.75 µA. `idd_ua` is the supply current at code 4, including the 5 µA reference and the bench's 20 MΩ across it. The bench's reference runs out of compliance near the supply, as the macro's fixture does, which changes nothing while the DAC sinks its 5 µA. The last three rows are taken in power-down (next section).

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| i_code0 (µA) | 1.329 | 1.275 | 1.318 | 1.387 | 1.356 | |
| i_code1 (µA) | 1.416 | 1.360 | 1.404 | 1.476 | 1.445 | |
| i_code2 (µA) | 1.504 | 1.445 | 1.491 | 1.565 | 1.534 | |
| i_code3 (µA) | 1.591 | 1.531 | 1.577 | 1.654 | 1.623 | |
| i_code4 (µA) | 1.679 | 1.616 | 1.664 | 1.743 | 1.711 | |
| i_code5 (µA) | 1.766 | 1.701 | 1.750 | 1.832 | 1.800 | |
| i_code6 (µA) | 1.854 | 1.787 | 1.837 | 1.921 | 1.889 | |
| i_code7 (µA) | 1.941 | 1.872 | 1.923 | 2.010 | 1.977 | |
| span | 1.460 | 1.468 | 1.459 | 1.450 | 1.458 | 22/15 |
| step_max_pct | 6.58 | 6.68 | 6.57 | 6.44 | 6.55 | |
| step_min_pct | 4.71 | 4.78 | 4.70 | 4.61 | 4.69 | |
| tail_error_pct | −4.08 | −7.66 | −4.92 | −0.38 | −2.21 | a few percent |
| idd_ua | 11.49 | 11.45 | 11.46 | 11.49 | 11.52 | ≤ 15 |
| v_iref (V) | 0.617 | 0.715 | 0.638 | 0.490 | 0.567 | below about 0.8 |
| i_vbn_code4 (µA) | 3.577 | 3.556 | 3.561 | 3.574 | 3.595 | 3.5 |
| margin_mv | 147 | 83 | 112 | 56 | 136 | ≥ 50 |
| worst device | MNREF, code 7 | MN2C, code 7 | MN2C, code 7 | MO1, code 0 | MO1, code 0 | |
| idd_pd_na, power-down (nA) | 1.14 | 0.13 | 3.39 | 19.4 | 1.93 | |
| iref_pd_na, power-down (nA) | 0.03 | 0.001 | 0.19 | 2.04 | 0.03 | |
| vbn_pd_mv, power-down (mV) | 0.0002 | 0.00003 | 0.0014 | 0.0044 | 0.0005 | |

(`signoff sim signoff/wesbiq.toml dac --corner CORNER -j 2`, one run per corner)

The diode current is within 2.8% of 3.5 µA at every corner. About 0.6% of that comes from the bench's 20 MΩ, which adds to the reference, and the rest from the PMOS mirror.

The tail unit with its drain at 0.2 V carries 0.4 to 7.7% less than its share. The loss comes from the `vbn` diode, whose drain sits just below `vbn`, at 0.23 V at ff_hot and 0.35 V at ss_cold at code 4, while an OTA tail sits at vref less the input pair's Vgs, about 0.31 V at ff_hot and 0.20 V at ss_cold (headroom table in the OTA note). The gap changes sign between the two corners, and the 2 µm / 2 µm unit turns it into about 6% per 0.1 V (tail at 0.2 and 0.3 V, scratch deck, tt). A fixed drop in the diode's drain helps ss_cold only as far as the diode's own margin at ff_hot allows (design notes), so this budget stays unmet at ss_cold and ss_hot. The OTAs see this current, and the trim takes up the Gm that it costs.

Mismatch was not run on this DAC. The first cut's scratch mismatch runs do not apply to it.

## Power-down

With `dac_on` low (and `dac_on_b` high) the DAC is off in four places. MPREF_SW opens between the `iref` pin and the top of the reference stack, so nothing is sunk from the chip's reference, whose output rises to its compliance near the supply. MNCLAMP_STACK and MNCLAMP_MIRROR pull the cascode gates (`stack_top`) and the mirror gates (`mirror`) to vss, so every NMOS branch is off. MPCLAMP_SUM pulls the PMOS mirror gate `sum` to vdd, so MPD and MPO are off, and MNCLAMP_VBN holds `vbn` at vss, which turns off every OTA tail and the follower's bias. The decode drives the pair from the macro's `pd` pin (control logic note).

The switch is a PMOS because the stack top sits at 0.47 to 0.70 V. An NMOS with vdd on its gate would see only 0.38 V of Vgs at ss_cold, less its back bias. Its nwell is tied to `iref`, its own source, so it has no back bias either. The cascode gates sit below the switch, so its drop only lifts the `iref` pin, by 11 mV at ss_cold to 20 mV at ff_hot, and every device in the stack keeps its operating point.

The clamps hold nodes that carry no current in power-down, so they are minimum size. In normal operation they are off and leak from the node they clamp, which must not move the currents. The 0.13 µm NMOS has the highest threshold of the lv NMOS, and a 0.3 µm one leaks 0.24 nA at ff_hot with 0.3 V across it and 0.47 nA with 1.08 V, where a 0.5 µm one leaks ten times as much. That is under 0.01% of the current in each clamped node. The PMOS clamp is 0.5 µm long, because at ff_hot a 0.3 µm wide PMOS with vdd across it leaks 0.15 nA at that length and 1.4 nA at 0.13 µm. (Scratch device deck at tt, ss_cold and ff_hot.)

In normal operation the power-down devices moved the code currents by −0.01% at tt to −0.04% at ff_hot and the worst margin by less than 0.05 mV (dac bench, five corners, against the same netlist without them). The current moves only because the bench's 20 MΩ across the reference carries a little less once the `iref` pin sits higher.

In power-down the DAC draws 1.1 nA from vdd at tt and 19 nA at ff_hot (idd_pd_na, the worst of the eight codes). Nearly all of it is subthreshold current through the 22 output units at Vgs = 0, because the tops of the branches sit at vdd through the steering devices and MPCLAMP_SUM. That is about 0.78 nA a unit at ff_hot, and MPO adds 0.9 nA (probe of a scratch copy of the dac bench at ff_hot). The DAC sinks at most 2.0 nA from `iref` (ff_hot), which is MPREF_SW's leakage, and `vbn` stays within 5 µV of vss.

### The macro in power-down

The supply current of the whole macro in power-down was run once, for the record, in a scratch deck that includes the top level and the macro's fixture as the idle bench does. `pd` rises at 1 µs and stays high, every other pin is at its idle level with coarse state 4 and fine code 4, and the figure is the average of i(vmacro) from 20 to 30 µs of a transient. A scratch copy of the top level with a 0 V source in each block's vdd gave the split below, with the same totals. The arrays and the OTA slices are extracted, the other blocks are schematics (`signoff sim` with a scratch copy of the macro's configuration, one run per corner).

| Current (nA) | tt | ss_cold | ss_hot | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| macro, i(vmacro) | 117.6 | 9.8 | 97.0 | 1241.1 | 434.0 | 100 at tt, 1000 at every corner |
| decode, with the switch gates it drives | 60.7 | 6.3 | 10.7 | 234.5 | 373.6 | |
| bias DAC | 1.1 | 0.1 | 3.4 | 19.1 | 1.6 | |
| input OTA (one slice) | 44.5 | 0.4 | 50.3 | 344.1 | 42.7 | |
| damping OTA (one slice) | 1.6 | 0.4 | 5.5 | 52.0 | 1.7 | |
| integrator 1 (four slices) | 6.5 | 1.5 | 21.8 | 194.6 | 6.8 | |
| integrator 2 (four slices) | 1.4 | 1.0 | 2.6 | 255.3 | 1.3 | |
| each array | 0.9 | 0.01 | 1.1 | 67.4 | 2.9 | |
| follower | 0.2 | 0.02 | 0.5 | 6.5 | 0.4 | |
| T-switch | 0.0002 | 0.00002 | 0.04 | 0.05 | 0.00002 | |

The limit is missed at tt (117.6 nA) and at ff_hot (1241 nA). Three things make up most of it.

- The decode feeds the gate current of every array switch, since power-down turns them all on. The decode alone draws 2.0 nA at tt and 69 nA at ff_hot, and 60.6 and 234 nA when it drives both arrays in power-down (scratch operating point of the decode and both arrays, `top` at 0.4 V), so about 59 nA at tt and 165 nA at ff_hot is gate current of the 0.13 µm switches. At ff_cold, at 1.32 V, the decode's part reaches 374 nA. Turning the increments off instead would put vdd across every lower switch, whose leakage at ff_hot is larger still.
- The OTAs charge `bp` and `lp` after the entry. Entering power-down writes state 19, and the plates that switch on step both nodes down, so that 30 µs later they still sit at 0.31 to 0.45 V. With no tail current, an OTA whose inputs sit at vref still conducts from vdd through its PMOS load, its input devices and its degeneration resistor into the low output, so the input OTA (both inputs at 0.6 V) and the integrators carry most of the OTA current in the table. Into 230 pF of array this lasts far beyond 30 µs.
- The lift PMOS of the arrays, 38 devices of 1 µm / 0.13 µm with vdd across them, give 67 nA an array at ff_hot, and the OTA tails at Vgs = 0 leak about 13 nA a unit there (two 1 µm fingers, 0.6 V across, scratch device deck).

The same scratch deck run for 1 ms, read from 990 to 1000 µs, gave 80.7 nA at tt and 592.7 nA at ff_hot, with `bp` at 0.45 and 0.57 V and `lp` at 0.37 and 0.64 V. Then the input OTA draws 4.9 nA at tt and 27.6 nA at ff_hot, and the decode's part is unchanged. So the 30 µs figure is set by the charging of the nodes, and the part that stays is the switch gates, the lift PMOS and the OTA tails. A footer under the OTA tails or a clamp of `bp` and `lp` would sit in the OTA and the array, not in this DAC, and was not tried. The other corners meet the limits at 30 µs (9.8 nA at ss_cold, 97.0 at ss_hot, 434.0 at ff_cold).

## Design notes

- The first cut had no cascodes and a dummy switch in the base branch. In scratch runs of that netlist at the five corners, the tail unit at code 4 moved from 1.65 µA (ss_cold) to 1.92 µA (ff_cold). The NMOS mirror outputs sat at 0.45 to 0.8 V against 0.25 to 0.32 V on the reference diode, and the long-channel NMOS output conductance turned that into a current 6% low at ss_cold and 10% high at ff_cold against 1.75 µA. Cascodes fixed it.
- The next cut biased the cascode gates from an rppd of about 25 kΩ between `iref` and the mirror gates. At ff_hot the reference cascode MNREFC sat in the linear region, 94 mV below its Vdsat, and MNREF had 4 mV (dac bench, ff_hot). In that scheme the mirror's gate voltage has to cover the Vds of both the mirror and its cascode, and at ff_hot the 1 µm / 10 µm unit gave only 0.21 V against two Vdsat of about 0.13 and 0.14 V, whatever the resistor (scratch deck of that netlist, ff_hot). The stacked diodes remove that limit, because the cascode's Vgs comes on top of the mirror's instead of out of it.
- The stacked reference with the old units (1/10 µm mirror, 2/2 µm cascode, 2/10 µm PMOS) left 4 mV on MNREFC at ff_hot, where a weakly inverted diode has Vgs close to its Vdsat, and 11 mV on the output cascodes at ss_cold, where `sum` sat at 0.43 V (scratch deck with the dac bench's fixture, five corners). A 1/6 µm cascode and 6/10 µm PMOS units gave 42 mV, now limited by MNREF at ff_hot. The 1/20 µm mirror, 1/8 µm cascode and 8/10 µm PMOS units gave 64 mV (same scratch deck).
- Tail copy, attempt 1: the stacked reference without RO. The tail at code 4 was 8.5% low at ss_cold and 1.2% low at ff_hot, with 64 mV of margin (dac bench, ss_cold and ff_hot).
- Tail copy, attempt 2: RO of 0.5 µm × 10 µm in series with the diode drains. The tail was 7.6% low at ss_cold and 0.4% low at ff_hot, and MO1 kept 56 mV at ff_hot (dac bench, ss_cold and ff_hot). Kept.
- Tail copy, attempt 3: RO of 0.5 µm × 30 µm. The tail was 5.7% low at ss_cold and 1.3% high at ff_hot, but MO1 fell to 29 mV at ff_hot (dac bench, ss_cold and ff_hot). Not kept.
- The vbn unit of the DAC, the bench's tail copies and the follower's sinks went from one 2 µm finger to two 1 µm fingers, the OTA tail unit as it is drawn now. On the dac bench, before the power-down devices went in, tail_error_pct moved from −7.61 to −7.65% at ss_cold, from −4.78 to −4.91% at ss_hot, from −0.39 to −0.34% at ff_hot and from −2.31 to −2.19% at ff_cold and stayed at −4.06% at tt, i_vbn_code4 moved by 0.1% or less and the worst margin at ff_hot from 56.3 to 56.1 mV (dac bench, five corners).
- Until the redrawn OTA slice with two-finger tails is in, the drawn slice's tails are still one 2 µm finger, and they carry more than the new `vbn` diode's share. On the macro at tt the idle bench gave 54.13 µA and trim300 chose state 4, code 3 (298.09 kHz, −0.64%, Q 3.92, −0.32 dB). The same two runs with only MO1 and MO2 put back to one finger gave 51.80 µA and state 4, code 4 (297.05 kHz, −0.98%, Q 3.92, −0.31 dB), the datasheet's figures within 0.01%, so the power-down wiring changes nothing in normal mode and the OTA tails of the present slice run about 4.5% high (`signoff sim ... idle` and `trim300 --corner tt`, the second pair with a scratch netlist of the DAC).
- Power-down switch, attempt 1: an NMOS switch (4 µm / 0.5 µm, gate on `dac_on`) between `iref` and the stack. At ss_cold its Vgs was too small for 5 µA, `iref` rose to 1.05 V and the tail unit at code 4 read 37% low (scratch copy of the dac bench, five corners). A PMOS does not need the gate drive above the stack.
- Power-down switch, attempt 2: a transmission gate of the same NMOS and a 4 µm / 0.5 µm PMOS. It worked at every corner but sank 61 nA from `iref` at ff_hot when off, almost all of it the NMOS (same scratch copy). Not kept.
- Power-down switch, attempt 3: the PMOS alone, 4 µm / 0.5 µm. With its nwell on vdd it dropped 68 mV at ff_hot, with the nwell on `iref` 39 mV, and leaked 1.0 nA from `iref` when off (same scratch copy). The switch was widened to 8 µm, which drops 20 mV and leaks 2.0 nA at ff_hot. Kept.
- The first power-down loop of the dac bench read nothing, because vectors made with `let` after an `op` belong to that analysis's plot and vanish with the next one. They are now made with the others before the first analysis.
- At ff_cold the operating point needs dynamic gmin stepping at 13 of the 16 operating points, in normal mode and in power-down. It completes every time, as the run log shows.
