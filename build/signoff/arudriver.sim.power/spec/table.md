| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power at typical, 3.3 V and 27 C | at most 0.56 | 0.35184 | mW | tt | 0.35184 | 0.35184 | met on the schematic |
