# ota_integrator and ota_quarter

Both OTAs are a source-degenerated NMOS differential pair with split tail sinks, an rppd resistor (RD) between the two sources and a PMOS current-mirror load. The output current flows into `out` and equals Gm (inp − inn). The integrator OTA gives Gm = 70 µS at tt and fine code 4 when it is biased by the bias DAC. The quarter OTA is the integrator scaled by 4 in impedance. It is exactly one slice of it, and the integrator is four repeated slices of every device, so Gm/4, the DC gain and the excess phase follow by construction. Junctions scale exactly too, which fingered devices (ng = 4 against ng = 1) would not give.

Two additions to the plain topology make the budgets reachable at 1.08 V:

- Each input device and each mirror device is a stacked pair with one gate (M1 under M1C, M3 under M3C, and so on). In the input pair the upper device is wide and sits in weak inversion, so its Vgs is lower than that of the lower one, and the pair acts as one transistor with a much higher output resistance. Both input devices are meant to be saturated. In the mirror the lower devices M3 and M4 run in the linear region by design and the upper devices M3C and M4C carry the saturation. No extra bias is needed. Without the stack the DC gain is 25, because the lv NMOS has an intrinsic gain gm/gds of only 25 to 45 at these currents and drain voltages, even at L = 4 to 8 µm.
- A cap_cmim (CL) across RD gives a phase lead of about ω RD CL x/(1 + x). It cancels most of the lag of the mirror pole at 300 kHz.

The mirror is degenerated with rppd (RP), which cuts both its thermal and its flicker noise at the cost of 60 mV of diode headroom.

## Ports

| Port | Direction | Use |
|---|---|---|
| inp | input | non-inverting input, at vref (0.60 V) |
| inn | input | inverting input, at vref |
| out | output | output current, +Gm (inp − inn), held near vref by the filter |
| vbn | input | gate of the tail sinks, from the bias DAC |
| vdd, vss | supply | 1.08 to 1.32 V |

## Devices

One slice is listed. The integrator repeats every device four times, the quarter has one of each.

| Device | Slice | Integrator | Reason |
|---|---|---|---|
| M1, M2 | sg13_lv_nmos 1.9/1.5 µm | 4 in parallel | gm/Id about 16 at 7 µA, x = 0.58 at tt |
| M1C, M2C | sg13_lv_nmos 22/1.3 µm | 4 in parallel | upper half of the input stack, output resistance |
| MT | sg13_lv_nmos 2/2 µm as two 1 µm fingers (ng = 2), one a side | 4 a side (7 µA) | the bias DAC's unit, 1.75 µA at code 4 |
| RD | rppd 1 × 158.4 µm, 41.0 kΩ | 4 in parallel, 10.3 kΩ | Gm = 70 µS at tt on the bias DAC |
| CL | cap_cmim 16.12 × 16.12 µm, 390 fF | 4 in parallel, 1.56 pF | phase lead, RD CL equal in both OTAs |
| M3, M4 | sg13_lv_pmos 2.86/1.0 µm, two 1.43 µm fingers | 4 in parallel | lower half of the mirror stack, linear region by design, area for flicker |
| M3C, M4C | sg13_lv_pmos 14.52/0.5 µm, four 3.63 µm fingers | 4 in parallel | upper half of the mirror stack, output resistance |
| RP | rppd 1 × 132.8 µm, 34.4 kΩ a side | 4 in parallel, 8.6 kΩ a side | mirror degeneration |
| D1, D2 | dpantenna 0.78 × 0.78 µm, cathode on vdd | one per slice | antenna diodes of inp and inn |

The slice is drawn (next section) and every bench of the macro simulates it as extracted, so the slice's schematic carries no wire estimates. The integrator's schematic is the four slices with 15 fF to vss on each of `inp`, `inn`, `out` and `vbn` for the wiring between them, an estimate for about 210 µm of Metal3 a net with four slices side by side. The mirror widths are the drawn ones, and the junctions of MT, M3, M4, M3C and M4C are the sums over their drawn fingers, each with 0.34 µm of diffusion on either side as the extraction gives. M3C, for example, has as = ad = 4.937 µm² and ps = pd = 31.76 µm. D1 and D2 are the antenna diodes on the inputs.

With x = gm RD/2 = 0.58 at tt (scratch deck of the cell netlists, tt) the fine trim keeps a sensitivity S = d ln Gm/d ln I of 0.40 to 0.44 against the tail current (ota bench, the five corners).

## Drawn slice

![ota_quarter layout](../img/ota_quarter.png)

`layout/ota_quarter.tcl` draws the slice in Magic from the kit's device generators, and `make layout` writes it to `build/ota/` with EXTBlock added over the rppd bodies (`scripts/add_extblock.py`), because Magic leaves that layer out. The integrator is four instances of this cell, so each OTA of the filter is one, two or four copies of one layout.

The devices sit in five rows, one device pair to a row, stacked from the tail sinks at the bottom to the lower mirror devices at the top. Each finger is its own generated device with its gate contact on top. Its source and drain come down on Metal2 to horizontal Metal3 buses under the row, and its gate goes up on Metal2 to a Metal3 bus over the row. Every bus runs right to a vertical Metal4 trunk of its net, one trunk per net, and the six ports are labelled on their trunks. From left to right the trunks are vdd, vbn, inp, inn, vss, out, d1 and the inner nets. Under the rows are the Metal3 lines of the resistors and the twelve rppd bars, with CL beside the bars and its two plates dropped from the src1n and src2n lines.

