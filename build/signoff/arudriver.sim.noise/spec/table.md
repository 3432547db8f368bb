| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred noise density at 100 kHz, from .noise | at most 40 | 35.306 | nV/rtHz | tt | 35.306 | 35.306 | met on the schematic (stretch) |
