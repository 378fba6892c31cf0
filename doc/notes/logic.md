# Control logic

`wesbiq_ctrl` (`rtl/wesbiq_ctrl.sv`) is the only logic in the macro. It is a combinational decode with no clock and no state. The coarse state becomes a thermometer code on the switches of both capacitor arrays, so state M turns on increments 1 to M, and codes 20 to 31 act as 19 because every compare `coarse >= k` stops at k = 19. The two test-mode bits drive the input transmission gate and the output follower, each with its complement. With `pd` high the decode puts the macro in power-down whatever the other inputs say: every increment is on, both test switches are open and `dac_on` is low, which turns the bias DAC and with it every OTA and the follower off.

| Port | Direction | Use |
|---|---|---|
| coarse[4:0] | input | coarse state, 0 to 19, from the host's trim register |
| atb_in_en, atb_out_en | input | test mode bits, from the host |
| pd | input | power-down, from the host |
| sw[19:1] | output | switch gates of increments 1 to 19, shared by both arrays; all high in power-down |
| tg_on, tg_on_b | output | input T-switch enable and complement (atb_in_en, low in power-down) |
| fol_on, fol_on_b | output | follower enable and complement (atb_out_en, low in power-down) |
| dac_on, dac_on_b | output | bias DAC enable and complement (high out of power-down, low in it) |

`scripts/synth.tcl` maps it to 36 kit cells (281 µm²) at the typical Liberty corner. `dac_on_b` is `pd` itself, which Yosys passes through an sg13g2_buf_1. That netlist is the one simulated at transistor level in every macro bench, and the one that the gate-level runs below use.

## Testbench

`benches/logic/ctrl_bench.sv` puts the decode between behavioural models of what it drives (`benches/logic/models.sv`). Each of the two `array_model` instances sums C0 and the units of every increment whose switch is on, and reads −1 if any switch is x or z. Each `test_switch_model` reports its switch as closed (on high, on_b low), open (on low, on_b high) or driven against itself.

The unit counts are not typed in. `wesbiq/logic.py` counts the owner of every cell in `layout/cap_array_plan.tcl`, the plan that the drawn array is made from, and writes the counts into `units.hex` in the run folder for `$readmemh`. Today C0 has 38 units and the increments 6 to 58, 468 in all.

The bench runs every coarse code from 0 to 31 under each of the four settings of atb_in_en and atb_out_en, and at each code it checks the decode with `pd` low and then high, so power-down is entered and left at every code and mode. A `test_switch_model` on `dac_on` and `dac_on_b` stands for the DAC's enable. The expectation is written from the specification, not from the RTL:

- with `pd` low, at code 0 each array holds exactly C0;
- with `pd` low, from code M − 1 to M, for M up to 19, each array gains exactly the units of increment M (from state 9 to 10 that is 18 units, for example), and from code 19 up nothing changes;
- with `pd` low, each test switch is closed when its mode bit is high and open when it is low, and the DAC's enable is closed;
- with `pd` high, each array holds all 468 units, and both test switches and the DAC's enable are open.

Every failed check is counted, and the first 20 are printed. A run makes 1300 checks (20 unit counts and 5 for each code, mode and setting of `pd`). It prints `checks` and `bench_errors`. A decode that ignores `pd` (`tests/cases/logic/ctrl_pd_ignored.sv`) gives 408 errors when a Python test runs it in place of the gate-level netlist.

The power-up test (`benches/logic/ctrl_reset.sv`) holds every input at x, `pd` included, as from registers still in reset, then applies zeros, which is what the host's trim registers give after reset. It then counts every output bit of the 25 that is x or z and prints `unknown_outputs`. A gate-level netlist with an undriven output gives z there and fails (`tests/cases/logic/ctrl_gates_undriven.v` leaves fol_on_b undriven and reads 1).

The `logic` command bench (`python3 -m wesbiq.logic bench`) compiles both tests with `iverilog -g2012` on the RTL and on `build/logic/wesbiq_ctrl.v` with the kit's cell models, and prints the sums of the two views. It fails with no figure when iverilog or vvp is missing, a source does not compile, a simulation stops, or a summary line is missing, repeated or not a count. Icarus skips the specify blocks of the kit's cell models (one "sorry" line each in the log), so the gate-level runs are zero-delay and check function only.

| Figure | RTL | Gates | Row |
|---|---|---|---|
| bench_errors | 0 | 0 | logic_bench, at most 0 |
| unknown_outputs | 0 | 0 | logic_unknown_outputs, at most 0 |

(logic bench, tt, `signoff sim`)

## Timing constraints

`flow/wesbiq_ctrl.sdc` says how the codes and `pd` reach the macro. They come from the host chip's trim and control registers, so the decode is timed from a virtual clock of those registers to the same clock's next edge.

| Item | Value | Reason |
|---|---|---|
| host_clock | 20 ns, virtual | the macro has no clock pin; 50 MHz is above a wearable host's control bus |
| input delay | 4.0 ns max, 0.2 ns min | a host flip-flop's clock-to-Q and up to 2 mm of wire; the minimum is clock-to-Q alone |
| driving cell | sg13g2_dfrbp_1, Q | the host's register |
| output delay | 2.0 ns max, 0 min | nothing captures the outputs; the switches must settle within the cycle, less the RC of the gate lines along the arrays |
| load | 0.6 pF on every output | sw19, the heaviest line: 226 µm of switch gate in the two arrays and about 1 mm of wire |
| derate | 0.95 early, 1.05 late | 5% on every delay |

