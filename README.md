# Wesbiq

Wesbiq is a trimmable gm-C bandpass biquad, a hard macro for the receive channel of a wearable bio-impedance chip on IHP SG13G2 with the 1.2 V sg13_lv devices. It works from 1.08 to 1.32 V and 0 to 85 C. The tester trims its centre frequency f0 to 100 kHz or 300 kHz within 2% with a log-spaced capacitor array (coarse, 20 states at 1.13 per state) and a bias DAC (fine, 3 bits). Q = 4 and 0 dB gain at f0 are set by ratios and never trimmed.

This is the first cut of the whole circuit: every block is transistors, the control logic is synthesised to the kit's cells and simulated at transistor level in every macro run, and the figures below are taken on schematics. Nothing is drawn yet.

## Block diagram

```
  vin ──[ota_quarter: input, +]──┐
                                 ▼
            ┌────────────────── bp ───────────┬──────────── vout (1 pF)
            │   [ota_quarter: damping, −bp]   │
            │   [cap_array C1 to vss]         ├──[follower, switch in loop]── atb_out (20 pF)
            │                                 │
  lp ──[ota_integrator 1, −lp]──▶ bp          │
  bp ──[ota_integrator 2, +bp]──▶ lp ──[cap_array C2 to vss]
  vin ──[tgate: T-switch, midpoint to vref when off]── atb_in (20 pF)

  iref ──[bias_dac]── vbn to all four OTAs and the follower    fine[2:0] ─▶ bias_dac
  coarse[4:0], atb_in_en, atb_out_en ──[wesbiq_ctrl]── sw[19:1], switch enables
```

With G1 = G2 = G, C1 = C2 = C and Gin = Gq = G/4, the loop gives f0 = G/(2πC), Q = sqrt(G1 G2 C1/C2)/Gq = 4 and H(f0) = Gin/Gq = 1.

## Results

Every figure is from the schematic netlists (no layout yet) with estimated wire loads, measured by the project's benches through `signoff sim signoff/wesbiq.toml BENCH --corner CORNER`, run at each of the five locked corners on the commit that added this table. The worst corner is given. Mismatch rows are 10 fixed-seed samples at tt.

| Row | Limit | Worst value | At | Bench | Status |
|---|---|---|---|---|---|
| f0 after trim to 100 kHz | ±2 % | −1.08 % | ss_cold | trim | met |
| f0 after trim to 300 kHz | ±2 % | +1.42 % | ss_hot | trim | met |
| f0 after trim to 300 kHz, mismatch | ±2 % | −1.42 % | tt, sample 6 | trim | met |
| highest f0 of the range (state 0, code 7) | ≥ 300 kHz | 390.5 kHz | ss_hot | trim | met |
| lowest f0 of the range (state 19, code 0) | ≤ 100 kHz | 54.9 kHz | ff_cold | trim | met |
| fine range over one coarse step | ≥ 1.0 | 1.33 | ss_cold | trim | met |
| Q at the 100 kHz trim | 3.2 to 4.8 | 3.87 | ff_hot | trim | met |
| Q at the 300 kHz trim | 3.2 to 4.8 | 3.93 | ss_cold | trim | met |
| Q at the 300 kHz trim, mismatch | 3.2 to 4.8 | 3.90 to 4.14 | tt | trim | met |
| gain at f0, 100 kHz trim | ±1 dB | −0.33 dB | ff_hot | trim | met |
| gain at f0, 300 kHz trim | ±1 dB | −0.31 dB | ss_cold | trim | met |
| gain at f0, 300 kHz trim, mismatch | ±1 dB | −0.30 dB | tt, sample 5 | trim | met |
| output noise, 10 kHz to 3 MHz, 300 kHz trim | ≤ 100 µVrms | 88.5 µVrms | ss_hot | noise | met |
| the same, stretch | ≤ 70 µVrms | 88.5 µVrms | ss_hot | noise | missed (gates nothing) |
| THD at 100 mVpp, 300 kHz trim | ≤ −40 dB | −52.2 dB | ss_cold | thd | met, stretch (−46 dB) met too |
| test-mode output loss at 300 kHz into 20 pF | ≤ 0.5 dB | 0.034 dB | ff_hot | testbus | met |
| isolation, bus to filter, bus at vss, vref and vdd | ≥ 40 dB | 69.9 dB | ff_hot | testbus | met |
| isolation, filter to bus | ≥ 40 dB | 88.2 dB | ff_hot | testbus | met |
| follower phase margin into 20 pF | ≥ 45° | 57.3° | ff_hot | stability | met |
| supply current, normal mode, fine code 7 | ≤ 100 µA | 52.0 µA (iref included) | tt | idle | met |
| transient gain at the trimmed f0, whole circuit | ±1 dB | −0.33 dB (tt: −0.14 dB) | ss_cold | function | met |
| model against transistors, f0 | ±3 % | | | model | not built |
| control logic bench and flow | | | | logic, flow | not built |

