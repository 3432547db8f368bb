| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC differential gain | at least 70 | 105.8 | dB | sf_hot | 105.8 | 109.1 | met on the schematic |
| Unity-gain bandwidth, 5 pF per side | at least 3 | 4.2161 | MHz | sf_hot | 4.2161 | 6.6253 | met on the schematic |
| Differential phase margin, 5 pF per side | at least 55 | 88.6 | deg | ff_hot temp=85 | 88.6 | 89.455 | met on the schematic |
