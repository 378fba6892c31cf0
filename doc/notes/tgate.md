# tgate

The test input switch connects the filter input `vin` (port `a`) to the bus line `atb_in` (port `b`). It is a T-switch. Two transmission gates sit in series, and while the switch is off an NMOS ties their midpoint `mid` to `vref`. Whatever the bus-side gate lets through when off lands on `mid`, which is held at vref, so the filter-side gate sees almost nothing across it.

In test mode the bus drives the filter input, and the switch only has to charge the input gate of the OTA behind `vin` (well under 1 pF). We therefore keep the devices small. Note that if the `vin` pin's own source stays connected in test mode, its resistance forms a divider with the on resistance below.

## Ports

| Port | Direction | Use |
|---|---|---|
| a | analog | filter side, `vin` |
| b | analog | bus side, `atb_in` |
| on, on_b | input | enable and its complement from logic, 0 or vdd |
| vref | analog | 0.6 V reference, holds `mid` when off |
| vdd, vss | supply | |

## Devices

| Device | Size | Role |
|---|---|---|
| MNA, MPA | NMOS 4 µm / 0.5 µm, PMOS 4 µm / 0.3 µm | filter-side gate |
| MNB, MPB | same | bus-side gate |
| MNSHUNT | NMOS 2 µm / 0.5 µm, gate on `on_b` | ties `mid` to vref when off |

At 1.08 V a gate at vdd gives an NMOS passing 0.6 V only 0.48 V of drive. The 0.13 µm NMOS has a threshold near 0.5 V and is almost off there, while the long-channel one is not. In a scratch run at ss_cold (1.08 V, 0 C, NMOS 10 µm wide, 0.6 V through it) the 0.13 µm device gave 15.6 kΩ and the 0.5 µm device 1.47 kΩ. The PMOS is kept at 0.3 µm, where it conducts best per µm in the same run.

The schematic carries estimated wire loads of 3 fF on `mid` and 2 fF across each gate (`a` to `mid`, `mid` to `b`). Without the coupling estimates the simulated isolation is limited only by the device models (about 185 dB in a scratch run), which says nothing about the real switch.

## Results

From the tgate bench. `ron_kohm` is the on resistance from `a` to `b` at 0.6 V. The isolation figures are at 300 kHz with the switch off. For the `iso_vss_db`, `iso_vref_db` and `iso_vdd_db` rows the bus is driven hard at that DC level while `a` is held by a 10 kΩ source at 0.6 V and loaded by 0.5 pF. For `iso_a_to_b_db`, `a` is driven from 10 kΩ and `b` is loaded by 20 pF and a 10 kΩ bus driver at vref. The `bus_*_leak_na` figures are the DC currents that flow from the off switch into the bus at each level (positive into the bus).

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Target |
|---|---|---|---|---|---|---|
| ron_kohm | 2.49 | 7.15 | 5.92 | 3.09 | 1.34 | small |
| iso_vss_db | 166.4 | 171.5 | 147.7 | 132.8 | 171.1 | > 40 |
| iso_vref_db | 182.5 | 171.9 | 173.9 | 181.2 | 186.4 | > 40 |
| iso_vdd_db | 182.5 | 171.9 | 172.4 | 162.3 | 186.3 | > 40 |
| iso_a_to_b_db | 183.1 | 172.5 | 174.4 | 181.8 | 186.9 | > 40 |
| bus_vss_leak_na | 1.07 | 0.04 | 3.14 | 44.8 | 1.29 | |
| bus_vref_leak_na | 0.00 | 0.00 | 0.01 | 0.01 | 0.00 | |
| bus_vdd_leak_na | -0.03 | 0.00 | -0.10 | -1.54 | -0.04 | |

The worst case is the bus at vss at ff_hot. There MNB has Vgs = 0 with its source on the bus, and it passes 44.8 nA from `mid` into the bus. MNSHUNT supplies it from vref, and the transconductance of MNB at that current sets the 132.8 dB. With a 10 kΩ bus driver that current moves the bus by about 0.45 mV.

## Design notes

**One transmission gate leaks at ff_hot.** With a single gate (NMOS 4 µm / 0.5 µm, PMOS 4 µm / 0.3 µm) in place of the T-switch, the tgate bench at ff_hot gave iso_vss_db = 37.3 dB and iso_vdd_db = 66.8 dB (scratch netlist, same bench). With the bus at vss the off NMOS has Vgs = 0 and its low threshold lets it conduct into the 10 kΩ at `a`. The T-switch moves that conduction onto `mid`, where MNSHUNT holds it at vref, and the same case reads 132.8 dB.

**2 µm devices were slow at ss_cold.** The first sizing (NMOS and PMOS 2 µm wide) gave ron_kohm = 16.1 at ss_cold in a scratch run of the tgate bench. Doubling the widths brought it to 7.15 kΩ, and the input pole with 1 pF to about 22 MHz, for a few fF more on `vin`.
