| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias and output common mode settled after the supply ramp | at most 20 | 1.0706 | us | tt | 0 | 1.0706 | met on the schematic |