The typical corner gives, after trim to 300 kHz: coarse state 3, fine code 0, f0 = 298.9 kHz, Q = 4.01, gain −0.12 dB (`make trim`). After trim to 100 kHz: state 13, code 4, f0 = 100.6 kHz, Q = 3.90, gain −0.26 dB (trim bench, tt).

## Sign-off

The project needs the `signoff` command (installed on the project's machines) and runs it whole in CI as `signoff run signoff/wesbiq.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. While parts are still missing the verdict is SIGNOFF OPEN at best, and every row or part not met or not built stands in `signoff/pending` with its reason. CI prints that list.

## Using it

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells and synthesises the control logic to sg13g2 cells and a SPICE netlist, all under `build/` |
| `make trim` | the main job: trims the macro at the typical corner to 300 kHz and prints the codes, f0, Q and gain |
| `make test` | the Python tests of the trim search and the measurements |
| `make signoff` | the whole sign-off run over every corner (several minutes) |
| `make blocks` | every block bench once at the typical corner |
| `signoff sim signoff/wesbiq.toml BENCH --corner CORNER` | one bench at one corner |

Tools: xschem, ngspice (with the kit's OSDI models), Yosys with `read_slang`, Python 3 with NumPy and pytest, and the ihp-sg13g2 kit under `PDK_ROOT`. `.ci/run` installs the Python packages and checks that the rest is there.

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vin | input | filter input at vref, from a source of up to 10 kΩ |
| vout | output | bandpass output at vref, loaded by the next stage (1 pF) |
| vref | input | signal reference, 0.60 V from a low-impedance reference |
| iref | input | 5 µA sunk by the macro from the chip's reference |
| coarse[4:0] | input | coarse state 0 to 19; 20 to 31 act as 19 |
| fine[2:0] | input | fine Gm code, 0 lowest |
| atb_in_en, atb_out_en | input | test mode: vin onto atb_in, vout onto atb_out |
| atb_in, atb_out | analog | test bus lines, 20 pF each |

The SPICE subcircuit `wesbiq` (in `cells/wesbiq.spice`) takes the buses bit by bit, as `coarse0` to `coarse4` and `fine0` to `fine2`.

## Design notes

### Trim

The search is Python (`wesbiq/trim.py`). The coarse pass holds fine code 0 and bisects for the state M with f0(M, 0) ≤ target < f0(M − 1, 0), because f0 falls with M. The fine pass bisects the code, then compares the codes either side of the target and state M − 1 at code 0, and keeps the closest. Each measurement is an AC sweep of the whole macro (10 kHz to 3 MHz, 400 points a decade). f0 is the peak of |H| (a parabola through the three points around it, in log frequency), Q comes from the −3 dB width with the sign of the phase slope at f0, so an unstable pole pair reads negative, and the gain is |H| at f0. All the sweeps of a search run in one ngspice session, so a mismatch sample holds through the search and the runs after it. A measurement that is missing, garbled or outside the sweep stops the search with an error, and never becomes a code. A trim to one target takes about 8 sweeps.

### OTA

The integrator OTA is a source-degenerated NMOS pair with split tail sinks, rppd degeneration (x = gm R/2 = 0.54) and a PMOS mirror load. The quarter OTA is exactly one slice of it, and the integrator is four repeated slices, so Gm/4, the DC gain and the excess phase match by construction. Two things were added to reach the gain and phase budgets at 1.08 V. Each input and mirror device is a stacked pair on one gate, because the lv NMOS has an intrinsic gain of only 25 to 45 even at L = 4 to 8 µm and the plain pair gave A = 25. A cmim across the degeneration resistor gives a phase lead that cancels most of the mirror pole's lag at 300 kHz. Details are in `doc/notes/ota.md`.

OTA bench (`signoff sim signoff/wesbiq.toml ota --corner CORNER`, integrator / quarter where they differ):

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Budget |
|---|---|---|---|---|---|---|
| Gm (µS) | 70.07 / 17.52 | 68.78 / 17.19 | 59.63 / 14.91 | 67.36 / 16.84 | 78.57 / 19.64 | 70 / 17.5 at tt |
| DC gain A | 377 | 394 | 280 | 202 | 432 | ≥ 200 |
| excess phase at 300 kHz (mrad) | 1.02 / 1.14 | −2.07 / −1.94 | 1.52 / 1.69 | 5.11 / 5.22 | 2.05 / 2.14 | ≤ 6 |
| current sensitivity S | 0.400 | 0.391 | 0.396 | 0.411 | 0.397 | about 0.4 |
| input capacitance (fF) | 285 / 71 | 284 / 71 | 302 / 76 | 301 / 75 | 283 / 71 | ≤ 600 per device |
| output capacitance (fF) | 184 / 49 | 189 / 51 | 191 / 51 | 192 / 51 | 179 / 47 | |
| HD3 at 50 mV peak (%) | 0.21 | 0.23 | 0.25 | 0.22 | 0.25 | < 0.4 |
| noise factor F | 4.82 / 4.81 | 4.92 / 4.91 | 4.80 / 4.79 | 4.71 / 4.70 | 4.80 / 4.79 | about 4.5 |
| supply current (µA) | 13.6 / 3.40 | 12.8 / 3.19 | 13.4 / 3.35 | 14.5 / 3.63 | 14.0 / 3.51 | ≤ 18 / 4.5 at tt |

Every column is a run of the OTA bench on the committed cells at that corner. At ff_hot with the output 50 mV below vref the DC gain falls to 88, because the upper input device leaves saturation there. The THD row still holds at ff_hot.

### Capacitor array and DAC

Each array is C0 (43 units) plus 19 increments of 6 to 55 units of one 18 × 18 µm cmim (0.489 pF), 468 units and 0.152 mm² of cmim per array. Each increment sits behind a series pair of NMOS switches, sized at 1 µm a unit, whose midpoint a small PMOS lifts to vdd when off, so the shunt conductance on its node stays at or below 0.09 µS at ff_hot in the states of the 300 kHz trim (array bench, ff_hot). The array therefore has a vdd pin, which the plan's pin list did not show. The bias DAC mirrors iref into a base of 14 units plus binary parts of 1, 2 and 4, a current span of 1.49 with steps of 4.9 to 7.0%, and cascoded mirrors hold a tail unit between 1.60 and 1.74 µA at code 4 over the corners (dac bench). Details are in `doc/notes/cap_array.md` and `doc/notes/bias_dac.md`.

### Test path

The input switch is a T-switch: two transmission gates in series whose midpoint is tied to vref when off. A single gate gave 37.3 dB of isolation at ff_hot with the bus at vss (scratch run of the tgate bench), because its off NMOS sees Vgs = 0 there. The tgate cell therefore has a vref pin. The follower is a two-stage Miller amplifier with its output switch inside the loop. It draws 134 µA when on at tt and under 10 nA when off. Details are in `doc/notes/tgate.md` and `doc/notes/follower.md`.

The follower's feedback is wired inside its cell, so the stability bench takes the loop gain from the closed-loop response as T = H/(1 − H), which holds for a unity-feedback loop. A scratch copy with the loop broken by 1 GH and 1 F gave phase margins 0.3 to 0.5° lower than this method.

### Planted fault

`tests/faults/damping_swap.patch` swaps the damping OTA's inputs in the top netlist. The AC magnitude does not change, but Q turns negative (−4.13 at tt) and the transient function row reads −3.09 dB at tt, against −0.14 dB on the clean copy.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and the hand-written top level `wesbiq.spice` |
| `rtl/` | the control decode in SystemVerilog |
| `benches/` | ngspice decks of the blocks and the macro; `include/fixture.sp` is the macro's test fixture |
| `wesbiq/` | the trim search, the measurements, the ngspice session and the command benches |
| `scripts/` | synthesis, the netlister of the synthesised logic, the array schematic generator |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | Python tests, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the design review table and the design notes of each block |
