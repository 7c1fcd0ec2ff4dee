# HEATH

HEATH is a transistor-level data slice for a DRAM interface at 8 Gb/s per pin, built on the ASAP7 predictive FinFET kit at 0.7 V (plus or minus 5%) from 0 to 105 C. It signals by crosstalk transfer logic (XTL). The controller drives a 75 ohm mainline with no stubs, terminated at its far end in 75 ohm to VDD/2, and each DRAM package reads it through a backward coupler of Kb = 0.25 whose far port is terminated. Every NRZ transition on the mainline arrives at the package pad as a return-to-zero pulse, positive for a rising edge and negative for a falling one. Two continuous-time comparators at opposite thresholds detect the pulses and an RS latch restores NRZ. The strobe travels the same way on its own line and, after a delay line for each bit, clocks that bit's samplers on both edges.

```
 8b @ 1 GHz ─ mux2 x4 (1 GHz) ─ mux2 x2 (2 GHz) ─ mux2 (4 GHz) ─ driver ─ pad ═╗ 75 ohm mainline, victim between two aggressors
                                                                               ║
   ╔══ coupler 1 ══ coupler 2 ══ coupler 3 ══ coupler 4 ═══════════════════════╩═ 75 ohm to VDD/2
                                             ║ tap 4 (far package, pad at high impedance)
                                             pad ─ AC ─ comparator P ─┐ set
                              rxbias, thdac_up, thdac_dn               ├ rslatch ─ sampler ─ demux2 x2 ─ demux2 x4 ─ 8b @ 1 GHz
                                                  AC ─ comparator N ─┘ reset        ▲ both edges     ▲ div2 x2
 strobe: 0101 ─ same mux tree and driver ─ own line ─ same receiver ─ rslatch ─ clkbuf ─ dline (one a bit) ─ clkbuf
```

## Results

Every figure below comes from ngspice on the schematic netlists of the cells (transistors, with an estimated 0.15 fF wire load on every local net), except the margins, which come from the peak-distortion model built from block runs at the same corner; nothing is drawn. Rows and corners are those of signoff/heath.limits.toml, and signoff/pending lists every row that is not met yet.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| PRBS7 errors through driver, channel and receiver, both aggressors switching | 0 | 0 | tt | lane bench |
| Bits compared | at least 127 | 128 | tt | lane bench |
| PRBS7 errors and bits compared, both aggressors switching | 0, at least 127 | 0 in 128 at ss, 0 in 128 at ff | ss, ff | lane bench |
| Latch output eye width at the sampler input | at least 0.55 UI | 0.845 UI (0.857 UI at tt) | ss | lane bench |
| Energy a bit, driver, receiver and strobe path | at most 2 pJ | 0.32 pJ | tt | lane bench |
| Comparator offset after trim, worst of 30 mismatch seeds | at most 6 mV | 1.0 mV (raw 5.1 mV, sigma 2.1 mV) | ss | comparator bench |
| Coupled pulse at the far pad, rising and falling | at least 30 mV | 56.3 mV, 57.8 mV | ss | pulse bench |
| Driver impedance after calibration, high and low | 67.5 to 82.5 ohm | 76.5 ohm, 75.3 ohm | ss | driver bench |
| Threshold DAC span, worst of 20 mismatch seeds | at least 40 mV | 41.4 mV | ss | dac bench |
| Threshold DAC largest and smallest step, 20 seeds | at most 3 mV, at least 0 | 2.89 mV, 2.67 mV | ss | dac bench |
| Estimated margin at 1e-12, crosstalk included (model) | at least 6 mV and 0.15 UI | 15.6 mV, 0.333 UI (noise 0.43 mV rms, residual offset 0.9 mV, jitter 0.32 ps rms) | ss | model bench |

The lane figures at tt and ss are those of `signoff run signoff/heath.toml` in a run of .ci/run on a clean clone, and the ff figures come from `signoff sim signoff/heath.toml lane --corner ff` on the same cells. The lane at tt took 1,963 CPU seconds: 153 for the code searches and 1,810 for the one 25 ns transient of the whole lane at a 1 ps step, which holds about 1,200 FinFETs. That is over the 400 CPU seconds that the plan budgeted, because every BSIM-CMG instance costs about 31 microseconds a time point whatever it does. The codes it found were driver 10 and 10, trims 0, thresholds 11 and 10, and delay code 19. Block figures at every corner are in doc/datasheet.rst, design failures with their causes and fixes in doc/design_notes.rst, and the review of the plan in doc/design_review.rst.

## Set-up

The project needs ngspice, the ASAP7 kit under `PDK_ROOT`, Python 3.11 with the packages pinned in requirements.txt, and `signoff`, the sign-off command installed on the design machines. The logic bench also needs Icarus Verilog 13 (`iverilog`), and `make logic-cells` needs Yosys with read_slang and the flow's ASAP7 libraries under `FLOW_HOME`. `signoff run` judges every row of the specification at every corner; only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure left is on signoff/pending.

```
python3 -m pip install -r requirements.txt
make lane CORNER=tt      # runs the whole transistor lane at typical and prints its figures
make blocks CORNER=ss    # block runs for the model at the slow corner, into build/blocks/ss.json
make model CORNER=ss     # block runs and the model's margins at the slow corner
make plants              # block runs at tt, ss and ff and the plant files for the logic bench
make check               # regenerates the channel, runs pytest, then signoff run signoff/heath.toml
```

`.ci/run` installs the packages in a virtual environment and runs `make check`.

## Layout

| Folder | Contents |
|---|---|
| cells | one hand-written subcircuit for each leaf cell, each size with its reason |
| slice | assemblies of leaf cells: transmitter, receiver, one bit's deserializer |
| channel | the generated coupled-line channel (written by heath/channel.py) |
| rtl | the SystemVerilog byte logic, one module a file (doc/logic.rst) |
| flow | the logic's synthesis script for the cell count on ASAP7 |
| heath | Python: ngspice runs, channel generator, calibration, measurements, block runs, the peak-distortion model and the byte plant, lane |
| benches | the sign-off benches: lane, pulse, driver, dac, comparator, tx, model, logic |
| tests | pytest cases with known answers; tests/cases holds inputs written here, tests/logic the cocotb bench of the logic, tests/faults the planted faults |
| doc | datasheet, design notes, design review, sizing tables and plots |
| signoff | the configuration, the locked limits and the pending list |
