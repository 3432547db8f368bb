| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Loop gain drop with each output at 0.35 V and at VDD - 0.35 V | at most 6 | 2.505 | dB | tt | 2.505 | 2.505 | met on the schematic |
