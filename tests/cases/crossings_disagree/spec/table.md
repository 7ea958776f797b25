| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulator loop phase margin at full load | at least 55 | 92.8 | deg | fast_cold | 92.8 | 94.4 | met on the schematic |
| Conversion gain | at least 22 | 23.1 | dB | slow_hot | 23.1 | 26.7 | met on the schematic |
| Input reflection | at most -9 | -9.78 | dB | slow_hot | -16.6 | -9.78 | missed on the schematic |
| Image rejection | at least 6 | -1.47 | dB | slow_hot | -1.47 | -0.88 | missed on the schematic (stretch) |
