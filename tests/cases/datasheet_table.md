| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole IP, 27 GHz | at least 8 | 11.5 | dB | tt | 11.5 | 11.5 | met on the schematic |
| whole IP, 27 GHz | at least 8 | 9.25 | dB | slow_hot | 9.25 | 11.5 | met on the schematic |
| receiver IIP3 | at least -3 |  | dBm |  |  |  | not measured |
| conversion gain at every sample | at least 8 | 7.5 | dB | slow_hot sample 2 | 7.5 | 12 | missed on the schematic |
