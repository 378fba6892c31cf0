# OTA model

`model/ota.va` is a behavioural OTA for the filter. Its output current is

    Iout = Gm · vlag (+ τlead · d vlag/dt),   vlag = drive / (1 + s τpole),   drive = (Imax/Gm) · tanh(Gm · vid / Imax)

with the output resistance `rout` to the output's quiescent level `vout0` (0.6 V), a capacitance `cin` from each input to vss and `cout` from the output. The excess phase is one parameter, `tau`. A positive `tau` is a pole on the internal node `lag`, and a negative one a lead of the same size, so that the model's phase at 300 kHz is tan⁻¹(ωτ) in either direction. Only continuous-time constructs are used, because OpenVAF compiles `cross`, `timer`, `transition`, `idtmod` and `absdelay` into wrong code. `make model` compiles it to `build/model/ota.osdi`, and ngspice loads it with `pre_osdi` in the model's own deck.

`model/filter.spice` wires four model OTAs as the macro does, with two series RC arrays and the top netlist's wire loads, under the same subcircuit name and pins as `cells/wesbiq.spice`. The macro's fixture (`benches/include/fixture.sp`) therefore drives it unchanged: the 10 kΩ source, the 1 pF load and the 50 Ω reference. The DAC, the decode and the test path are left out, so the code pins drive nothing, and the model takes its code from parameters instead.

## Parameters

Every parameter is measured at the same corner by the model bench itself (`wesbiq/model.py`), through the sign-off header and netlist, so the array is the extracted one. The block runs use `model/characterise.sp`: each OTA on its own `bias_dac`, driven through 100 Ω as in the OTA bench, and one `cap_array`.

| Parameter | Run |
|---|---|
| gm | held output, real part of Iout/vid at 1 kHz |
| rout | driven output with inputs at vref, 1 / real part of its admittance at 1 kHz |
| tau | held output, tan(φ)/ω with φ the excess phase of Iout/vid at 300 kHz |
| cin | held output, imaginary part of the input admittance at 300 kHz over ω |
| cout | driven output, imaginary part of its admittance at 300 kHz over ω |
| imax | held output, half the difference of Iout at vid = +0.45 V and −0.45 V |
| c_array, r_array | one array at vref with the switches of the state on, series C and R from its admittance at 300 kHz |
| c_wire_bp, c_wire_lp | the `cparasitic` loads on vout and lp in `cells/wesbiq.spice` |

Each fine code gets its own set, so the model holds the DAC's steps as measured. The code is set by altering the sources that stand for the logic, so one session serves every code and state without reloading. The parameters of every code are written to `model_parameters.csv` in the run folder. At tt, code 4 gives the integrator gm = 69.9 µS, imax = 14.1 µA, rout = 5.3 MΩ, tau = 0.36 ns (0.69 mrad at 300 kHz) and cin = 284 fF (model_map, tt, `make model-records`).

## Agreement with the transistors

The model bench trims the transistor macro to 300 kHz with the tester's search, then compares f0 of the model with f0 of the transistors at all eight fine codes of the trimmed state and prints the worst as `model.f0_err_pct` (row model_f0, ±3%). Taking every code matters for the planted fault `tests/faults/fine_bits_reversed.patch`, which wires the fine bits to the DAC in reverse order in the top netlist. Reversal leaves codes 0, 2, 5 and 7 alone, and the slow corners trim to an unmoved code, so a comparison at the trimmed code alone would not see it there.

| Corner | Trimmed code | Worst error | At code |
|---|---|---|---|
| tt | state 4, code 5 | −0.098% | 7 |
| ss_cold | state 3, code 4 | −0.136% | 7 |
| ss_hot | state 2, code 5 | −0.359% | 7 |
| ff_hot | state 4, code 3 | −0.145% | 7 |
| ff_cold | state 5, code 1 | −0.073% | 7 |

(model bench, the sign-off run of the datasheet's results)

The error grows steadily with the code at every corner, by at most 0.05% a code at ss_hot. With the fine bits reversed the same run gave +6.95% to +7.38% at the five corners. A scratch run of the model bench at ss_cold with the fault gave +6.95% at code 4 and −6.71% at code 1, the trimmed code, so the fault moves the trimmed code there too.

## Records

`make model-records` runs three benches of `sweeps/model-records.toml` at the five corners and records them in `doc/runs/model-records.md`:

- `model_map`: f0 of every state and code on the model (written as `trim_map.csv`), the model's own trims to 100 and 300 kHz, the ends of the range and the worst fine range over a coarse step.
- `model_thd`: the transistors are trimmed to 300 kHz and their output noise is taken from .noise at that code. THD of the model is then swept from 50 mVpp at vin up to the first point past 1% (`thd_amplitude.csv`), the level of 1% is interpolated in log amplitude, and the dynamic range is the output at that level over the noise. One transient of the transistors at that level shows how far the model holds there.
- `model_spectrum`: 160 cycles at 100 mVpp and 300 kHz at the model's own trim, every bin to 3 MHz over the last 128 cycles (`spectrum.csv`), with THD, HD2, HD3 and the fundamental over the largest other bin.

The tanh is odd, so the model makes no even harmonics, and it has no output swing limit. Both make it read better than the transistors at large swings. At its 1% level (440 to 524 mVpp at vin) the transistors give −31.7 dB at ss_hot, 8.3 dB worse than the model, and 1.1 to 3.0 dB worse at the other corners (model_thd, first run of `make model-records`). The record keeps that gap as a row of its own, which misses at ss_hot.

## Failures met

- The first reading of a printed value took the last line of the command's output, which is the echoed marker command, and failed on every value. Only ngspice's own lines are read now, and exactly one of them must hold a value.
- The current limit was first taken at ±0.3 V, where the integrator still carries only 97% of its end current (a DC sweep of the block deck at tt: 14.35 µA at +0.3 V against 15.08 µA at the rail). It is taken at ±0.45 V now, which stays inside the 1.08 V supply.
