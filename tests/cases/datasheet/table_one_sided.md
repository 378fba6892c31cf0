| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output noise 10 kHz to 3 MHz, 300 kHz trim | at most 100 | 85.571 | uV | ss_hot | 67.702 | 85.571 | met on the schematic |
| test follower phase margin into 20 pF | at least 45 | 57.275 | deg | ff_hot | 57.275 | 64.198 | met on the schematic |