| Row | Fingers, left to right | W per finger / L (µm) |
|---|---|---|
| tail sinks | dummy, MT1, MT2, MT2, MT1, dummy | 1.0 / 2.0 |
| input pair | dummy, M1, M2, M2, M1, dummy | 0.95 / 1.5 |
| upper input devices | dummy, M1C, M2C, M2C, M1C, dummy | 11.0 / 1.3 |
| upper mirror devices | dummy, M3C, M4C, M4C, M3C, M3C, M4C, M4C, M3C, dummy | 3.63 / 0.5 |
| lower mirror devices | dummy, M3, M4, M4, M3, dummy | 1.43 / 1.0 |
| resistor bars | RP1, RP1, RP2, RP2, RD × 4, RP2, RP2, RP1, RP1 | 1 × 33.2 (RP), 1 × 39.6 (RD) |

Every device row is interdigitated about the centre of the row, so each pair has a common centroid and a linear gradient along the row moves both sides alike. With split tails a mismatch between MT1 and MT2 is input offset, so the tail sinks take the same ABBA order as the input pair. Each tail sink is two 1/2 µm fingers, the unit that the DAC's vbn diode uses as well (w = 2u, ng = 2). Each resistor is four straight bars in series, joined on Metal2 at their ends. RP1 and RP2 have two bars on each side of RD, so all three resistors share the centre of the block. LVS merges the fingers and the bars, and every size agrees with the schematic.

Every row ends in a dummy finger of its own size whose gate, source and drain sit on the row's rail, so LVS drops it. Each NMOS row is inside a ring of substrate taps on vss and each PMOS row inside an nwell with a ring of well taps on vdd, each ring tied down to its rail bus. Each rppd bar has the generator's own guard ring. Bars of one length overlap their rings, and the RD group stands 0.6 µm clear of the RP groups, because the contact rows of two lengths do not line up.

The vss trunk runs between the inn and out trunks. Integrator 1 is driven on inn, and a capacitance from inn to out adds lag to that drive (ωC/Gm, 0.1 mrad per fF in a slice at 300 kHz). With inn beside out the extraction gave 3.48 fF between them, and with the shield it gives 2.38 fF. Most of the rest sits in the stack row, where each M2C finger's gate faces its own drain: a scratch copy with the PMOS rows 5 µm further up still gave 2.12 fF. We took vss rather than vdd, because the filter's capacitors are to vss, so the shield's capacitance lands on their reference and no supply noise is coupled into inn or out.

### Antenna diodes

Each input has a dpantenna of 0.78 × 0.78 µm, left of the input row (D1 and D2 in the schematic). It is a p+ diode with its anode on the input and its cathode on an nwell, which both diodes share. The well's tap rings are tied by a Metal2 line up the left side to the vdd bus of the upper mirror row. The first drawing had an n+ dantenna on vss, whose ngspice model stops the simulator once its reverse bias falls below about 0.08 V, and bp and lp come that close to vss during code writes and in power-down (design notes). The p+ diode sits about 0.6 V from both of its ends in normal operation, and it conducts only when an input rises above vdd.

In the macro the array's TopMetal1 on `top`, about 69,000 µm², joins the input gates of the OTAs on lp (126 µm² of gate) and on bp (161 µm²). That is a ratio of 550 and 430, against 200 without a diode (Ant.b in the kit's antenna deck). With a diode on the net the deck applies Ant.e, 20,000 for the cumulative metal, and Ant.f, 500 for the cumulative via area, and it counts as a diode any diffusion of more than 0.16 µm² on the net. The 0.61 µm² diode therefore allows about 2.5 mm² of metal on lp and 3.2 mm² on bp, and 63,000 and 80,000 µm² of via. Note that the deck also counts source and drain diffusion as a diode, so the OTA outputs on bp and lp would count once the macro is joined.

`make antenna` runs the kit's antenna deck (`antenna.drc`) on `build/ota/ota_quarter.gds` in KLayout's batch mode on one thread and reads its report. It fails when KLayout fails, when the report is missing or unreadable, when the deck's first or last check is missing from it, and on any violation. On this drawing it reports 31 checks and no violation. The checks are Ant.a (gate poly over field), Ant.c (contact), Ant.b and Ant.e for the cumulative metal from Metal1 to each layer up to TopMetal2, Ant.d and Ant.f for the cumulative vias, Ant.g (the diode's size) and Ant.h and Ant.i (each diode in its own kind of well). The deck finds both diodes by their recognition layer (99/31, two shapes). The slice alone holds little metal, so these figures only show that the deck runs and sees the diodes. In a scratch copy of the GDS we added a 263 × 263 µm TopMetal1 plate (69,169 µm²) on inp through a via stack on its trunk. The deck passed it, and with the two diodes deleted it flagged the four inp gates under Ant.b_TopMetal1 and Ant.b_TopMetal2 at a ratio of 2,208 (31.4 µm² of gate) against 200. The deck still has to run on the assembled macro, where the gates and the array's metal meet.

### Size and sign-off

The slice measures 49.6 × 127.2 µm, and the sign-off run gives ota_quarter.area_um2 = 6,305 µm². `signoff run signoff/ota_quarter.toml` runs DRC, LVS and the row slice_ratio, the integrator's Gm over four times one slice's with both extracted and both on one bias_dac at fine code 4 (`benches/ratio.sp`). The planted fault `tests/faults/input_gate_crossed.patch` puts the gate of one M1 finger on the inn bus, as a crossed interdigitation would, and LVS fails.

The sign-off run (`signoff run signoff/ota_quarter.toml -j 2`) ends SIGNOFF PASS with DRC clean, LVS matched (16 devices and 6 ports) and the fault caught by LVS. signoff runs a row with mismatch samples at the typical corner only, so the ten samples of slice_ratio there are joined by ten at each extreme corner from `signoff sim signoff/ota_quarter.toml ratio --corner C --samples 10`.

