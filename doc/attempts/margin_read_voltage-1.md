# margin_read_voltage, attempt 1: the design as built

margin_read_voltage and margin_read_timing ask for at least 6 mV and 0.15 UI at 1e-12 in a read from package 4 at ss, the least over the DQ and strobe comparators, on the codes trained at package 4. The project's own rows ask the same at packages 1 to 3 on those codes. Every figure in these records is the model's, from block runs at ss.

## Change

None. In a read the controller's driver is disabled, so the mainline's near end is the controller's receiving pad at high impedance, and the aggressors' controller ends are the same. Every tap of packages 1 to 3 carries its pad and a receiver's series RC.

## Run

The model bench, `signoff sim signoff/heath.toml model --corner ss --out build/signoff/dev.read.model`, block runs under build/signoff/dev.read.model/spec/model/ss/. The same read was made again from the write record build/dev/read/blocks_write_ss.json, whose write margin (15.07 mV) equals that run's, by `python design/read_termination_dev.py build/dev/read/blocks_write_ss.json --corner ss --packages 1 2 3 4 --out build/dev/readterm/none_read` (548 CPU s for the four copies), and it gave the same margins to the last printed digit. The write column comes from the same bench with `--mode write` (folder build/dev/readterm/none_write_all, 157 CPU s), whose margins at packages 1 to 4 also equal the model bench's. Eye heights, crosstalk bands and the eye heights without the aggressors (codes trained again on the victim and strobe alone) come from these two runs.

## Figures

| Package, on package 4's codes | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| read_margin_mv | -0.43 | -0.38 | 1.26 | 3.84 |
| read_margin_ui | 0.312 | 0.305 | 0.300 | 0.258 |
| DQ margin (mV) | -0.43 | -0.38 | 1.26 | 3.84 |
| Strobe margin (mV) | 17.96 | 17.96 | 17.96 | 17.96 |

| At package 4 | Write | Read |
|---|---|---|
| Coupled pulse peak at the comparator input, rising (mV) | 65.0 | 64.3 |
| Rising and falling eye height (mV) | 45.72, 46.52 | 25.09, 25.89 |
| Rising eye height without the aggressors (mV) | 54.14 | 43.33 |
| Smallest rising pulse and largest quiet level at the sampling point (mV) | 49.67, 3.95 | 39.43, 14.34 |
| Crosstalk band, least to largest sum of both neighbours (mV) | 8.42 | 18.24 |
| Thresholds, up and down (codes) | 9, 9 | 9, 8 |

Each package's own codes would give 6.66, 7.85, 6.76 and 3.84 mV at packages 1 to 4.

The read loses 20.6 mV of rising eye height against the write. The victim's own echoes take 10.8 mV of it (54.1 to 43.3 mV without the aggressors), and the neighbours' crosstalk 9.8 mV (the band widens from 8.4 to 18.2 mV). A lone pulse peaks as high as in the write, so the loss comes from what earlier transitions leave at the sampling point, which lowers the worst pulse from 49.7 to 39.4 mV and raises the worst quiet level from 4.0 to 14.3 mV. Every echo is doubled at the controller's end, because that end is open. The victim's pulse reflects off it, couples into the open taps of packages 1 to 3 and comes back (Design notes, Read echoes from the other packages' taps). Each neighbour's pulse likewise reflects off its own open controller end and reaches the victim's mainline again on its way to the far termination. The strobe margin is set by its threshold alone, because the model takes the strobe's quiet level as zero, so the DQ margin sets the row.
