# margin_read_voltage, attempt 3: termination at the idle packages' pads

## Change

While one package reads, every tap of the other three packages is terminated in 75 ohm to VTT beside its pad and its receiver's series RC: the victim's, both aggressors' and the strobe's. This is what a DRAM's idle ranks do during another rank's read. The resistors are ideal, stand-ins for a termination mode of the package's own pin that is not built. The controller's ends stay open, as in attempt 1, so the read pulse still doubles there. What the open end reflects couples into the idle taps as before, but it is now absorbed at their pads instead of coming back, and that is the path of the victim's echoes (Design notes, Read echoes from the other packages' taps). For each package the termination moves to the other three. The same loading was run in a write, where the controller's driver already absorbs the echoes.

## Run

`python design/read_termination_dev.py build/dev/read/blocks_write_ss.json --corner ss --loading idle:75 --packages 1 2 3 4 --out build/dev/readterm/idle75_read_all` (536 CPU s), the same with `--mode write` into build/dev/readterm/idle75_write_all (153 CPU s), and with `idle:150` into build/dev/readterm/idle150_read_all (435 CPU s). The codes are trained at package 4 and every package is read on them, as in the model bench. The margins on each package's own codes come from `--reuse` on the same folders. The columns without termination are the runs of attempt 1.

## Figures

| Read, at package 4 | Open taps | 150 ohm | 75 ohm |
|---|---|---|---|
| Pulse peak at the comparator input, rising (mV) | 64.3 | 64.3 | 64.3 |
| Smallest rising pulse and largest quiet level at the sampling point (mV) | 39.4, 14.3 | 42.5, 11.3 | 44.1, 10.0 |
| Rising and falling eye height (mV) | 25.1, 25.9 | 31.2, 32.0 | 34.2, 35.0 |
| Rising eye height without the aggressors (mV) | 43.3 | 48.1 | 50.5 |
| Crosstalk band (mV) | 18.2 | 16.9 | 16.3 |
| Thresholds trained at package 4, up and down (codes) | 9, 8 | 8, 8 | 9, 9 |
| Strobe margin (mV) | 17.96 | 17.96 | 17.96 |

| Read, package 4's codes | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| read_margin_mv, open taps | -0.43 | -0.38 | 1.26 | 3.84 |
| read_margin_mv, 150 ohm | 2.12 | 3.73 | 4.81 | 6.65 |
| read_margin_mv, 75 ohm | 6.59 | 8.46 | 9.64 | 9.70 |
| read_margin_ui, 75 ohm | 0.334 | 0.328 | 0.308 | 0.293 |
| read_margin_mv, 75 ohm, each package on its own codes | 9.37 | 11.24 | 12.42 | 9.70 |

| Write, package 4's codes | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| write_margin_mv, open taps | 12.50 | 14.02 | 15.38 | 15.07 |
| write_margin_mv, 75 ohm | 12.77 | 14.79 | 15.89 | 15.43 |
| write_margin_ui, open taps | 0.3510 | 0.3514 | 0.3429 | 0.3313 |
| write_margin_ui, 75 ohm | 0.3511 | 0.3507 | 0.3411 | 0.3315 |

In the write at package 4 the eye heights go from 45.72 and 46.52 mV to 46.12 and 46.98 mV and the crosstalk band from 8.42 to 8.13 mV.

With 75 ohm at the idle taps the read meets 6 mV and 0.15 UI at every package on package 4's codes, the least being 6.59 mV at package 1, and the row's own figure at package 4 rises from 3.84 to 9.70 mV. The pulse keeps its full size. The victim's echoes lose 7.2 of the 10.8 mV they took from the eye (43.3 to 50.5 mV without the aggressors, against 54.1 in a write). The crosstalk band narrows only from 18.2 to 16.3 mV, because each neighbour's pulse still doubles at its own open controller end and reaches the victim's mainline from there, and that now limits the read. Package 1 has the least margin, 0.59 mV over the row, and on its own codes it would have 9.37 mV. At 150 ohm, half the static current, packages 1 to 3 fall to 2.1 to 4.8 mV, so the termination must be matched. In a write the idle termination moves the margins by 0.27 to 0.77 mV and the timing margins by at most 0.002 UI, so it is needed in reads only.

A series RC in place of the resistor (75 ohm and 5 pF to VTT, `--loading idle:75:5e-12`, folder build/dev/readterm/idle75rc_read_all, 528 CPU s) gave 6.41, 8.17, 9.40 and 9.61 mV and 0.334, 0.327, 0.307 and 0.293 UI at packages 1 to 4 on package 4's codes, so the termination need not carry DC.

Adding 600 ohm at the controller's ends of attempt 2 to the idle termination (`--loading idle:75 --loading controller:600`, folder build/dev/readterm/idle75_controller600_read_all, 463 CPU s) narrowed the crosstalk band to 12.9 mV but cost 9% of the pulse (58.2 mV), and gave 6.74, 8.25, 9.25 and 9.74 mV and 0.308, 0.302, 0.287 and 0.278 UI at packages 1 to 4. That is 0.15 mV more at package 1 than the idle termination alone, so the controller's ends are left open.

## What it would take in transistors

Every package pin holds the same driver cell as the controller's, so the idle termination can be a mode of that driver which turns on pull-up and pull-down legs together while its own data path is idle. A Thevenin termination of 75 ohm at VDD/2 is 150 ohm on each side, half of the calibrated driver, which at ss is the 27-unit base leg and 23 pull-up or 21 pull-down code units. Half is 25 and 24 units, which the binary code legs (31 units) can give alone. The base leg alone is already 135 to 140 ohm a side at ss and can't be halved, so it stays off. The code legs' data devices take their gates from pg and ng, which the data input drives together with the base leg's, so the two sides can't be on at once today. The mode needs those gates on nets of their own, held on by a termination enable while oe is low, and a termination code from the calibration (half the units on each side).

| Item | Figure |
|---|---|
| Static current a pin, both 150 ohm sides in series across the supply | 2.33 mA at 0.7 V, 2.45 mA at 0.735 V |
| Power a pin at 0.7 V | 1.63 mW |
| Nine pins of the byte (eight DQ and the strobe) at three idle packages | 63 mA, 44 mW through every read |
| The same a bit of the byte's 64 Gb/s | 0.69 pJ |

The series RC form would take a 5 pF capacitor a pin in place of the static current. Either form touches these benches and rows:

| Bench | Rows and parts |
|---|---|
| driver | driver_pullup and driver_pulldown on the split gates, and a row of the termination's own impedance |
| tx | tx_edge_min, tx_edge_max and tx_jitter, because the split gate nets change the predrivers' load |
| pulse | pulse_read_rise and pulse_read_fall, with the idle taps terminated |
| model | margin_read_voltage, margin_read_timing and the read rows of packages 1 to 4, the idle taps loaded in the block runs |
| lane_read | lane_read_errors, eye_width_read and the read model rows, with the idle packages' pins in termination mode on transistors at taps 1 to 3 |
| logic and flow | a termination enable for each package in the register map, asserted at every package but the one being read, from before the burst's preamble to after its postamble |

energy_read counts the controller's paths only, so the termination's power would be reported beside it with the package's transmitter. The write needs no termination, so the write rows stay as they are.