| Corner | Ratio over ten samples | Run |
|---|---|---|
| tt | 0.9888 to 1.0156 | sign-off run |
| ss_cold | 0.9873 to 1.0171 | signoff sim |
| ff_hot | 0.9909 to 1.0137 | signoff sim |

The limit is 0.8 to 1.2. The spread comes from the mismatch between the slices, since one integrator of four slices averages what a single slice does not.

### On the extracted slice

The table below is of the first drawing, with n+ antenna diodes, single-finger tail sinks and the inn trunk beside out. The second drawing follows it. The ota bench on the extracted slice and on the schematic, `signoff sim signoff/wesbiq.toml ota --corner C --at code=0,4,7` and the same with `--schematic`, at tt, ss_cold and ff_hot, without mismatch. The schematic here is the one of this commit, with no wire estimates in the slice and 15 fF a net between the integrator's slices. Gm, A and the input capacitance are at fine code 4.

| Figure | tt extracted | tt schematic | ss_cold extracted | ss_cold schematic | ff_hot extracted | ff_hot schematic |
|---|---|---|---|---|---|---|
| Gm, integrator / quarter (µS), code 4 | 69.35 / 17.34 | 69.94 / 17.49 | 67.78 / 16.95 | 68.46 / 17.11 | 66.83 / 16.71 | 67.32 / 16.83 |
| A at vref, code 4 | 327 | 374 | 373 | 390 | 187 | 202 |
| A, out at vref − 50 mV / + 50 mV | 316 / 337 | 367 / 377 | 372 / 368 | 396 / 379 | 96 / 210 | 89 / 251 |
| excess phase at 300 kHz, code 0 (mrad), int / qtr | 3.43 / 3.43 | 2.52 / 2.52 | 0.62 / 0.62 | -0.36 / -0.36 | 7.31 / 7.31 | 6.41 / 6.41 |
| excess phase at 300 kHz, code 7 (mrad), int / qtr | -0.03 / -0.03 | -0.69 / -0.69 | -3.22 / -3.22 | -3.92 / -3.92 | 4.22 / 4.22 | 3.75 / 3.75 |
| input capacitance (fF), int / qtr | 355 / 85.1 | 301 / 71.6 | 356 / 84.9 | 302 / 71.4 | 368 / 88.6 | 317 / 76.0 |

The integrator and the quarter agree to the digits shown in A and in the excess phase, and their Gm ratio is 1.00. Extraction adds about 14 fF to each slice's input (the gate buses, the diode and the coupling to inn) and 10 fF to its output. The excess phase rises by 0.5 to 1.0 mrad at every corner and code, and A falls by 4% to 13%. A at vref is 187 at ff_hot against 202 on the schematic, and the excess phase at code 0 and ff_hot is 7.31 mrad against 6.41, so both open items of the OTA get worse by the layout (`signoff/pending`). The lower gain comes from the fingering of M1C and M2C (design notes). The macro still trims at tt on the extracted slices: the trim300 bench (`signoff sim signoff/wesbiq.toml trim300 --corner tt --samples 0`) lands on state 4 and code 6 at 301.13 kHz (+0.38%), with Q = 3.89 and −0.38 dB at f0. Its deck holds the extracted ota_quarter (devices X0 onwards with 164 coupling capacitors) under both ota_integrator instances and both quarter OTAs. The other macro benches and corners were not run on the extracted slice.

### Second drawing

The second drawing changed the antenna diodes, put the vss trunk between inn and out and drew the tail sinks in ABBA, as described above. The ota bench now also drives inn alone at 300 kHz (testbench section). The table compares the ota bench on the extracted slice at fine code 4, `signoff sim signoff/wesbiq.toml ota --corner C -j 2`, on the first drawing (before) and on the second (after), both with this bench and this project's bias DAC. The quarter's A, HD3 and step equal the integrator's to the digits shown, and its excess phase is within 0.002 mrad of the integrator's.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| Gm, integrator / quarter (µS) | 69.35 / 17.34 | 67.57 / 16.89 | 67.78 / 16.94 | 64.27 / 16.07 | 66.83 / 16.71 | 66.82 / 16.70 |
| A at vref | 327 | 332 | 373 | 390 | 187 | 187 |
| A, out at vref − 50 mV / + 50 mV | 316 / 337 | 321 / 343 | 372 / 368 | 387 / 388 | 96 / 210 | 96 / 210 |
| excess phase, drive on inp (mrad) | 1.23 | 1.74 | −1.82 | −0.56 | 5.32 | 5.27 |
| excess phase, drive on inn (mrad) | −0.04 | 0.41 | −3.34 | −2.13 | 4.14 | 4.02 |
| excess phase, mean of both (mrad) | 0.60 | 1.08 | −2.58 | −1.34 | 4.73 | 4.64 |
| HD3 at 50 mV peak (%) | 0.193 | 0.213 | 0.206 | 0.250 | 0.194 | 0.194 |
| supply current, integrator / quarter (µA) | 13.83 / 3.46 | 13.01 / 3.25 | 12.88 / 3.22 | 11.32 / 2.83 | 14.77 / 3.69 | 14.77 / 3.69 |
| largest fine Gm step (%) | 2.76 | 2.87 | 2.71 | 2.97 | 2.83 | 2.83 |
| fine Gm span | 1.166 | 1.173 | 1.163 | 1.179 | 1.171 | 1.171 |
| input capacitance, integrator / quarter (fF) | 355 / 85.1 | 354 / 84.7 | 356 / 84.9 | 354 / 84.3 | 368 / 88.6 | 367 / 88.4 |

