# Wesbiq

Wesbiq is a trimmable gm-C bandpass biquad, a hard macro for the receive channel of a wearable bio-impedance chip on IHP SG13G2 with the 1.2 V sg13_lv devices. It works from 1.08 to 1.32 V and 0 to 85 C. The tester trims its centre frequency f0 to 100 kHz or 300 kHz within 2% at the temperature and supply of the trim, with a log-spaced capacitor array (coarse, 20 states at 1.13 per state) and a bias DAC (fine, 3 bits). Q = 4 and 0 dB gain at f0 are set by ratios and never trimmed.

Every block is transistors, the control logic is synthesised to the kit's cells and simulated at transistor level in every macro run, and the capacitor array and the OTA slice are drawn in Magic, extracted and simulated as extracted in every bench of the macro. The other blocks are schematics with estimated wire loads.

The datasheet, [doc/datasheet.md](doc/datasheet.md), describes the macro for its users: pins, operating conditions, trimming, the results of the sign-off run with their plots, the model, the area and the known limits.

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

The results table of the sign-off run is in the datasheet, each row with its worst corner, its bench and whether it judges the macro in transistors with the arrays extracted, the model, the logic or the routed block. `make results` writes that table from the tables that `signoff run` leaves in `build/signoff/*/spec/`. The run there is `.ci/run` in a fresh clone of commit 53eb5ae with an empty HOME. It took 22 min 52 s on 8 cores and ended SIGNOFF PASS for all three configurations, with every row of the macro met on the extracted arrays and OTA slices except the stretch noise row, which gates nothing, the project's rows of the writes in both directions and of the power-down mode met at every corner, its four planted faults caught, and the array's and the slice's layout faults caught by LVS. An earlier `.ci/run` of this work, with the writes as a second run of the function bench and a trim in the power-down bench, took 29 min 40 s and failed (a fault patch at stale lines, and a node_over_vdd figure that signoff would take as printed only when told so), which is why both benches now pick their states from two AC runs. The same `.ci/run` on commit e5d4d61, whose changes after 53eb5ae touch only the docs, the plots and the results script, took 24 min 50 s, ended SIGNOFF PASS for all three and wrote the same three results tables, so CI now runs close to its 25 minutes on 8 cores. A last `.ci/run` on commit 5e9d7ff, after a clean-up of the transient helper and the node extremes that leaves every figure as it was, took 24 min 46 s, ended SIGNOFF PASS for all three and wrote the same results tables again. A `.ci/run` on commit 58ec82b, whose change after 5e9d7ff touches only the README, the datasheet and the design review, took 24 min 54 s in a fresh clone with an empty HOME, ended SIGNOFF PASS for all three and wrote the same results rows. The same `.ci/run` on commit 9f3c1d9, which only adds that sentence, in a fresh clone with the shared lock beside it and an empty HOME, took 26 min 40 s and ended SIGNOFF PASS for all three with the same results rows, so CI now runs over its 25 minutes on 8 cores; nothing has yet been done to shorten it. The area, with the MIM area that the host chip must accept, is there too.

## Sign-off

