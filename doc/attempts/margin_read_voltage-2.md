# margin_read_voltage, attempt 2: weak termination at the controller's pads

## Change

During a read every controller end of the byte is terminated to VTT: the victim's receiving pad, the aggressors' controller ends and the strobe's receiving pad. The resistor sits beside the pad, the receiver and the disabled driver, at 150, 300 or 600 ohm. It is an ideal resistor to VTT, a stand-in for a circuit that is not built. The end then reflects (R - 75)/(R + 75) of what arrives instead of all of it, so the echoes of attempt 1 are damped, and the pulse is received at 2R/(R + 75) of the incident wave instead of twice it.

## Run

`python design/read_termination_dev.py build/dev/read/blocks_write_ss.json --corner ss --loading controller:R --packages 1 2 3 4 --out build/dev/readterm/controllerR_read_all`, with R at 150, 300 and 600 (folders controller150_read_all, controller300_read_all and controller600_read_all under build/dev/readterm/, 490, 474 and 444 CPU s). Each copy redoes the edge and aggressor runs of the read on the ss write record and keeps its comparator, strobe and trip runs. The margins of each package on its own trained codes come from `--reuse` on the same folders. The column without termination is the run of attempt 1.

## Figures

| Controller termination | none | 600 ohm | 300 ohm | 150 ohm |
|---|---|---|---|---|
| Pulse peak at the comparator input, rising (mV) | 64.3 | 58.2 | 53.2 | 45.2 |
| Smallest rising pulse at the sampling point (mV) | 39.4 | 38.1 | 36.5 | 33.2 |
| Rising and falling eye height (mV) | 25.1, 25.9 | 27.2, 27.8 | 28.0, 28.6 | 27.7, 28.1 |
| Rising eye height without the aggressors (mV) | 43.3 | 41.3 | 39.1 | 35.0 |
| Crosstalk band (mV) | 18.2 | 14.1 | 11.1 | 7.4 |
| Thresholds trained at package 4, up and down (codes) | 9, 8 | 8, 8 | 7, 7 | 6, 6 |
| read_margin_mv at package 4 (DQ) | 3.84 | 6.82 | 6.65 | 6.90 |
| Strobe margin at package 4 (mV) | 17.96 | 17.96 | 15.18 | 12.40 |
| read_margin_ui at package 4 | 0.258 | 0.286 | 0.299 | 0.311 |
| read_margin_mv at packages 1, 2 and 3, package 4's codes | -0.43, -0.38, 1.26 | 2.90, 3.92, 4.42 | 3.39, 4.36, 4.85 | 4.56, 5.68, 6.09 |
| read_margin_ui at packages 1, 2 and 3, package 4's codes | 0.312, 0.305, 0.300 | 0.323, 0.329, 0.309 | 0.331, 0.334, 0.319 | 0.340, 0.338, 0.331 |
| read_margin_mv at packages 1, 2 and 3, each on its own codes | 6.66, 7.85, 6.76 | 11.24, 9.49, 7.20 | 11.73, 12.71, 7.63 | 12.91, 11.24, 8.87 |

Every value lifts the DQ margin at package 4 past 6 mV, by 2.8 to 3.1 mV, but none reaches 6 mV at packages 1 to 3 on package 4's codes. The termination takes about as much from the pulse as it takes from the disturbance: from 600 to 150 ohm the crosstalk band narrows from 14.1 to 7.4 mV, below the write's 8.4 mV, while the pulse peak falls by 30% and the eye height stays between 27.2 and 28.6 mV. The smaller pulse also lowers the thresholds that training picks at the far package (from 9 to 6 codes). Trained alone, package 1 picks thresholds 3 codes higher at every value (11, 10 and 9), so package 4's codes leave the nearer packages' quiet level too close to the threshold. On its own codes every package clears 6 mV at every value (7.2 mV at least at packages 1 to 3), so a code set for each package would meet the rows with the termination. The logic has one read bank, and a bank for each package would be a change to training and the register map. The strobe margin, set by its threshold, falls to 12.4 mV at 150 ohm, and timing is not the limit anywhere.

A Thevenin termination of R at VDD/2 draws VDD/4R from the supply at rest, 0.29 to 1.17 mA a pin at 0.7 V for 600 to 150 ohm. A series RC version was not run, because the resistor form already misses packages 1 to 3 for want of pulse and the lines rest at VTT, so the bench's resistor carries no DC.
