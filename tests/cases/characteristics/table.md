| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain error | at most 0.5 | 0.3 | dB | tt gcode=3 | 0.1 | 0.3 | met on the schematic |
| phase margin | at least 55 | 58 | deg | ff_hot gcode=0 | 58 | 70 | met on the schematic |
| offset, \|mean\|+3 sigma | at least -3, at most 3 | -2.5 | mV | tt | -2.5 | 1 | met on the schematic |
| offset cold | at least -3, at most 3 |  | mV |  |  |  | not measured |
