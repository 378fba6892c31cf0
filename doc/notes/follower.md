# follower

The test follower buffers the bandpass node (`vout`, port `in`) onto the bus line `atb_out` (port `out`). It is a two-stage Miller amplifier connected as a unity-gain follower. The second stage drives an internal node `int`, the output switch connects `int` to `out`, and the feedback input is taken from `out`. The switch resistance therefore costs no gain at low frequency, and in the loop it only adds a pole with the 20 pF bus.

The first stage is an NMOS pair (MNIN on `in`, MNFB on `out`) in a current-mirror OTA. PMOS mirrors MPA/MPC and MPB/MPN1 fold both drain currents up, and the NMOS mirror MNC/MNN1 brings the output `n1` down to an NMOS gate voltage. That lets `n1` drive the NMOS second stage MN2 directly, against the PMOS source MP2. CC (cmim) with RZ (rppd) in series is the Miller compensation from `n1` to `int`. RZ puts a left-half-plane zero near 10 MHz, which offsets most of the output pole.

The bias comes from `vbn` through MNBIAS_PASS onto the local gate line `nb`. Five copies of the DAC unit (2 µm / 2 µm as two 1 µm fingers, the OTA tail sink as drawn) sit on `nb`. Three form the tail (5.25 µA at the DAC's code 4) and two feed the PMOS diode MPBIAS (3.5 µA), which MP2 copies 36 times (about 115 µA). When on, the follower loads `vbn` with five unit gates only.

## Off state

With `on` low the follower draws almost no supply current and its output is open. MNBIAS_PASS opens and MNBIAS_OFF pulls `nb` to vss. The PMOS gates (`first_a`, `first_b`, `pb`) go to vdd, and the NMOS gates `first_c` and `n1` go to vss. MNSW and MPSW open.

Pulling gates is not enough here, because the long-channel NMOS leaks a lot at ff_hot. In a scratch run at ff_hot one 2 µm / 2 µm unit passed 12.8 nA at Vgs = 0 and 0.6 V, and 0.13 µm NMOS passed about 1.6 nA per µm at 1.08 V. The PMOS at L = 0.5 µm passed about 0.16 nA per square. So every path from vdd to vss must cross an off PMOS with few squares or an off short-channel NMOS.

- MNTAIL_CUT (0.3 µm / 0.13 µm) sits between the tail and its sinks. Without it, the pull-ups on `first_a` and `first_b` feed MNIN and MNFB, whose gates stay at 0.6 V, and the three tail units leak into vss.
- MNBIAS_CUT does the same for MPBIAS and its two units.
- MNFOOT (20 µm / 0.13 µm, full gate drive, 5 mV drop when on) sits under MN2. When off it stops MN2 pulling `int` down, so MNSW sees no voltage and the bus keeps its level.
- MP2 (36 squares) is then the largest leak, about 4.6 nA at ff_hot in a scratch run.

The input gate draws nothing from `in` when off. The tail floats up to about 0.69 V (scratch run at ff_hot) and MNIN sits below threshold.

## Ports

| Port | Direction | Use |
|---|---|---|
| in | input | bandpass node `vout`, at vref |
| out | output | bus line `atb_out`, 20 pF |
| on, on_b | input | enable and its complement from logic, 0 or vdd |
| vbn | input | bias gate from the DAC |
| vdd, vss | supply | |

## Devices

| Device | Size | Role |
|---|---|---|
| MNIN, MNFB | 4 µm / 1 µm | input pair, weak inversion, gm 53 µS at 2.6 µA (tt) |
| MPA, MPB, MPC, MPN1 | 2 µm / 1 µm | PMOS mirrors |
| MNC, MNN1 | 1 µm / 0.5 µm | NMOS mirror |
| MNTAIL1 to 3, MNBIAS1, 2 | 2 µm / 2 µm each, two 1 µm fingers | DAC unit copies |
| MPBIAS | 0.5 µm / 0.5 µm | PMOS diode, 3.5 µA |
| MP2 | 18 µm / 0.5 µm, ng = 6 | second stage source, 36 squares |
| MN2 | 48 µm / 0.5 µm, ng = 4 | second stage, gm 1.6 mS (ss_hot) to 2.0 mS (tt) |
| CC | cmim 21 µm × 21 µm | Miller capacitor, about 0.7 pF |
| RZ | rppd 0.5 µm × 20 µm | zero resistor, about 10 kΩ |
| MNSW | 40 µm / 0.5 µm, ng = 4 | output switch NMOS |
| MPSW | 20 µm / 0.3 µm, ng = 2 | output switch PMOS |
| MNTAIL_CUT, MNBIAS_CUT | 0.3 µm / 0.13 µm | off-state leakage cuts |
| MNFOOT | 20 µm / 0.13 µm, ng = 4 | off-state cut under MN2 |
| MNBIAS_PASS, MNBIAS_OFF | 0.3 µm / 0.13 µm | bias gate line switch |
| MPA_OFF, MPB_OFF, MPBIAS_OFF | 0.5 µm / 0.5 µm | PMOS gates to vdd when off |
| MNC_OFF, MNN1_OFF | 0.3 µm / 0.13 µm | NMOS gates to vss when off |

## Results

The follower bench takes `vbn` from a bias_dac of its own for each copy, at fine code 4 with the chip's 5 µA, as in the macro (the DAC then gives the follower 3.5 µA on its two diode units). At tt this bench gave ugb_mhz = 8.68, ron_ohm = 120 and idd_on_ua = 136.0 (follower bench, tt, after the change from the earlier bench diode). It drives `in` from 10 kΩ and loads `out` with 20 pF. `ugb_mhz` is the loop gain's unity-gain frequency and `ron_ohm` the switch resistance at 0.6 V. `idd_on_ua` and `idd_off_na` come from a transient (on, then off with a 200 ps edge). `bus_leak_off_na` is the current that flows from a 10 kΩ bus driver at vref into `out` when off. `iso_in_to_out_db` has `out` loaded by 20 pF and the 10 kΩ bus driver, and `iso_out_to_in_db` has `in` held by a 10 kΩ source. Both are at 300 kHz with the follower off, and the bench prints both under `iso_db`.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Target |
|---|---|---|---|---|---|---|
| gain_db_300k | -0.027 | -0.024 | -0.033 | -0.034 | -0.024 | ≥ -0.2 |
| ugb_mhz | 8.57 | 7.59 | 6.08 | 7.61 | 10.81 | ≥ 5 |
| ron_ohm | 120 | 325 | 297 | 166 | 66 | ≤ 400 at ss_cold |
| idd_on_ua | 133.7 | 122.1 | 125.8 | 129.6 | 140.5 | ≤ 200 at ss_hot |
| idd_off_na | 0.17 | 0.02 | 0.63 | 6.55 | 0.37 | < 10 at ff_hot |
| out_dc_v | 0.598 | 0.598 | 0.597 | 0.597 | 0.598 | 0.55 to 0.65 |
| bus_leak_off_na | 0.00 | 0.00 | -0.05 | 9.35 | -0.01 | |
| iso_in_to_out_db | 100.4 | 101.1 | 101.3 | 97.8 | 99.6 | > 40 |
| iso_out_to_in_db | 99.9 | 100.5 | 100.7 | 97.3 | 99.0 | > 40 |

The DC loop gain is 51 to 56 dB (scratch runs). With the bench diode at 4.06 µA, the DAC's code 7, the follower bench gave idd_on_ua = 143.4 at ss_hot and 160.1 at ff_cold (scratch runs).

### Stability

The stability bench biases the follower the way the macro does. A bias_dac takes 5 µA from vdd with 20 MΩ across it, as in the macro's fixture, and its fine pins are driven from 0 or vdd through 1 kΩ. Its `vbn` carries the top level's 40 fF wire estimate and the filter's four OTAs, two ota_quarter and two ota_integrator, so the follower sees the DAC's output loaded by every tail sink's gate. Each OTA is wired like the damping OTA (`inp` at vref, `inn` and `out` joined), so its output settles at vref and its tails sit at their own operating point. The bench runs fine codes 0 and 7, where the follower's bias is lowest and highest, and prints the lower of the two as `phase_margin_deg`, `ugb_mhz` and `gain_margin_db`, and each code's own figures with `_code0` or `_code7`.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Target |
|---|---|---|---|---|---|---|
| phase_margin_deg | 63.4 | 62.6 | 62.8 | 56.9 | 60.5 | ≥ 45 |
| phase_margin_deg_code0 | 63.4 | 62.6 | 62.8 | 56.9 | 60.5 | |
| phase_margin_deg_code7 | 64.7 | 63.4 | 63.5 | 57.6 | 61.9 | |
| ugb_mhz | 7.42 | 6.58 | 5.28 | 6.64 | 9.39 | ≥ 5 |
| ugb_mhz_code0 | 7.42 | 6.58 | 5.28 | 6.64 | 9.39 | |
| ugb_mhz_code7 | 9.58 | 8.41 | 6.74 | 8.43 | 12.11 | |
| gain_margin_db | 27.1 | 29.0 | 30.7 | 29.9 | 25.3 | |
| gain_margin_db_code0 | 29.4 | 31.1 | 33.0 | 32.0 | 27.7 | |
| gain_margin_db_code7 | 27.1 | 29.0 | 30.7 | 29.9 | 25.3 | |

These come from `signoff sim signoff/wesbiq.toml stability --corner CORNER --samples 0 -j 1`, run once at each corner. Code 0 has the lower phase margin and UGB at every corner, and code 7 the lower gain margin. The worst phase margin, 56.9 degrees at ff_hot, is 0.4 degrees below what the bench gave with its earlier bias of a 3.5 µA source and two diode units (57.3 degrees), and the lowest UGB, 5.28 MHz at ss_hot, is the code-0 figure that the bench's diode at 2.73 µA had approximated in scratch runs (5.19 MHz). Over the input range of 0.55 to 0.65 V the phase margin stayed between 56.5 and 65.8 degrees at ss_cold, ss_hot and ff_hot (scratch runs of the earlier, diode-biased stability bench).

ngspice warns of a singular matrix at `xdut.comp` in the operating point at code 0 at tt and recovers by gmin stepping (stability bench, tt).

## How the loop gain is measured

MNFB's gate is wired to `out` inside the cell, so the bench cannot open the loop with an inductor and capacitor or insert a Middlebrook probe. For a unity-feedback loop the closed-loop response H from `in` to `out` gives the loop gain as T = H / (1 − H), and the stability bench uses that. It is exact only if both inputs reach `n1` with the same transconductance. The path from MNIN crosses one mirror more than the path from MNFB, so we checked it against a scratch copy of the cell with MNFB's gate brought out to a pin and the loop broken with 1 GH and 1 F. That copy gave phase margins of 63.8, 62.7, 62.9, 57.0 and 60.9 degrees at tt, ss_cold, ss_hot, ff_hot and ff_cold, which is 0.3 to 0.5 degrees below the stability bench, both biased then from the diode at 3.5 µA. The UGB agreed within 0.1%.

## Design notes

**A PMOS second stage cannot meet gm and off current together.** The obvious form (NMOS pair, PMOS mirror, PMOS common-source second stage) needs the PMOS for gm. In a scratch run at tt a diode-connected PMOS of W/L = 100 (L = 0.5 µm) at 120 µA had gm = 1.05 mS with Vsg = 0.76 V, and at about 0.16 nA per square at ff_hot those 100 squares alone would leak 16 nA. The NMOS in weak inversion gives more gm per µA, so the second stage is MN2, and the current-mirror first stage sets `n1` at an NMOS gate voltage.

**The first compensation left too little UGB.** With CC at 29 µm × 29 µm, no RZ and MN2 at 32 µm and 75 µA, a scratch loop-gain run gave 3.6 MHz UGB and 57 degrees of phase margin at ss_hot. By hand, the output pole (1/gm of MN2 plus the switch, against 20 pF) sat near 6.5 MHz. We widened MN2 to 48 µm at about 115 µA, added RZ for a zero near 10 MHz and cut CC to 21 µm, which gives the figures above.

**The off output switch leaked from the bus.** Before MNFOOT was added, a scratch off-state run at ff_hot (an earlier sizing, bus held at vref through 10 kΩ) showed 194 nA flowing from the bus into `out`. MN2, with its gate at vss, pulled `int` to about 40 mV, and MNSW then conducted at Vgs near 0. MNFOOT cuts MN2 off, `int` stays up, and the follower bench now gives 9.35 nA at ff_hot. MNFOOT cost about 1 degree of phase margin and a little UGB, which is why CC went from 22 µm to 21 µm.

**Turn-on glitch.** When the follower turns on, `int` starts near vss and joins the bus through the switch. In a scratch transient with a 1 MΩ bus keeper, `out` dipped to 0.45 V at ff_hot and was back within 1 mV of its final value 0.5 µs after the enable edge.

The unit went from one 2 µm finger to two 1 µm fingers when the OTA slice's tail sinks were drawn in A B B A, so that the DAC's `vbn` diode, the OTA tails and these copies stay one device. With the new unit the follower bench at tt gave 135.4 µA on, 8.67 MHz and 120 Ω (follower bench, tt); the other corners and the stability bench's tables above were not rerun for the follower alone, and the stability row's worst phase margin in the CI run of the results table was 56.85 degrees at ff_hot.
