# bias_dac

The DAC turns the chip's 5 µA reference into the OTA bias `vbn`. The reference current runs down a stack of two diodes, a cascode unit on top of a mirror unit, 38 units of each. An NMOS mirror copies it into a base branch of 15 units and three binary branches of 1, 2 and 4 units. Their sum goes into a PMOS diode, and a 5 : 7 PMOS mirror drives the `vbn` diode. Code 0 gives 15 units and code 7 gives 22, so the span is 22/15 = 1.47 and the largest step (code 0 to 1) is 1/15. At code 4 (19 units, 2.5 µA) the `vbn` diode carries 3.5 µA.

The `vbn` diode is part of the interface with the OTAs and the follower and must not change. It is two unit devices in parallel, sg13_lv_nmos W = 2 µm, L = 2 µm, ng = 1, the same unit as the OTA tail sinks and the follower's sinks. At code 4 each unit carries 1.75 µA.

## Ports

| Port | Direction | Use |
|---|---|---|
| iref | input | 5 µA sunk from the chip's reference |
| fine0, fine1, fine2 | input | fine code from logic, 0 or vdd, code 0 lowest |
| vbn | output | gate of the NMOS bias diode |
| vdd, vss | supply | |

## Devices

| Device | Size | Role |
|---|---|---|
| MNREFC | 38 × 1 µm / 8 µm | reference cascode, diode-connected on `iref` |
| MNREF | 38 × 1 µm / 20 µm | reference mirror diode, 0.132 µA per unit |
| MNBASEC, MNBASE | 15 units each | base branch, straight into the PMOS diode |
| MN0/1/2C, MN0/1/2 | 1, 2, 4 units each | binary branches |
| MS0/1/2 | NMOS 1 µm / 1 µm | steer a bit into the PMOS diode when `fineK` is high |
| MD0/1/2 | PMOS 1 µm / 1 µm | steer a bit to vdd when `fineK` is low |
| MPD | 5 × 8 µm / 10 µm | PMOS diode, 2.5 µA at code 4 |
| MPO | 7 × 8 µm / 10 µm | PMOS output, 3.5 µA at code 4 |
| RO | rppd 0.5 µm × 10 µm, about 5.2 kΩ | drops 17 to 20 mV at code 4 between `vbn` and the diode drains |
| MO1, MO2 | 2 µm / 2 µm each | `vbn` diode |

Every NMOS branch is cascoded, because long-channel lv NMOS has a large output conductance even at L = 10 µm (13% more current at Vds = 0.8 V than at 0.3 V in a scratch device run at tt). The cascode gates sit on `iref`, the top of the reference stack. A cascode unit carries the same current density in the reference and in every output, so each output mirror unit sits at the reference diode's own Vds, which is its Vgs (0.25 V at ff_hot to 0.35 V at ss_cold, scratch deck of the cell netlist at code 4). The mirror units are long (1 µm / 20 µm) so that this Vgs exceeds Vdsat by at least 63 mV even at ff_hot, and the cascode units (1 µm / 8 µm) are in moderate inversion so that the top diode keeps its own margin there. `iref` sits at 0.47 to 0.70 V (dac bench).

The outputs need their cascode drains well above the mirror Vgs, which the PMOS diode sets. Its units are 8 µm / 10 µm, so `sum` stays at 0.56 V or more at ss_cold (same scratch deck, all codes).

The bits are steered rather than switched off. A bit that is not selected flows to vdd through its PMOS, so its cascode stays on and its NMOS switch sees a negative Vgs. Both steering devices are 1 µm long to keep their leakage well below the 0.132 µA unit at ff_hot. The branches always draw their full 22 units (2.9 µA), which the current budget can afford.

The PMOS mirror is not cascoded. Its units are 8 µm / 10 µm, and the PMOS output conductance is small enough that the 0.2 to 0.6 V between diode and output adds only 1 to 2% to the current (i_vbn_code4 below).

## Saturation margins