Two changes show in the table. The tail current falls by 6% at tt and 12% at ss_cold and not at ff_hot, because each tail finger is now 1 µm wide while the DAC's vbn diode in this project is still one 2 µm finger, so the tails no longer copy it at the slow corners. Gm, the fine step and the excess phase follow the current. The DAC's diode takes the same two-finger unit in its own change, and a scratch copy of the DAC netlist with that unit (w = 2u, ng = 2 on both diode devices) gave the figures below, which are those of the first drawing again. The shield shows where the current did not move. At ff_hot the phase with the drive on inn fell by 0.12 mrad and with the drive on inp by 0.05 mrad.

| Figure, DAC diode as two 1 µm fingers (scratch) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gm, integrator (µS) | 69.30 | 67.74 | 66.78 |
| A at vref | 327 | 373 | 187 |
| excess phase, drive on inp / inn (mrad) | 1.17 / −0.15 | −1.91 / −3.47 | 5.28 / 4.03 |
| supply current, integrator (µA) | 13.81 | 12.88 | 14.75 |
| largest fine Gm step (%) | 2.76 | 2.72 | 2.84 |

The drive on inn lags by 1.2 to 1.6 mrad less than the drive on inp at every corner and code, because the inp current reaches the output through the mirror and its pole and the inn current does not. The excess phase at fine codes 0 and 7 is from the same bench with `--at code=0,7` on the second drawing, with the drive on inp of the first drawing from its table above.

| Excess phase at 300 kHz (mrad) | tt | ss_cold | ff_hot |
|---|---|---|---|
| code 0, drive on inp / inn | 4.04 / 2.67 | 2.14 / 0.52 | 7.26 / 6.02 |
| code 0, drive on inp, first drawing | 3.43 | 0.62 | 7.31 |
| code 7, drive on inp / inn | 0.42 / −0.90 | −2.10 / −3.66 | 4.16 / 2.88 |
| code 7, drive on inp, first drawing | −0.03 | −3.22 | 4.22 |

At ff_hot and code 0, where the budget of 6 mrad is missed, the drive on inp reads 7.26 mrad and the drive on inn 6.02 mrad. The schematic at tt (`--schematic`) gave Gm = 68.15 / 17.04 µS, A = 380, an excess phase of 1.02 mrad on inp and 0.27 mrad on inn, HD3 0.216% and 13.03 / 3.26 µA, with the same drop in current as the extracted slice. The macro benches were not run on the second drawing.

## Headroom

The operating point below is one quarter slice at vref, biased by the bias DAC, from a scratch deck of the two cell netlists at ss_cold and ff_hot. The saturation margin is Vds − Vdsat, with Vdsat taken as PSP's vdss.

| Node or device | ss_cold, code 0 | ss_cold, code 7 | ff_hot, code 0 | ff_hot, code 7 |
|---|---|---|---|---|
| `d1` | 0.519 V | 0.467 V | 0.651 V | 0.598 V |
| `src1n`, `src2n` (tail Vds) | 0.214 V | 0.196 V | 0.328 V | 0.306 V |
| input pair Vgs (M1, M2) | 0.386 V | 0.404 V | 0.272 V | 0.294 V |
| M1, M2 margin | 16 to 19 mV | 14 to 18 mV | 0 to 2 mV | −1 mV |
| M1C margin | 65 mV | 25 mV | 31 mV | −9 mV |
| M2C margin | 144 mV | 154 mV | −18 mV | −6 mV |
| MT margin | 89 mV | 61 mV | 166 mV | 132 mV |
| M4C margin | 247 mV | 212 mV | 197 mV | 164 mV |
| M3, M4 margin (linear by design) | −51 mV | −53 mV | −64 mV | −67 mV |

The ota bench takes the worst margin over M1, M2, M1C, M2C, M3C, M4C and the tail sinks at fine codes 0 and 7, with inp, inn or out 50 mV either side of vref and the other two at vref or the output also off. It reaches −92.0 mV at ff_hot (M2C at code 0 with inn at 0.65 V and out at 0.55 V) and −48.4 mV at ss_cold (M1C at code 7 with inp at 0.65 V), against a budget of 50 mV (ota bench, ff_hot and ss_cold).

The budget cannot be closed with this stack, for two reasons that the table shows.

- At ff_hot the output side has no room even at vref. The input pair's Vgs sets the tail node at 0.306 V, so M2 and M2C share 0.600 − 0.306 = 0.294 V, while their two Vdsat add up to 0.301 V. Their margins therefore sum to −7 mV before any swing, and the swing takes another 50 mV (out low) to 100 mV (out low with inn high) from M2C. A narrower M2C only moves margin from M2 to M2C. The tail's 132 mV cannot be handed over either, because the input pair's Vgs is pinned by Gm, current and S. At 1.73 µA a side, Gm = 17.5 µS with x ≥ 0.5 needs gm/Id ≥ 15 at tt, against 16.3 now, and S ≈ 0.4 holds the pair in moderate inversion, so its Vgs can rise only a little (attempt 2 in the design notes).
- At ss_cold the diode side is short. `d1` sits at 0.467 V at code 7, and the tail, M1 and M1C need their Vdsat (0.135, 0.131 and 0.101 V) plus 50 mV each, plus 50 mV for inp high and about 30 mV for inp low at the tail. That is about 0.60 V.

The gain at the swing ends shows the same thing. At ff_hot A is 202 at vref, 89 with the output at 0.55 V and 251 at 0.65 V. With the output at vref and one input 50 mV off, it is 109 with `inn` at 0.65 V, where M2 takes more of the tail and M2C the least room, and 176 with `inp` at 0.65 V (ota bench, ff_hot). Every other corner keeps A at 251 or more over the output swing and the input offsets, with its lowest figure at `inp` high (M1C, the worst device at ss_cold and ss_hot).

