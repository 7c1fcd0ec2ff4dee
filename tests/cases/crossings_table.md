| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| driver impedance after calibration, output high | at least 67.5, at most 82.5 | 75.585 | ohm | tt temp=105.0 vdd=0.665 | 75.585 | 75.585 | met on the schematic |
| largest 20 to 80% pad edge over the burst, rising and falling | at most 25 | 26.1 | ps | ss rscale=0.8 cscale=0.8 | 22.8 | 26.1 | missed on the schematic |
