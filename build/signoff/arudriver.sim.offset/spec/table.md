| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input offset sigma, untrimmed, 30 mismatch samples | at most 3 | 1.5449 | mV | tt, sigma of 30 samples | 1.5449 | 1.5449 | met on the schematic |