## Testbench

The `ota` bench (`benches/ota.sp`) runs both OTAs in one deck. Each OTA copy has its own bias_dac, fed 5 µA from vdd with 20 MΩ across it, as in the macro's fixture, and its fine pins driven through 1 kΩ from sources at 0 or vdd. Inputs are fed from vref (0.60 V) through 100 Ω. Each OTA has four copies:

- held: output held at vref by a 0 V source, whose current is the output current. Gm (1 kHz), the excess phase and input capacitance (300 kHz), HD3, the noise factor and the supply current come from this copy.
- open: output tied through 1 GH to a source at vref, 0.55 V or 0.65 V, so it is held at DC and open above. The gain at 1 Hz is the DC gain A = Gm Rout. This copy gets the AC drive but not the 10 kHz tone, and its `inn` has its own source, so either input can be set 50 mV off vref while the inductor holds the output at vref and takes the output's offset current.
- driven: output driven by its own AC source, for the output capacitance at 300 kHz.
- swing: inputs and output held by sources, for the saturation margins.

The open copy gives A at the output at vref and 50 mV either side (`a_dc`, `a_dc_lo`, `a_dc_hi`), and with the output at vref and `inp` or `inn` at 0.65 or 0.55 V (`a_inp_high`, `a_inp_low`, `a_inn_high`, `a_inn_low`). Every figure except the margins and the fine span is taken at fine code 4. HD3 is taken with 50 mV peak at 10 kHz on `inp` alone while `inn` stays at vref. The excess phase is taken twice at 300 kHz, with the AC drive on `inp` (`phi_mrad_int`, `phi_mrad_qtr`) and with it on `inn` alone through the held copy's own `inn` source (`phi_mrad_inn_int`, `phi_mrad_inn_qtr`), and the mean of the two is printed as `phi_mrad_mean_int` and `phi_mrad_mean_qtr`. In the filter integrator 1 and the damping OTA are driven on `inn`, integrator 2 and the input OTA on `inp`. The noise factor is the input-referred density at 300 kHz times Gm over 4kT, and it now includes the noise of each copy's own DAC. S comes from Gm with the DAC reference scaled by 1.05 and 0.95, against the OTA's own supply current, which is its tail current. The fine span `gm_span` is Gm at code 7 over code 0, and `gm_step_max_pct` is the largest step between neighbouring codes.

The margins come from the swing copy at fine codes 0 and 7 and 15 points each: inp or inn at 0.55 or 0.65 V with the other at vref, or both at vref, each with the output at 0.55, 0.60 and 0.65 V. At each point the bench reads [vds] and [vdss] of every device that must be saturated (@n.xswing_int.x1.xm1.nsg13_lv_nmos and so on) and prints the worst as `margin_mv_int` and `margin_mv_qtr`, with the device and the point in an echo line. M3 and M4 are left out.

The extracted slice has its devices renumbered, so these names exist only in the schematic. The margins are therefore taken only when the bench runs with `--schematic --at margins=1`, and otherwise the bench prints a line saying that they were not measured.

The deck uses no `meas`. A figure is set only when the plot just read is the analysis just run (each AC run has its own frequency, and each margin point checks its own levels), and every figure left at its sentinel prints an `ERROR:` line instead of a value. The margins are printed only when all 30 points were measured.

rppd makes noise in `.noise` at tt. In the noise summary of the integrator at 300 kHz, RD gives 17.5% of the output noise power and RP 15.7%. The rest comes from M3/M4 (28.5%), M1/M2 (28%) and the tail sinks (9.4%). That breakdown was taken on the bench with its earlier diode stand-in for the DAC and was not repeated.

## Results

From the `ota` bench, `signoff sim`, schematic with its former wire estimates and the integrator built from ng = 1 devices, before the slice was drawn, biased by bias_dac. The drawn slice's figures are in the section above. `_int` is ota_integrator and `_qtr` is ota_quarter. The quarter's A, S, fine span, step, HD3 and margin equal the integrator's to the digits shown.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| gm_us_int | 69.94 | 68.46 | 59.45 | 67.32 | 78.57 |
| gm_us_qtr | 17.49 | 17.11 | 14.86 | 16.83 | 19.64 |
| a_dc_int | 374 | 390 | 278 | 202 | 428 |
| a_dc_lo_int (out 0.55 V) | 367 | 396 | 256 | 89 | 418 |
| a_dc_hi_int (out 0.65 V) | 377 | 379 | 272 | 251 | 436 |
| a_inp_high_int (inp 0.65 V) | 351 | 346 | 251 | 176 | 407 |
| a_inp_low_int (inp 0.55 V) | 393 | 430 | 296 | 222 | 444 |
| a_inn_high_int (inn 0.65 V) | 371 | 406 | 267 | 109 | 421 |
| a_inn_low_int (inn 0.55 V) | 370 | 365 | 271 | 246 | 427 |
| phi_mrad_int | 0.69 | −2.41 | 1.22 | 4.84 | 1.73 |
| phi_mrad_qtr | 0.80 | −2.28 | 1.38 | 4.96 | 1.83 |
| s_sens_int | 0.417 | 0.399 | 0.413 | 0.440 | 0.416 |
| gm_span_int | 1.166 | 1.163 | 1.165 | 1.171 | 1.165 |
| gm_step_max_pct_int | 2.76 | 2.72 | 2.79 | 2.84 | 2.74 |
| cin_ff_int | 284 | 284 | 303 | 301 | 283 |
| cin_ff_qtr | 71.0 | 70.9 | 75.8 | 75.3 | 70.6 |
| cout_ff_int | 185 | 189 | 192 | 192 | 179 |
| cout_ff_qtr | 49.1 | 50.6 | 51.2 | 50.7 | 47.4 |
| hd3_pct_int | 0.196 | 0.221 | 0.246 | 0.216 | 0.231 |
| f_noise_int | 4.88 | 4.98 | 4.86 | 4.76 | 4.86 |
| f_noise_qtr | 4.87 | 4.97 | 4.85 | 4.75 | 4.85 |
| idd_ua_int | 13.9 | 12.9 | 13.6 | 14.8 | 14.4 |
| idd_ua_qtr | 3.46 | 3.24 | 3.40 | 3.69 | 3.59 |
| margin_mv_int | −5.7 | −48.4 | −98.4 | −92.0 | −10.8 |
| worst device | M2C | M1C | M1C | M2C | M2C |

