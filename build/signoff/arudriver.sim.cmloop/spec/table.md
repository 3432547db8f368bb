| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Common-mode loop phase margin, 5 pF per side | at least 55 | 78.228 | deg | tt temp=-40 | 78.228 | 78.582 | met on the schematic |
