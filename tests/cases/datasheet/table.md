| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model against transistors, f0 at the same code | at least -3, at most 3 |  | % |  |  |  | not measured |
| gain at f0, 300 kHz trim | at least -1, at most 1 | -0.511 | dB | ss_cold | -0.511 | -0.083 | met on the schematic |
| control logic bench errors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