The worst device is M2C at code 0 with inn at 0.65 V and out at 0.55 V, or M1C at code 7 with inp at 0.65 V and out at 0.55 V, in both OTAs.

The four input-offset gains were added later and come from `signoff sim signoff/wesbiq.toml ota --corner CORNER --samples 0 -j 1`, run once at each of the five corners. The same runs repeated every other figure above to the digits shown.

The macro's rows were run once on these OTAs and the bias DAC with a base of 15, the trim bench without mismatch (`--samples 0`). Other corners of these benches and the mismatch samples were not run.

| Row figure | Value | Run |
|---|---|---|
| f0 error, 100 kHz and 300 kHz trims | −0.08% and −0.39% | trim bench, tt |
| f0 error, 100 kHz and 300 kHz trims | +0.43% and −0.05% | trim bench, ss_cold |
| f0 error, 100 kHz and 300 kHz trims | −0.79% and +1.20% | trim bench, ff_hot |
| Q, 100 kHz and 300 kHz trims | 3.90 and 4.00, 3.87 and 3.82, 3.87 and 3.98 | trim bench, tt, ss_cold, ff_hot |
| gain at f0, 100 kHz and 300 kHz trims | −0.26 and −0.14 dB, −0.34 and −0.55 dB, −0.34 and −0.19 dB | trim bench, tt, ss_cold, ff_hot |
| fine range over one coarse step | 1.26, 1.23, 1.31 | trim bench, tt, ss_cold, ff_hot |
| output noise, 300 kHz trim | 88.9 µVrms | noise bench, ss_hot |
| THD at 100 mVpp, 300 kHz trim | −55.0 dB | thd bench, ss_cold |
| transient gain at the trimmed f0 | −0.16 dB | function bench, tt |
| supply current, normal mode, code 7 | 51.9 µA | idle bench, tt |
| test-mode loss, isolation bus to filter and filter to bus | 0.034 dB, 69.8 dB, 88.2 dB | testbus bench, ff_hot |

Note that the 300 kHz trim at ss_cold lands on state 3 and code 5, where the higher tail current moves the mirror pole up and the net excess phase further negative, so its gain reads −0.55 dB against the −0.31 dB that the first cut showed there. The excess phase moves by about 3 mrad over the fine codes: −0.10 mrad at code 0 and −2.88 mrad at code 5 at ss_cold, 6.63 mrad at code 0 and 3.93 mrad at code 7 at ff_hot (ota bench with `--at code=0,5` and `--at code=0,7`, ss_cold and ff_hot).

## Against the budgets

| Item | Budget | Result | |
|---|---|---|---|
| Gm at tt, code 4 | 70 µS and 17.5 µS | 69.94 µS and 17.49 µS | met |
| DC gain A | ≥ 200 over ±50 mV, every corner | 202 at vref, 89 at out = 0.55 V, 109 at inn = 0.65 V and 176 at inp = 0.65 V (ff_hot), 251 or more elsewhere | unmet at ff_hot |
| excess phase at 300 kHz | ≤ 6 mrad, every corner | −2.4 to 5.0 mrad at code 4, 6.63 mrad at code 0 (ff_hot) | met at code 4, unmet at code 0 |
| input capacitance | ≤ 0.6 pF per input | 0.30 pF (integrator), 0.076 pF (quarter) | met |
| fine Gm span, codes 0 to 7 | ≥ 1.16, every corner | 1.163 to 1.171 | met |
| fine Gm step | ≤ 2.8%, every corner | 2.72% to 2.84% | unmet at ff_hot (2.84%) |
| HD3 at 50 mV peak | < 0.4% | 0.25% at most | met |
| supply current at tt | ≤ 18 µA and ≤ 4.5 µA | 13.9 µA and 3.46 µA | met |
| saturation margin | ≥ 50 mV at ff_hot and ss_cold over the swing, codes 0 and 7 | −92.0 mV (ff_hot), −48.4 mV (ss_cold) | unmet |
| noise factor F | about 4.5 | 4.75 to 4.98 | close, 6% to 11% above |

Note that the excess phase turns into a small lead at ss_cold (−2.4 mrad), where rppd and cmim are both at their high values and RD CL is largest. Positive excess phase partly cancels the finite-gain loss of the loop, so the gain and Q of the filter see 10/A − 8φ.

## Open points

