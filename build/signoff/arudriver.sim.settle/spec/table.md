| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1 V differential step in unity feedback, settled to 0.05 % | at most 1.5 |  | us |  |  |  | not measured |
