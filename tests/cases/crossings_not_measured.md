| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| driver impedance after calibration, output high | at least 67.5, at most 82.5 |  | ohm |  |  |  | not measured |
| driver impedance after calibration, output low | at least 67.5, at most 82.5 |  | ohm |  |  |  | not measured |