The gate load was taken from a scratch ngspice run of one 56 µm by 0.13 µm switch device of the arrays at tt with 1.2 V on its gate, which gave 91 fF. sw19 drives four such devices and two 1 µm lift PMOS, 0.37 pF.

## Flow

`python3 -m wesbiq.logic flow` runs the stock OpenROAD flow under `$FLOW_HOME` in the run folder, with `flow/config.mk` (platform ihp-sg13g2, RTL through read_slang). The settings that differ from the platform are listed here.

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow fast | the flow repairs both; the kit's own slow (1.08 V, 125 C) and fast (1.32 V, −40 C) Liberty |
| HOLD_SLACK_MARGIN | 0.1 ns | some margin at the fast corner |
| DIE_AREA, CORE_AREA | 100 × 100 µm, core 60 × 60.5 µm | the platform's TopMetal1 straps need a core of at least 54 µm |
| MAKE_TRACKS | 0.48 µm in x, 0.42 µm in y on Metal1 to Metal5 | the platform's tracks miss the cell grid |
| FASTROUTE_TCL | layer adjustment 0.3 | with the tracks above |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | Liberty's fanout limit of 8; the decode has no clock net, so no tree is built |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| NUM_CORES | 2 | |

After the flow, `flow/sta.tcl` times the routed design once for each corner in a fresh OpenROAD, with only that corner's Liberty loaded, `flow/wesbiq_ctrl.sdc` and the extracted `6_final.spef`. The script reads the slack of every endpoint from `report_checks -format end` and takes the worst over the output ports, each of which must be listed. It reads the routing violations from the router's last count and from `5_route_drc.rpt` and keeps the larger. A failed flow step, a missing result or report, an untimed output or an unreadable line stops it with no figure. The routed netlist (`6_final.v`) must also pass the testbench and the power-up test above, or the bench fails.

| Figure | Value | Row |
|---|---|---|
| setup slack, slow | 12.473 ns | logic_setup_slow, at least 0 |
| hold slack, slow | 0.847 ns | logic_hold_slow, at least 0 |
| setup slack, fast | 13.343 ns | logic_setup_fast, at least 0 |
| hold slack, fast | 0.472 ns | logic_hold_fast, at least 0 |
| route violations | 0 | logic_route_violations, at most 0 |
| slew and capacitance violations | 0 at each corner | none |
| routed netlist: bench errors, unknown outputs | 0, 0 | none (the bench fails otherwise) |

(flow bench, tt, `signoff sim`, about 1 min)

The worst setup path runs from pd to sw[3] (5.53 ns of arrival at the slow corner, of which 4 ns is the input delay). The worst hold path is atb_out_en to fol_on. The flow puts an sg13g2_buf_8 on every output for the 0.6 pF load, so the routed block has 75 cells and 1,000 µm² of cells in its 3,629 µm² core. The netlist that the macro simulates has no such drivers, which only slows the switch edges when the codes step in the function bench.

Fanout limits are listed in each timing report but not counted, because `sta::max_fanout_violation_count` crashed OpenROAD 26Q2 (signal 11 in `CheckFanouts::check`) on this design. The flow's `make lvs` and the kit's KLayout DRC of the routed GDS were not run.

## Planted fault

`tests/faults/thermometer_off_by_one.patch` changes the compare to `coarse > k`, so state M turns on increments 1 to M − 1. Its build step is `make logic`, which remakes the gate-level netlist, and it is aimed at the logic_bench row. In a scratch copy of the project with the patch applied to the decode with `pd` and `make logic` rerun, the logic bench gave bench_errors = 320 (160 in each view, from state 1 up with `pd` low) and unknown_outputs = 0. With the patch reversed in the same copy it gave 0 and 0. The power-down checks do not see this fault, because `pd` turns every increment on whatever the compare gives.

Before `pd` was added, the whole sign-off run in `.ci/run` (fresh clone of commit ec1767e) planted the patch in its own copy, ran the build step and failed logic_bench there with 320 at tt, and its faults check passed. The sign-off run has not been repeated on the decode with `pd`.

## Power-down

In the RTL each output is its normal value gated by `pd`, so power-down needs no state and takes effect within the decode's own delay (the worst setup path above starts at `pd`). Because power-down turns every increment on, the decode then holds all 38 switch gate lines of both arrays high, and they draw gate current through it. In a scratch operating point of the synthesised decode with `pd` high, it drew 2.0 nA at tt and 69 nA at ff_hot alone, and 60.6 nA and 234 nA when it drove both arrays (`top` at 0.4 V). So about 59 nA at tt and 165 nA at ff_hot is gate current of the arrays' 0.13 µm switches. That is half of the macro's supply current in power-down at tt, which the bias DAC note tabulates by block.

## Design notes

**Derates in one command.** `set_timing_derate -early 0.95 -late 1.05` stopped the flow's first step with STA-0110, because OpenSTA takes one of the two at a time. The SDC gives them as two commands.

**Core too narrow for the grid.** A 45 × 45 µm core stopped the power grid with PDN-0185, because the platform's TopMetal1 straps with their offset need about 54 µm. The core is 60 µm wide.

**Port names in the timing report.** `get_name` on the list of output ports gave STA-2204 in the first `flow/sta.tcl`. The script takes each port's name in a loop.

**Enums in Icarus.** Icarus 13 refused a conditional expression of an enum type without a cast and `.name()` on an enum net, so the bench spells both out.

The router met 22 violations in an intermediate pass and ended with none (flow bench, tt). That is its normal iteration.