The project needs the `signoff` command (installed on the project's machines). CI runs it whole on every configuration: `signoff run signoff/cap_array.toml` (kind analog: DRC, LVS, extraction and the span row of the drawn array), `signoff run signoff/ota_quarter.toml` (kind analog: the drawn slice and its ratio row) and `signoff run signoff/wesbiq.toml` (kind models: every row of the macro on transistors, with both arrays extracted). The last line of each run is its verdict, and only SIGNOFF PASS is signed off. Every budget of the plan that is not met stands in `signoff/pending` with its best figure and reason, and CI prints that list.

## Set-up

The EDA tools and the kit come with the project's machines (list below). From a clone, with the kit under `PDK_ROOT` (default `/opt/pdk`):

```
python3 -m pip install -r requirements.txt   # the Python packages that the project imports
make                                        # netlists, logic, model and both layouts, under build/
make test                                   # the Python tests
make trim                                   # trims the macro at tt to 300 kHz
bash .ci/run                                # what CI runs: the above, then signoff run on every configuration
```

## Using it

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells, synthesises the control logic to sg13g2 cells and a SPICE netlist, compiles the Verilog-A OTA model and draws the capacitor array and the OTA slice, all under `build/` |
| `make trim` | the main job: trims the macro at the typical corner to 300 kHz and prints the codes, f0, Q and gain |
| `make test` | the Python tests of the trim search, the session, the measurements and the report scripts |
| `make signoff` | the whole sign-off run of the three configurations over every corner |
| `make blocks` | every block bench once at the typical corner |
| `make layout` | draws `cap_array` into `build/layout/` and `ota_quarter` into `build/ota/` in Magic (.mag and GDS) |
| `make picture` | the PNGs of the drawn array and slice in `doc/img/` |
| `make antenna` | the kit's antenna deck on the drawn slice |
| `make area` | the estimated area of the undrawn blocks |
| `make model` | compiles the Verilog-A OTA model with OpenVAF |
| `make logic-bench`, `make flow` | the control logic's testbench and power-up test in Icarus, and its routed flow with timing |
| `make crossings`, `make mismatch`, `make between`, `make model-records` | sweeps outside CI, recorded in `doc/runs/` |
| `make plots` | the datasheet's plots in `doc/img/`, from fresh bench runs and the last `make model-records` |
| `make results` | the datasheet's results table from the last `make signoff` |
| `signoff sim signoff/wesbiq.toml BENCH --corner CORNER` | one bench at one corner |

Tools: xschem, ngspice (with the kit's OSDI models), OpenVAF, Yosys with `read_slang`, Icarus Verilog, the OpenROAD flow scripts under `FLOW_HOME`, Magic, Netgen and KLayout, Python 3 with the packages in `requirements.txt`, and the ihp-sg13g2 kit under `PDK_ROOT`. `.ci/run` installs the Python packages and checks that the rest is there.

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
| precharge | input | high for 20 µs after power-up, after every code write and after power-down, low in operation |
| pd | input | power-down: every bias off, every increment on, the test path off |

The SPICE subcircuit `wesbiq` (in `cells/wesbiq.spice`) takes the buses bit by bit, as `coarse0` to `coarse4` and `fine0` to `fine2`.

## Design notes

### Trim

The search is Python (`wesbiq/trim.py`). The coarse pass holds fine code 0 and bisects for the state M with f0(M, 0) ≤ target < f0(M − 1, 0), because f0 falls with M. The fine pass then keeps the closest code of all, in state M and in the neighbouring states whose fine ranges overlap it. It measures the codes that are still open, the one whose estimate lies nearest the target first, and rules a code out only where a measured code must be at least as close by the two orders that the macro keeps: f0 falls as the state rises at every fine code, and setting a fine bit never lowers f0. The step from one code to the next may fall, and nothing relies on it. A trim takes about 10 AC sweeps.

The first measurement of a search, every code whose estimate lies within 1.5% of the target and the code that a trim returns are AC sweeps of the whole macro (10 kHz to 3 MHz, 400 points a decade). Every other code is swept at the same density from its estimate over 1.5 to its estimate times 1.5, and a record whose peak or −3 dB point falls outside that band is swept again whole. f0 is the peak of |H| (a parabola through the three points around it, in log frequency), Q comes from the −3 dB width with the sign of the phase slope at f0, so an unstable pole pair reads negative, and the gain is |H| at f0. A response with two peaks, a record cut short, a −3 dB width of fewer than 20 points, a dead output or a target that is no frequency stops the search with an error and never becomes a code. All the sweeps of a search run in one ngspice session, so a mismatch sample holds through the search and the runs after it. The session fails at once when ngspice refuses a command, makes no new plot, or waits for input that will never come. Details are in `doc/notes/benches.md`.

### OTA

The integrator OTA is a source-degenerated NMOS pair with split tail sinks, rppd degeneration (x = gm R/2 = 0.58 at tt) and a PMOS mirror load. The quarter OTA is exactly one slice of it, and the integrator is four repeated slices, so Gm/4, the DC gain and the excess phase match by construction. Each input and mirror device is a stacked pair on one gate, because the lv NMOS has an intrinsic gain of only 25 to 45 and the plain pair gave A = 25. A cmim across the degeneration resistor gives a phase lead that cancels most of the mirror pole's lag at 300 kHz. Details are in `doc/notes/ota.md`.

OTA bench (`signoff sim signoff/wesbiq.toml ota --corner CORNER`), biased by the real bias DAC, integrator / quarter where they differ. Figures are at fine code 4 except the margin, the span and the step.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Budget |
|---|---|---|---|---|---|---|
| Gm (µS) | 69.94 / 17.49 | 68.46 / 17.11 | 59.45 / 14.86 | 67.32 / 16.83 | 78.57 / 19.64 | 70 / 17.5 at tt |
| DC gain A, out at vref | 374 | 390 | 278 | 202 | 428 | ≥ 200 |
| DC gain A, out at vref − 50 mV | 367 | 396 | 256 | 89 | 418 | ≥ 200 |
| DC gain A, out at vref + 50 mV | 377 | 379 | 272 | 251 | 436 | ≥ 200 |
| excess phase at 300 kHz (mrad) | 0.69 / 0.80 | −2.41 / −2.28 | 1.22 / 1.38 | 4.84 / 4.96 | 1.73 / 1.83 | ≤ 6 |
| fine Gm span, code 7 over 0 | 1.166 | 1.163 | 1.165 | 1.171 | 1.165 | ≥ 1.16 |
| largest fine Gm step (%) | 2.76 | 2.72 | 2.79 | 2.84 | 2.74 | ≤ 2.8 |
| input capacitance (fF) | 284 / 71 | 284 / 71 | 303 / 76 | 301 / 75 | 283 / 71 | ≤ 600 per device |
| HD3 at 50 mV peak (%) | 0.20 | 0.22 | 0.25 | 0.22 | 0.23 | < 0.4 |
| noise factor F | 4.88 / 4.87 | 4.98 / 4.97 | 4.86 / 4.85 | 4.76 / 4.75 | 4.86 / 4.85 | about 4.5 |
| supply current (µA) | 13.9 / 3.46 | 12.9 / 3.24 | 13.6 / 3.40 | 14.8 / 3.69 | 14.4 / 3.59 | ≤ 18 / 4.5 at tt |
| worst saturation margin (mV) | −5.7 | −48.4 | −98.4 | −92.0 | −10.8 | ≥ 50 at ff_hot and ss_cold |

These are the schematic's figures from before the slice was drawn. On the extracted slice A falls by 4% to 13% (187 at vref at ff_hot) and the excess phase rises by 0.5 to 1.0 mrad, as the OTA note tabulates at tt, ss_cold and ff_hot. The saturation margin is taken over inputs and output at ±50 mV about vref and fine codes 0 and 7, and it is unmet. At ff_hot the input pair's Vgs leaves M2 and M2C 0.294 V between the tail node and the output, against 0.301 V of Vdsat, so a resize only moves margin from one device to the other. The gain with the output 50 mV low falls to 89 there for the same reason. Four attempts are recorded in the OTA note, and the items are listed in `signoff/pending`. The gain, Q and THD rows hold, because the loop forgives a gain that swings. The excess phase at ff_hot and code 0 exceeds its budget as well: 7.26 mrad driven on inp and 6.02 mrad driven on inn on the extracted slice, whose inn trunk is shielded from out by a vss trunk (ota bench with `--at code=0,4,7`), against 6.41 mrad on the schematic. It is listed too.

### Code writes and power-down

Every code write moves charge between the arrays' plates and the filter nodes: a write that turns increments on pulls their precharged plates to vss and steps bp and lp down, and one that turns increments off lets `precharge` lift their plates and steps the nodes up. The precharge driver in each array takes its high level from vref, so the plates sit about one threshold below 0.6 V and both steps stay within the rails. The OTA inputs carry p+ antenna diodes on an nwell at vdd, which ngspice simulates down to 0 V. The function bench writes the 300 kHz trim from state 19 at rest, and the writes bench writes state 19, state 0 and the state near 100 kHz from precharged plates, and both print their settling times, the writes bench also the extremes of bp and lp. The `pd` pin turns every increment on, the test path off and the DAC off. The power-down bench enters power-down from normal operation near 300 kHz, leaves it with `precharge` high for 20 µs and prints the settling time, and reads the supply current late in a 2 ms power-down. The datasheet gives the pin sequences and the figures.

### Capacitor array

Each array is C0 (38 units) plus 19 increments of 6 to 58 units of one 18 × 18 µm cmim, 468 units and 0.152 mm² of MIM per array. Each increment sits behind a series pair of NMOS switches, sized at 1 µm a unit, whose midpoint a small PMOS lifts to vdd when off, so the array has a vdd pin. A precharge device on each increment lifts its off plate through the midpoint while `precharge` is high, and a two-inverter driver in the array takes the high level of its gates from vref, so the array has a vref pin too. The counts were solved from an extraction at ff_hot, where the wiring does not follow the bcs cap corner and the span is smallest, for a span of at least 10.2.

![cap_array layout](doc/img/cap_array.png)

`layout/cap_array.tcl` draws the cell in Magic from the kit's device generators. The units sit in an 18 × 26 grid at a 19.8 µm pitch inside a ring of 92 dummy plates (Metal5 and TopMetal1 without MIM, on vss), because full MIM dummies would break the kit's recommended total MIM area. Each increment is placed point-symmetric about the centre of the grid, so a linear gradient moves every state alike: the worst state centroid is 2.0 µm from the centre, 0.002% of a state ratio per 1%/mm of gradient. C0 takes the outer columns beside the grounded dummies, so no increment plate faces them on those sides. The switches sit in a row along the bottom edge over a substrate tap strip, and the common top plate is on TopMetal1. Details are in `doc/notes/cap_array.md`.

### Bias DAC

The DAC mirrors iref into a base of 15 units plus binary parts of 1, 2 and 4, a current span of 22/15 = 1.47. The reference current runs down two stacked diodes, a cascode unit on a mirror unit, so every output unit sits at the reference's own Vds, and every device that must be saturated keeps 56 mV or more at every corner (dac bench). The base trades the Gm span against the first Gm step, and no base meets both budgets over the corners' current sensitivity, so the step (2.84% at ff_hot) is listed. A tail unit still sits at another drain voltage than the DAC's diode and reads up to 7.7% below its share of the reference at ss_cold (dac bench), which the fine trim absorbs and which is listed too. Details are in `doc/notes/bias_dac.md`.

### Test path

The input switch is a T-switch: two transmission gates in series whose midpoint is tied to vref when off. A single gate gave 37.3 dB of isolation at ff_hot with the bus at vss (scratch run of the tgate bench), because its off NMOS sees Vgs = 0 there. The tgate cell therefore has a vref pin. The follower is a two-stage Miller amplifier with its output switch inside the loop. It draws 134 µA when on at tt and under 10 nA when off. Details are in `doc/notes/tgate.md` and `doc/notes/follower.md`.

The follower's feedback is wired inside its cell, so the stability bench takes the loop gain from the closed-loop response as T = H/(1 − H), which holds for a unity-feedback loop. A scratch copy with the loop broken by 1 GH and 1 F gave phase margins 0.3 to 0.5° lower than this method.

### Model

`model/ota.va` models one OTA as Imax·tanh(Gm·vid/Imax) through one pole (or lead) for its excess phase, with its output resistance and port capacitances. The model bench (`wesbiq/model.py`) measures every parameter at the corner it runs at, from the OTAs on their own bias DACs at each fine code and from the extracted array, builds the filter from four model OTAs (`model/filter.spice`) in the macro's own fixture, and compares f0 with the transistors at all eight codes of the 300 kHz trim. Details are in `doc/notes/model.md`.

### Control logic

The decode is combinational. Its testbench puts it between models of the arrays, whose unit counts come from the drawn array's plan, and of the test switches, and checks every code with every mode on the RTL and the gate-level netlist. The flow script runs the stock OpenROAD flow at the kit's slow and fast corners and times the routed block one corner at a time. Details are in `doc/notes/logic.md`.

### Planted faults

`tests/faults/damping_swap.patch` swaps the damping OTA's inputs in the top netlist. The AC magnitude does not change, but Q turns negative and the transient function row fails at tt. `tests/faults/lift_gate_open.patch` stops the Metal1 stub of the lift PMOS gate short of the switch line in `layout/cap_array.tcl`, so every lift PMOS is off its swK line. Its build step redraws the layout, and LVS of the array fails. `tests/faults/fine_bits_reversed.patch` wires the fine bits to the DAC in reverse order in the top netlist, which no block bench can see. The model bench compares every fine code of the trimmed state, so the model row fails at every corner, and the fault is aimed at its copy at tt (model_f0_typical) to keep CI short. `tests/faults/precharge_unwired.patch` ties both arrays' precharge line to vss in the top netlist, so the off plates are never lifted after a code write, and the settling row's copy at tt (settle_after_powerup_typical) fails. `tests/faults/thermometer_off_by_one.patch` makes state M turn on only M − 1 increments in the decode, and the logic bench fails. `tests/faults/input_gate_crossed.patch` puts the gate of one M1 finger of the drawn slice on the inn bus, and LVS of the slice fails.

### Sweeps outside CI

Three make targets run what is too long for CI through `signoff sim` and record their tables, misses included, in `doc/runs/`. `make crossings` runs each block's shortest bench and the trim bench at twelve crossings of the specification's ranges (`sweeps/crossings.toml`): sf and fs at 1.2 V, ss with bcs passives and ff with wcs passives, ss at 1.32 V, ff at 1.32 V and 85 C with bcs passives, and ff at 1.08 V and 0 C. The OTA's saturation margin comes from a second run of the ota bench on the schematic, whose device names it probes. It holds the plan's block budgets there as rows. `make mismatch` runs the trim with 30 samples at tt and 10 at ss_hot and ff_hot, and THD with 10 at ff_hot (`sweeps/mismatch.toml`). `make between` trims to 130, 167.74, 215 and 260 kHz at the five locked corners (`sweeps/between.toml`). `make model-records` runs the model's full trim map, THD against amplitude and a long spectrum at the five corners (`sweeps/model-records.toml`).

The mismatch and between sweeps ran on the commit that added them to this file, with both arrays extracted and the OTA slices as schematics. The crossings ran again with the arrays and the OTA slices extracted (`doc/runs/crossings.md`). Every row of the trim bench and the follower's phase margin held at all twelve crossings (worst trimmed f0 error +1.03%, fs_hot; fine over coarse 1.080, ff_wcs_cold; f0 span over the coarse states 10.18 at least). The block budgets missed where they miss at the locked corners too: the OTA's saturation margin at every crossing, its DC gain at vref at ff_wcs_hot (185.7) and with the output low at fs_hot, ff_wcs_hot and ff_hv_hot, its excess phase at ss_bcs_hot (6.21 mrad at code 4), the fine span at ff_wcs_cold and ff_wcs_hot and the largest fine step at five crossings. With mismatch the worst trimmed f0 error was +1.15% (ff_hot), Q stayed within 3.77 to 4.08, the gain within −0.55 to +0.02 dB and THD at or below −52.5 dB (`doc/runs/mismatch.md`). The trims between the two targets landed within −1.01% to +0.56% (`doc/runs/between.md`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and the hand-written top level `wesbiq.spice` |
| `layout/` | the Magic scripts of the capacitor array and the OTA slice, and the array's generated placement plan |
| `rtl/` | the control decode in SystemVerilog |
| `model/` | the Verilog-A OTA, the model filter and the fixture of the model's block runs |
| `flow/` | the control logic's flow configuration, constraints and timing script |
| `benches/` | ngspice decks of the blocks and the macro, and the logic's Icarus benches in `logic/`; `include/fixture.sp` is the macro's test fixture |
| `wesbiq/` | the trim search, the measurements, the ngspice session, the model and the command benches |
| `scripts/` | synthesis, the netlister of the synthesised logic, the array generator, the layout picture, the area estimate, the sweep tables, the datasheet's plots and results table |
| `signoff/` | the two sign-off configurations, the locked limits and the open items |
| `sweeps/` | configurations of the sweeps outside CI |
| `tests/` | Python tests, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the design notes of each block, the recorded sweeps in `runs/` and the pictures in `img/` |
