# bias_dac

The DAC turns the chip's 5 µA reference into the OTA bias `vbn`. An NMOS mirror takes `iref` and copies it into a base branch of 14 units and three binary branches of 1, 2 and 4 units. Their sum goes into a PMOS diode, and a 5 : 7 PMOS mirror drives the `vbn` diode. Code 0 gives 14 units and code 7 gives 21, so the span is 1.5 and the largest step (code 0 to 1) is 1/14. At code 4 (18 units) the `vbn` diode carries 3.5 µA.

The `vbn` diode is part of the interface with the OTAs and must not change. It is two unit devices in parallel, sg13_lv_nmos W = 2 µm, L = 2 µm, ng = 1, the same unit as the OTA tail sinks. At code 4 each unit carries 1.75 µA when its drain sits at `vbn`.

## Ports

| Port | Direction | Use |
|---|---|---|
| iref | input | 5 µA sunk from the chip's reference |
| fine0, fine1, fine2 | input | fine code from logic, 0 or vdd, code 0 lowest |
| vbn | output | gate and drain of the NMOS bias diode |
| vdd, vss | supply | |

## Devices

| Device | Size | Role |
|---|---|---|
| MNREF | 36 × 1 µm / 10 µm | reference mirror, 0.139 µA per unit |
| MNREFC | 36 × 2 µm / 2 µm | its cascode |
| R1 | rppd 0.5 µm × 48 µm, about 25 kΩ | cascode gate bias |
| MNBASE, MNBASEC | 14 units | base branch, straight into the PMOS diode |
| MN0/1/2, MN0C/1C/2C | 1, 2, 4 units | binary branches |
| MS0/1/2 | NMOS 1 µm / 1 µm | steer a bit into the PMOS diode when `fineK` is high |
| MD0/1/2 | PMOS 1 µm / 1 µm | steer a bit to vdd when `fineK` is low |
| MPD | 5 × 2 µm / 10 µm | PMOS diode, 2.5 µA at code 4 |
| MPO | 7 × 2 µm / 10 µm | PMOS output, 3.5 µA at code 4 |
| MO1, MO2 | 2 µm / 2 µm each | `vbn` diode |

The mirror units are 1 µm / 10 µm to keep them in moderate inversion with a small area mismatch. Long-channel NMOS here has a large output conductance even at L = 10 µm. A scratch device run at tt showed 13% more current at Vds = 0.8 V than at 0.3 V. We therefore cascode every NMOS branch. The rppd carries the full 5 µA, and its drop of about 0.13 V holds the cascode gates (`iref`) above the mirror gates (`mirror`). This leaves 0.16 to 0.19 V across each mirror device over the corners, nearly the same in the reference and in the outputs (scratch runs). The cascode units (2 µm / 2 µm) have a lower Vgs than the mirror units, which is what makes room for that.

The bits are steered rather than switched off. A bit that is not selected flows to vdd through its PMOS, so its cascode stays on and its NMOS switch sees a negative Vgs. Both steering devices are 1 µm long to keep their leakage well below the 0.139 µA unit at ff_hot. The branches always draw their full 21 units (2.9 µA), which the current budget can afford.

The PMOS mirror is not cascoded. Its units are 2 µm / 10 µm, and the PMOS output conductance is small enough that the 0.3 V between diode and output moves the current by well under 1%.

## Results

From the dac bench. `i_codeN` is the current of one OTA tail unit gated by `vbn` with its drain held at 0.2 V. `i_vbn_code4` is the current in the `vbn` diode at code 4, taken from a unit copy whose drain follows `vbn`. `idd_ua` is the supply current at code 4, including the 5 µA reference and the bench's 20 MΩ across it.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| i_code0 (µA) | 1.303 | 1.249 | 1.295 | 1.369 | 1.329 | |
| i_code1 (µA) | 1.395 | 1.338 | 1.385 | 1.463 | 1.421 | |
| i_code2 (µA) | 1.486 | 1.427 | 1.475 | 1.557 | 1.514 | |
| i_code3 (µA) | 1.577 | 1.515 | 1.566 | 1.650 | 1.606 | |
| i_code4 (µA) | 1.668 | 1.604 | 1.656 | 1.744 | 1.698 | |
| i_code5 (µA) | 1.759 | 1.693 | 1.746 | 1.837 | 1.790 | |
| i_code6 (µA) | 1.849 | 1.781 | 1.835 | 1.930 | 1.883 | |
| i_code7 (µA) | 1.940 | 1.870 | 1.925 | 2.023 | 1.975 | |
| span | 1.489 | 1.497 | 1.487 | 1.477 | 1.486 | about 1.5 to 1.6 |
| step_max_pct | 6.99 | 7.10 | 6.98 | 6.85 | 6.97 | about 7 |
| step_min_pct | 4.91 | 4.98 | 4.89 | 4.81 | 4.89 | |
| idd_ua | 11.55 | 11.50 | 11.52 | 11.59 | 11.58 | ≤ 15 |
| v_iref (V) | 0.399 | 0.461 | 0.418 | 0.319 | 0.363 | below about 0.8 |
| i_vbn_code4 (µA) | 3.555 | 3.531 | 3.540 | 3.579 | 3.573 | 3.5 |

The diode current is within 2.3% of 3.5 µA at every corner. About 0.8% of that comes from the bench's 20 MΩ, which adds to the reference.

Note that a tail unit with its drain at 0.2 V carries 2.5 to 9% less than half the diode current (1.60 to 1.74 µA at code 4), because `vbn` sits at 0.25 to 0.37 V (scratch runs) and the 2 µm / 2 µm unit has the same large output conductance. The loss is largest at ss_cold, where `vbn` is highest. The OTAs see this current, not 1.75 µA.

The step and span set a narrow window for the OTA's sensitivity S = d ln Gm / d ln I. A Gm span of at least 1.16 needs S ≥ 0.38 with the smallest span here (1.477 at ff_hot). A Gm step of at most 2.8% needs S ≤ 0.40 with the largest step (7.1% at ss_cold). The fine-over-coarse row itself only needs the Gm span to exceed one coarse step (1.134 at most), which holds down to S = 0.32.

Ten mismatch draws at tt (scratch runs with the kit's mismatch libraries, seeds 1 to 10) gave spans of 1.475 to 1.496, largest steps of 6.90 to 7.22% and diode currents of 3.42 to 3.79 µA at code 4.

## Design notes

- The first cut had no cascodes and a dummy switch in the base branch. In scratch runs of that netlist at the five corners, the tail unit at code 4 moved from 1.65 µA (ss_cold) to 1.92 µA (ff_cold). The NMOS mirror outputs sat at 0.45 to 0.8 V against 0.25 to 0.32 V on the reference diode, and the long-channel NMOS output conductance turned that into a current 6% low at ss_cold and 10% high at ff_cold against 1.75 µA. The rppd-biased cascodes fixed it, and the diode current now stays within 3.53 to 3.58 µA over the corners (dac bench).
- At ff_cold the operating point needs dynamic gmin stepping at seven of the eight codes. It completes every time, as the run log shows.