- The saturation margin and the gain over the swing are unmet at ff_hot and ss_cold for the reasons in the headroom section, after four recorded attempts (design notes). The filter rows still hold at ff_hot and ss_cold (trim bench, both corners), because the loop forgives a gain that swings.
- The largest fine Gm step is 2.84% at ff_hot and 2.79% at ss_hot. The DAC's base of 15 units trades this against the fine span, which is 1.163 at ss_cold (`doc/notes/bias_dac.md`).
- The excess phase at ff_hot reaches 6.63 mrad (6.77 mrad in the quarter) at code 0, where the tail current is lowest and the mirror pole slowest. More CL pulls it down but deepens the lead at ss_cold, which costs gain there, and the gain at ff_hot does not need it, because the lag partly cancels the 10/A loss (gain_300k −0.15 dB at ff_hot, trim bench). Three attempts are recorded: CL at 16.12 µm a side, as drawn in the cells, gives 6.63 and 6.77 mrad; 17.0 µm gives 5.78 and 5.91 mrad at ff_hot, code 0, but −5.47 mrad at ss_cold, code 7, and the 300 kHz trim at ss_cold then reads −0.62 dB and Q = 3.79 against −0.55 dB and 3.82; 17.4 µm gives 5.38 and 5.51 mrad but −6.30 mrad at ss_cold, code 7 (ota bench with `--at code=0,4,7`, ff_hot and ss_cold, and trim bench at ss_cold without mismatch samples, on scratch copies of the cells). CL stays at 16.12 µm, which keeps the most gain margin at ss_cold, and the budget at code 0 is listed as unmet. On the extracted second drawing the excess phase at ff_hot and code 0 is 7.26 mrad with the drive on inp and 6.02 mrad with the drive on inn (ota bench with `--at code=0,7`).
- F is 4.75 to 4.98 against the budget of about 4.5. A further cut needs a larger mirror (more lag to cancel) or more RP drop (less headroom at ss_hot).

## Design notes

Each note gives the symptom, the cause, the fix and the run that showed it. Scratch runs used the kit's corner libraries directly with the same corners as the sign-off configuration.