The dac bench reads Vds − Vdsat (PSP's vdss) of every device that must be saturated, at all eight codes, and prints the worst. The steering switches are left out, because a switch that is on sits in the linear region. Every other device keeps 56 mV or more at every corner (dac bench, five corners). The worst is MO1 at ff_hot, where the `vbn` diode sits at 0.23 V at code 0 and RO takes about 13 mV from it.

## Weights

The DAC keeps three bits in binary weights on a base, so the current steps are equal and the Gm steps shrink from code 0 to code 7. The base sets both the span and the first step, and the two budgets pull it in opposite directions: the Gm span (code 7 over code 0) must stay at 1.16 or more at every corner, and every Gm step at 2.8% or less. S is lowest at ss_cold (0.40) and highest at ff_hot (0.44), and it is higher still at code 0, where the current is lowest, so the span binds at ss_cold and the first step at ff_hot. The ota bench gave, with the reference otherwise unchanged (ota bench, five corners, RD 154.4 µm):

| Base | Current span | Gm span, lowest | Gm step, largest |
|---|---|---|---|
| 14 (first cut) | 21/14 | 1.174 (ss_cold) | 3.05% (ff_hot) |
| 15 | 22/15 | 1.164 (ss_cold) | 2.86% (ff_hot) |
| 16 | 23/16 | 1.155 (ss_cold) | 2.68% (ff_hot) |

The base of 14 was measured with the first cut's reference, the other two with the stacked one. The base is 15. With RD at its final value it keeps the span budget with 0.3% to spare (1.163 at ss_cold) and brings the first step from 3.05% to 2.84% at ff_hot, against 2.8% (ota bench, ss_cold and ff_hot). Scaled to the lowest S found at the crossings (0.368 against 0.391 at ss_cold, design review, review of the first cut), the span is still about 1.7% above one coarse step (1.134). A base of 16 would meet the step budget but leave the span at 1.155, only about 1% above a coarse step at those crossings, and array ratio errors need that room. No base meets both, so the step stays listed as unmet. Because the trim search also takes the closest code of the neighbouring states, whose fine ranges overlap, the trimmed error is set by the largest gap in the merged set of codes, and a model of that set gives a worst error of 1.06 to 1.25% for a base of 15 (scratch script over S of 0.37 to 0.41 and coarse steps of 1.12 to 1.14).

## Results

From the dac bench. `i_codeN` is the current of one OTA tail unit gated by `vbn` with its drain held at 0.2 V. `i_vbn_code4` is the current in the `vbn` diode at code 4, taken from a unit copy whose drain follows `vbn`. `tail_error_pct` is i_code4 against its share of the reference, 5 µA × 19/38 × 7/5 / 2 = 1.75 µA. `idd_ua` is the supply current at code 4, including the 5 µA reference and the bench's 20 MΩ across it.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| i_code0 (µA) | 1.329 | 1.276 | 1.320 | 1.387 | 1.355 | |
| i_code1 (µA) | 1.417 | 1.361 | 1.407 | 1.476 | 1.444 | |
| i_code2 (µA) | 1.504 | 1.446 | 1.493 | 1.565 | 1.532 | |
| i_code3 (µA) | 1.592 | 1.532 | 1.580 | 1.654 | 1.621 | |
| i_code4 (µA) | 1.679 | 1.617 | 1.666 | 1.743 | 1.710 | |
| i_code5 (µA) | 1.766 | 1.702 | 1.753 | 1.832 | 1.798 | |
| i_code6 (µA) | 1.854 | 1.788 | 1.839 | 1.921 | 1.887 | |
| i_code7 (µA) | 1.941 | 1.873 | 1.925 | 2.009 | 1.975 | |
| span | 1.460 | 1.468 | 1.458 | 1.449 | 1.458 | 22/15 |
| step_max_pct | 6.58 | 6.67 | 6.56 | 6.44 | 6.55 | |
| step_min_pct | 4.71 | 4.78 | 4.69 | 4.61 | 4.69 | |
| tail_error_pct | −4.06 | −7.61 | −4.78 | −0.39 | −2.31 | a few percent |
| idd_ua | 11.49 | 11.45 | 11.46 | 11.49 | 11.52 | ≤ 15 |
| v_iref (V) | 0.603 | 0.704 | 0.621 | 0.470 | 0.554 | below about 0.8 |
| i_vbn_code4 (µA) | 3.579 | 3.559 | 3.563 | 3.577 | 3.597 | 3.5 |
| margin_mv | 147 | 83 | 112 | 56 | 136 | ≥ 50 |
| worst device | MNREF, code 7 | MN2C, code 7 | MN2C, code 7 | MO1, code 0 | MO1, code 0 | |

The diode current is within 2.8% of 3.5 µA at every corner. About 0.6% of that comes from the bench's 20 MΩ, which adds to the reference, and the rest from the PMOS mirror.

The tail unit with its drain at 0.2 V carries 0.4 to 7.6% less than its share. The loss comes from the `vbn` diode, whose drain sits just below `vbn`, at 0.23 V at ff_hot and 0.35 V at ss_cold at code 4, while an OTA tail sits at vref less the input pair's Vgs, about 0.31 V at ff_hot and 0.20 V at ss_cold (headroom table in `doc/notes/ota.md`). The gap changes sign between the two corners, and the 2 µm / 2 µm unit turns it into about 6% per 0.1 V (tail at 0.2 and 0.3 V, scratch deck, tt). A fixed drop in the diode's drain helps ss_cold only as far as the diode's own margin at ff_hot allows (design notes), so this budget stays unmet at ss_cold and ss_hot. The OTAs see this current, and the trim takes up the Gm that it costs.

Mismatch was not run on this DAC. The first cut's scratch mismatch runs do not apply to it.

## Design notes

- The first cut had no cascodes and a dummy switch in the base branch. In scratch runs of that netlist at the five corners, the tail unit at code 4 moved from 1.65 µA (ss_cold) to 1.92 µA (ff_cold). The NMOS mirror outputs sat at 0.45 to 0.8 V against 0.25 to 0.32 V on the reference diode, and the long-channel NMOS output conductance turned that into a current 6% low at ss_cold and 10% high at ff_cold against 1.75 µA. Cascodes fixed it.
- The next cut biased the cascode gates from an rppd of about 25 kΩ between `iref` and the mirror gates. At ff_hot the reference cascode MNREFC sat in the linear region, 94 mV below its Vdsat, and MNREF had 4 mV (dac bench, ff_hot). In that scheme the mirror's gate voltage has to cover the Vds of both the mirror and its cascode, and at ff_hot the 1 µm / 10 µm unit gave only 0.21 V against two Vdsat of about 0.13 and 0.14 V, whatever the resistor (scratch deck of that netlist, ff_hot). The stacked diodes remove that limit, because the cascode's Vgs comes on top of the mirror's instead of out of it.
- The stacked reference with the old units (1/10 µm mirror, 2/2 µm cascode, 2/10 µm PMOS) left 4 mV on MNREFC at ff_hot, where a weakly inverted diode has Vgs close to its Vdsat, and 11 mV on the output cascodes at ss_cold, where `sum` sat at 0.43 V (scratch deck with the dac bench's fixture, five corners). A 1/6 µm cascode and 6/10 µm PMOS units gave 42 mV, now limited by MNREF at ff_hot. The 1/20 µm mirror, 1/8 µm cascode and 8/10 µm PMOS units gave 64 mV (same scratch deck).
- Tail copy, attempt 1: the stacked reference without RO. The tail at code 4 was 8.5% low at ss_cold and 1.2% low at ff_hot, with 64 mV of margin (dac bench, ss_cold and ff_hot).
- Tail copy, attempt 2: RO of 0.5 µm × 10 µm in series with the diode drains. The tail was 7.6% low at ss_cold and 0.4% low at ff_hot, and MO1 kept 56 mV at ff_hot (dac bench, ss_cold and ff_hot). Kept.
- Tail copy, attempt 3: RO of 0.5 µm × 30 µm. The tail was 5.7% low at ss_cold and 1.3% high at ff_hot, but MO1 fell to 29 mV at ff_hot (dac bench, ss_cold and ff_hot). Not kept.
- At ff_cold the operating point needs dynamic gmin stepping at five of the eight codes. It completes every time, as the run log shows.