- Plain pair with one device per side (10/2 µm integrator inputs, 8/2 µm PMOS mirror) gave A = 25 at tt (scratch deck, tt). The lv NMOS has an Early voltage of 1 to 3 V at these biases, and with split tails the current that the output pushes into M2 returns through RD and the mirror a second time, so by a hand estimate the NMOS side alone gives only about 1.7 ro. Fixed with the stacked input and mirror pairs.
- With a 4/1 µm lower mirror device and no RP, F was 8.9 at tt, of which the mirror gave 5.7, half of it flicker at 300 kHz (scratch deck, tt). Fixed with RP = 8.6 kΩ and a larger mirror area. The mirror now gives about 2.1.
- A longer mirror (L = 2 to 4 µm) with RP needed 0.65 V across the diode. At ss_hot this pushed the M1 stack into the linear region, HD3 rose to 0.68% and S fell to 0.27 (scratch decks, ss_hot and ff_hot). Fixed with 2.85/1.0 µm, which gives 0.59 V at ss_cold.
- Without CL the excess phase was 11 to 15 mrad over the corners, mostly the mirror pole (about 21 mrad per pF on `d1`). With CL the spread remains, because RD CL itself moves with the res and cap corners and the lead is weakest at ff_hot. With CL = 1.24 pF ff_hot read 6.9 mrad (ota bench, ff_hot), so CL went to 1.6 pF.
- With the integrator built from ng = 4 devices, the quarter showed 1.5 mrad more lag than the integrator at tt (ota bench, tt), because shared drains made the integrator's junctions relatively smaller. Fixed by building the integrator from four repeated ng = 1 slices. The two now differ by 0.1 to 0.2 mrad, which comes from the wire estimates.
- In the bench, `meas` on a one-point AC sweep fails with "out of interval". The figures are therefore computed from the vectors, with the plot check above.
- `.noise` stops with "no data saved for Noise analysis" when the `save` list names only nodes. The list now includes `inoise_spectrum` and `onoise_spectrum`.
- On the bias DAC instead of the diode stand-in, Gm at tt and code 4 read 70.63 µS (ota bench, tt, RD 154.4 µm). RD went to 158.4 µm, which gave 69.95 µS, but the larger RD and x also deepened the lead, and φ at ss_cold went from −2.21 to −2.80 mrad (ota bench, ss_cold). CL went from 16.33 to 16.12 µm a side to keep RD CL as before, which gave −2.41 mrad.
- With the DAC, the tail current moves 9.9% for a 10.5% step of the reference, because the tails sit at a lower Vds than the DAC's diode (scratch copy of the ota bench, tt). S taken against the reference step reads about 0.40, and S taken against the tail current reads 0.42 at tt. The bench now uses the tail current, and it prints the fine span and step directly.
- The transient for HD3 stopped with "Timestep too small" in its first step at ff_cold, always on a branch of the held outputs (ota bench, ff_cold). It ran when any one group of copies (open, driven or swing) was left out of a scratch copy of the deck, so the deck as a whole, not one copy, fails to converge at 1.32 V. The bench then gave every node 1 TΩ to ground (`option rshunt=1e12`) before the transient, which left HD3 unchanged at 0.231% in the scratch copies that ran without it. On the extracted slice that value itself stopped the transient at ss_bcs_cold, in the corner diode of an antenna diode (crossings), while 10 GΩ, 100 TΩ and no shunt all ran (scratch copies of the deck). The shunt is now 100 TΩ on every node in the configuration's options for every bench (macro benches note), and the transient runs at ff_cold with it (ota bench, ff_cold, extracted slice, HD3 0.226%).
- In a scratch copy at 1.2 V the same transient stalled at 60 µs in the DAC of the open copy, because the tone drove the open output into the rails. The open copies now get the AC drive from a source without the tone.
- With the swing copy's output held through 100 Ω, only 2 of the 30 margin points passed their level check (ota bench, ff_hot), because the output current moved the output by up to 0.35 mV. The output is now held by its source directly.
- In the bench's control section a vector made with `let` lives in the current plot and is gone after the next analysis, so loop counters and running worst values are `set` variables. A device name substituted as `$name.nsg13_lv_nmos` takes the dot into the variable name, so the bench writes `{$name}`.
- Saturation margin, attempt 1: M1C and M2C narrowed from 22 to 12 µm. The worst margin went from −91.9 to −64.1 mV at ff_hot and from −48.7 to −22.1 mV at ss_cold, but A at vref fell from 203 to 141 at ff_hot, below its budget, because M2 left saturation (ota bench, ff_hot and ss_cold, RD 154.4 µm). Not kept.
- Saturation margin, attempt 2: M1 and M2 shortened to 1.27/1.0 µm to raise their Vgs and spend tail margin. The worst margin stayed at −92.1 mV at ff_hot and −47.2 mV at ss_cold, and A at ff_hot went from 203 to 208 at vref and from 89 to 94 at 0.55 V (ota bench, ff_hot and ss_cold). The shorter channel raises Vgs by about 10 mV at ff_hot and by about 18 mV at ss_cold, where the tail has the least room (scratch device run at 1.75 µA). Not kept.
- Saturation margin, attempt 3: M3 and M4 widened to 5.7 µm to lift `d1` at ss_cold. The worst margin at ss_cold went from −48.7 to −11.5 mV, ff_hot stayed at −92.0 mV, A at ff_hot fell to 186 at vref and φ at ff_hot rose to 5.86 mrad (ota bench, ff_hot and ss_cold). Not kept. The committed sizes are the first cut's, with RD and CL as above.
- Saturation margin, attempt 4: M1 and M2 lengthened to 1.9/3.0 µm, which raises their Vgs and lowers the tail node, and M1C and M2C narrowed to 15 µm to take the room this gives M1 and M2, with RD shortened to 98.4 µm (25.5 kΩ) and CL widened to 26.15 µm a side (1.03 pF) to hold Gm and the lead ω RD CL x/(1+x) at the lower x of about 0.3. M1C and M2C had to move as well, because their margins depend only on their own Vgs and on `d1` or `out`, not on the pair. The worst margin went from −92.0 to −75.6 mV at ff_hot and from −48.4 to −29.5 mV at ss_cold, A at vref went from 202 to 201 at ff_hot (89 to 108 with the output low), and the excess phase at code 0 and ff_hot rose from 6.41 to 6.78 mrad (ota bench, ff_hot and ss_cold, schematic). Not kept, because both margins stay well short of 50 mV while the excess phase at code 0 rises, Gm at ff_hot falls by 5% and the largest fine step grows from 2.84% to 3.13%.
- The first drawing failed the kit's DRC deck with 408 Cnt.b errors and 20 M1.b errors (`signoff run signoff/ota_quarter.toml --only drc,lvs`). The rppd bars of 33.2 and 39.6 µm had their guard rings laid on top of each other, and the two lengths place their ring contacts at different heights. The tap rings' Metal1 sides stopped short of the corners and left notches. The RD group now stands 0.6 µm clear of the RP groups, and the ring sides run to the outer corners.
- With each tail sink drawn as two 1/2 µm fingers about the centre, Gm at tt and fine code 4 read 67.35 µS against 69.94 µS on the schematic (ratio bench, tt, without mismatch). The narrow fingers no longer copy the DAC's 2/2 µm unit. The first drawing therefore had one 2/2 µm finger a side, which gave 69.12 µS. The second drawing went back to two 1 µm fingers a side for the ABBA order, together with the DAC's diode, which takes the same unit in its own change. On this project's DAC, still one 2 µm finger, the tail current fell by 6% at tt and 12% at ss_cold (ota bench, extracted, tt and ss_cold), and with the DAC's diode as two 1 µm fingers in a scratch copy it came back to within 0.2% of the first drawing's (second drawing section).
- With M1C and M2C drawn as four 5.5 µm fingers each, A at tt fell from 374 to 248 (ota bench, extracted against `--schematic`, tt). In scratch copies of the schematic deck, splitting only M1C and M2C into four fingers gave 228 and into two fingers 304, while splitting only M1 and M2 gave 390 and only the mirror devices 379. The stack sits within a few mV of saturation at tt, so the narrow fingers' own threshold moves M1C and M2C out of it. M1C and M2C are now two 11 µm fingers each in the common-centroid order, which gives A = 327 on the extracted slice at tt.
- xschem wrote a copy of the ota_quarter subcircuit into the integrator's netlist, which would have shadowed the extracted slice in every deck that includes it. The project's xschemrc now lists ota_quarter.sym in `xschem_libs`, so no netlist carries the slice's subcircuit except its own.
- The ota bench probes its margins by the schematic's device names, and on the extracted slice the first name is unknown to ngspice, which voids the run. The margins are now taken only with `--schematic --at margins=1`.
- The first drawing's antenna diodes were n+ dantenna on vss. In a scratch deck of one extracted slice at tt, biased by the DAC, with each input pulled from 0.6 V to 0 V and then to 1.25 V through 1 kΩ with 1 pF on the node (2 ns edges), ngspice stopped with "Timestep too small" at `d.xdut.x1.d1#internal` 0.4 ns into the fall, with `inp` at 0.064 V. The diodes are now dpantenna with their cathode on an nwell on vdd, and the same deck on the second drawing ran all 70 µs with each input at 0 V and at 1.25 V. The p+ diode adds to the inputs' coupling to vdd (0.81 to 1.45 fF on `inp` in the extraction) and takes about as much from their capacitance to vss.
