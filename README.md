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
 strobe: gate ─ last mux2 (4 GHz) and driver ─ own line ─ same receiver ─ rslatch ─ spinebuf x2 ─ M6 spine ─ dline (one a bit) ─ clkbuf
```

## Results

Every figure below comes from ngspice on the schematic netlists of the cells (transistors, with junction areas and perimeters on every FinFET from its fins and fingers, cells/junction.inc, and an estimated 0.15 fF wire load on every local net), except those marked model, which come from the peak-distortion model built from block runs at the same corner, and those of the logic, which come from Icarus and the stock OpenROAD flow. Nothing analog is drawn. Rows and corners are those of signoff/heath.limits.toml and signoff/heath.toml, and signoff/pending lists every row and part that is not met or not built yet.

| Row | Limit | Figure | Corner | Source and run |
|---|---|---|---|---|
| PRBS7 errors through driver, channel and receiver, both aggressors switching, after a read at the minimum gap | 0 | 0 in 128 bits | tt, ss, ff | transistors, lane bench |
| Latch output eye width at the sampler input | at least 0.55 UI | 0.862 UI at tt (0.826 at ss, 0.866 at ff) | tt, ss, ff | transistors, lane bench |
| Energy a bit, driver, receiver and strobe path | at most 2 pJ | 0.362 pJ | tt | transistors, lane bench |
| PRBS7 errors at 10 Gb/s (stretch row, gates nothing) | 0 | 0 in 128 bits, eye 0.754 UI | tt | transistors, lane10g bench |
| Model against transistors, eye height and eye width | at most 20% | 10.9% and 2.1% at worst | tt, ss, ff | model and transistors, lane bench |
| Model against transistors, edge spread and sampling position (own rows) | at most 20%, 6 ps | 10.1% and 1.90 ps at worst | tt, ss, ff | model and transistors, lane bench |
| Read: PRBS7 errors from package 4 to the controller, both neighbours switching, after a write at the minimum gap | 0, at least 127 bits | 0 in 128 bits | tt, ss, ff | transistors, lane_read bench |
| Read: latch output eye width at the controller's sampler input | at least 0.55 UI | 0.843 UI at tt (0.800 at ss, 0.837 at ff) | tt, ss, ff | transistors, lane_read bench |
| Read: energy a bit of the controller's receive and strobe paths | at most 2 pJ | 0.236 pJ (package's transmitter beside it 0.126 pJ) | tt | transistors, lane_read bench |
| Read: model against transistors, eye height and eye width | at most 20% | 10.9% and 4.2% at worst | tt, ss, ff | model and transistors, lane_read bench |
| Read: model against transistors, edge spread and sampling position (own rows) | at most 20%, 6 ps | 16.8% and 2.19 ps at worst | tt, ss, ff | model and transistors, lane_read bench |
| Estimated margin at 1e-12, crosstalk included, least of the DQ and strobe comparators | at least 6 mV and 0.15 UI | 12.59 mV, 0.328 UI | ss | model, model bench |
| Read: estimated margin at 1e-12 from package 4 | at least 6 mV and 0.15 UI | **1.28 mV, not met** (signoff/pending), 0.213 UI | ss | model, model bench |
| Both modes at packages 1 to 4, each on its own codes | at least 6 mV and 0.15 UI | write 12.59 to 15.75 mV, 0.328 to 0.347 UI; read 7.27 and 8.55 mV at packages 1 and 2, **4.07 and 1.28 mV at packages 3 and 4, not met** (signoff/pending), 0.213 to 0.308 UI | ss | model, model bench |
| Coupled pulse at the far pad, rising and falling | at least 30 mV | 48.4 mV, 49.5 mV | ss | transistors, pulse bench |
| Read: coupled pulse at the controller's pad from package 4, rising and falling | at least 30 mV | 44.5 mV, 47.4 mV | ss | transistors, pulse bench |
| Comparator offset after trim at each seed's nearest trim code, worst of 30 mismatch seeds | at most 6 mV | 0.90 mV (raw 5.19 mV, sigma 2.16 mV); the logic's trim search keeps the first code past the trip point and can leave up to one trim step, 1.611 mV at ss | ss | transistors, comparator bench |
| Threshold DAC span, worst of 20 mismatch seeds | at least 40 mV | 41.4 mV | ss | transistors, dac bench |
| Threshold DAC largest and smallest step, 20 seeds | at most 3 mV, at least 0 | 2.88 mV, 2.64 mV | ss | transistors, dac bench |
| Driver impedance after calibration, high and low | 67.5 to 82.5 ohm | 76.5 ohm, 75.3 ohm | ss | transistors, driver bench |
| Pad edge 20 to 80%, smallest and largest (own rows) | 15 to 25 ps | 16.3 to 22.2 ps over the corners | tt, ss, ff | transistors, tx bench |
| Final mux2 stage data-dependent jitter (own row) | at most 3 ps | 1.34 ps at worst | tt, ss, ff | transistors, tx bench |
| Logic bench failures, cases, unknown outputs after reset | 0, at least 2, 0 | 0, 25, 0 | none | Icarus, logic bench |
| Logic through the stock OpenROAD flow: worst setup and hold slack, each corner alone, 5% derate | at least 0 ns | 0.0721 ns, 0.0177 ns | slow, fast (one row at tt) | flow: OpenSTA on the routed byte and bit block, flow bench |
| Routing violations and unrouted nets of the routed logic | 0 | 0 | none | flow bench |

Every figure in the table is that of `signoff run signoff/heath.toml` in the run of .ci/run on a clean clone of commit 3698aa0 on eight cores with an empty HOME, in a folder beside the shared one so that the lock was compared (PASS, 2 of 2), as its benches printed them. The run exited 0 after 1,508 s, and its last line was `SIGNOFF OPEN heath (not signed off): 3 passed; open: spec; not applicable: logic, liberty, arcs, reference, goals`. Its spec check met 57 of 60 rows. The three rows missed are margin_read_voltage and the read margins at packages 3 and 4 on their own codes, which stand on signoff/pending with three recorded attempts (Datasheet, Limitations, Read margin), so the design is not signed off. Its fault check caught all four planted faults: under thdac_dn_bit3_node the model bench gave margin_mv 3.45 mV against 6, under driver_pu4_resistor the pull-up calibrated to 91.6 ohm, under logic_run_end the logic bench failed 10 of 25 cases, and under flow_period_ns the routed byte showed -751.7 ps of setup slack. signoff/pending also holds flow_time and training_drift, rows of the project's own that no signoff check reads, and a row for each review finding not covered yet (review_t1 to review_h5, review_v1, review_v2 and review_v4). The lane benches train their own codes: each measures the blocks in its own direction, builds the model and its plant at its corner, trains the SystemVerilog byte on that plant in Icarus, and runs the whole transistor lane on the trims, thresholds and delay code read back from the logic's registers. At tt the logic chose thresholds 8 and 8 and delay code 32 for the lane's DQ in both directions, and both lanes compared 128 bits with no error. doc/results.rst and the datasheet's per-corner tables are written by `make results` from that run's folder. Block figures at the crossings of the specification's ranges (`make crossings`, doc/crossings.rst), with every wire load doubled (`make wires`, doc/wires.rst) and at a 1 ps step (`make stepcheck CORNER=ss`) come from the netlists of the revision before read mode and have not been rerun on this one; both commands now run lane_read too. The logic is in doc/logic.rst, design failures with their causes and fixes in doc/design_notes.rst, and the reviews in doc/design_review.rst.

Training trace at ss, codes against time from the logic bench's own record (doc/plots/training_ss.png):

![training trace](doc/plots/training_ss.png)

The byte's logic routed by ASAP7's stock OpenROAD flow, M3 and M4 only, with its eight bit blocks (doc/plots/flow_layout.png, `make flow-png` from the flow bench's build; Datasheet, Logic layout):

![routed byte](doc/plots/flow_layout.png)

## Run time

CPU seconds of each bench at one corner, from each bench's own rusage in the run of .ci/run on a clean clone of 3698aa0 (eight cores, every bench side by side), except where a row names another run:

| Bench | Corners in CI | CPU seconds a corner | minutes in signoff/heath.toml |
|---|---|---|---|
| lane (block runs, training, starting point, transient, after a read at the minimum gap) | tt, ss, ff | 450 to 505, of which the transient 314 to 364 and the block runs 117 to 133 | 40 |
| lane_read (the same in a read from package 4, after a write) | tt, ss, ff | 461 to 537, of which the transient 312 to 362 and the block runs 131 to 169 | 40 |
| lane10g (the write lane at 10 Gb/s) | tt | 450, of which the transient 295 | 30 |
| model (the write record and seven copies of its channel runs, both modes trained at every package) | ss | 316 | 20 |
| pulse (write and read side by side) | ss | 158 | 10 |
| logic (25 cases on five plants) | one | 146 | 20 |
| comparator (30 seeds) | ss | 213 in `signoff sim signoff/heath.toml comparator --corner ss` with the clamp in heath_rx (the bench prints no CPU figure) | 10 |
| tx | tt, ss, ff | 28 to 37 | 5 |
| driver | ss | 14 | 2 |
| flow (OpenROAD flow of the byte and its bit block on the four cores beside the lanes, then timing) | one | 3,184 (18.9 minutes of wall time) | 60 |
| dac (20 seeds) | ss | 18 in `signoff sim signoff/heath.toml dac --corner ss` with the clamp in heath_rx | 2 |

| Step of .ci/run (run of 3698aa0, eight cores) | Seconds |
|---|---|
| tool checks, virtual environment, packages and `make channel` | about 23, by difference |
| pytest (810 cases) | 18 |
| signoff main phase (every bench and check) | 1,267 |
| signoff fault phase (four planted faults) | 200 |
| whole run, exit 0 (SIGNOFF OPEN) | 1,508 (25.1 minutes) |

The main phase is set by the flow bench, which took 18.9 minutes on the four cores beside the lanes, against the 15 minutes and 3,000 CPU seconds aimed for (flow_time in signoff/pending); CI itself came within the 30 minutes aimed for on eight cores. The benches' own CPU figures in the main phase add up to 7,340 seconds, the comparator and dac benches, which print none, took about 230 more in their own runs, and the fault phase reruns about 500 seconds of the same benches, so CI costs about 8,100 CPU seconds, under the 11,000 held to. That total is a sum of the benches' figures and was not measured as one figure, and CI has not been run on two cores, where it should take about 70 minutes.

The same lanes took 996 to 1,305 CPU seconds a corner, and the flow 8,238, in the run of .ci/run on a clean clone of f497560, on the same lane netlists, so these figures depend on the machine that runs them. In the run of 3698aa0 every lane's transient was within the 400 CPU seconds that the plan budgets and every whole lane bench within 600. Each BSIM-CMG instance costs about 10 microseconds a Newton iteration, and each lane's 1,158 FinFETs take 16,193 time points, the step being held at 1.5 ps by the delay line's sensitivity to it (Design notes, Lane). The attempts to bring it down are recorded in doc/attempts/lane_cpu-1.md to lane_cpu-4.md.

## Set-up

The project needs the tools below. `signoff`, the sign-off command installed on the design machines, judges every row of the specification at every corner, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure left is on signoff/pending.

| Tool | Version on the design machines | Needed by | Check in .ci/run |
|---|---|---|---|
| ngspice with OSDI | ngspice-45, KLU | every circuit bench; loads the kit's bsimcmg.osdi | on the PATH, ngspice-45 or later, and one ASAP7 FinFET simulated through OSDI |
| ASAP7 kit under `PDK_ROOT` | the install of README_ASAP7PDK_INSTALL_201210a, BSIM-CMG through OSDI | every circuit bench | `$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi` exists, and the FinFET above runs on its 7nm_TT.pm |
| Python with the packages of requirements.txt | 3.11 | benches, model, tests | Python 3.11 or later; the packages installed by .ci/run into build/venv |
| Icarus Verilog | 13.0 | logic bench, training in the lane bench | on the PATH, version 13 or later |
| Yosys with read_slang | 0.69, read_slang built in | `make logic-cells` (with the flow's ASAP7 libraries under `FLOW_HOME`), the flow's synthesis | on the PATH, and `help read_slang` answers |
| OpenROAD-flow-scripts under `FLOW_HOME` | as installed, OpenROAD 26Q2 | flow bench, `make flow`, `make flow-sta` | `$FLOW_HOME/Makefile` and `$FLOW_HOME/platforms/asap7` exist, openroad on the PATH |
| KLayout | 0.30 | the flow's GDS, `make flow-png` | on the PATH |
| signoff | 1.6c | `make signoff`, `make check`, every bench run | on the PATH |
| GNU Make | 4.4 | every target | installed by apt when missing |

The flow runs as installed (its `make lvs` is not used).

scikit-rf carries the channel's frequency-domain model in heath/channel.py. Each line section is a Network made from the chain matrices of its modes, and a Circuit joins the sections with their terminations, pads and receiver loads. The model's S21, its insertion loss and its tap voltages come from that Circuit, and they set the loss that the generated netlist is calibrated to and the pulse that the channel tests compare with ngspice through an FFT. The split of the coupled lines into modes stays in heath/channel.py, because scikit-rf has no multiconductor line, and the ngspice ladder does not use scikit-rf.

```
python3 -m pip install -r requirements.txt
make lane CORNER=tt      # runs the whole transistor lane at typical and prints its figures
make lane_read CORNER=tt # the read lane: package 4 sends, the controller receives, after a write at the minimum gap
make lane10g             # the same lane at 10 Gb/s at typical, with its own block runs and training (stretch row)
make blocks CORNER=ss    # block runs for the model at the slow corner, into build/blocks/ss.json
make model CORNER=ss     # block runs and the model's margins at the slow corner
make plants              # block runs at tt, ss and ff and the plant files for the logic bench
make stepcheck CORNER=ss # the lane at its 1.5 ps step against 1 ps; writes doc/stepcheck_ss.txt
make crossings           # every bench at the five crossings of the ranges; writes doc/crossings.rst
make wires               # every bench at tt, ss and ff with estimated and doubled wire loads; writes doc/wires.rst
make drift               # codes trained at one end of the range run on the lane at the other; writes doc/drift.txt
make x16                 # two bytes with their own strobes, trained and budgeted on the model at ss; writes doc/x16.rst
make results RUN=build/signoff/heath  # every row's figure by corner from a signoff run's folder; writes doc/results.rst
make drift-plants        # block runs at 0.735 V, 0 C and 0.665 V, 105 C at tt and the plant files of the logic bench's drift case
make flow                # the byte's logic through ASAP7's stock OpenROAD flow into build/flow, timed at slow and fast
make flow-sta            # the routed byte and its bit block of build/flow timed again against flow/constraint.sdc
make flow-png            # the routed byte of build/flow drawn to doc/plots/flow_layout.png
make junctions           # junction areas and the model's junction capacitance at tt; writes doc/junctions.rst
make blocks-table        # block runs at tt, ss and ff and the datasheet's Model inputs table; writes doc/blocks.rst
make zq-carried          # driver codes found at 0 C used at 105 C; writes doc/zq_carried.txt
make results-interim     # every bench's figures by corner from signoff sim folders, while designing; writes doc/results_interim.rst
make plot-pulse          # tap 4's pulse from ngspice against the FFT of the model; doc/plots/tap_pulse.png
make plot-eye LANE_RUN=build/signoff/heath      # comparator-input eye of the lane at ss with its trip points
make plot-margins LANE_RUN=build/signoff/heath  # the model's margin scan on that lane's block runs at ss
make plot-10g            # the model's margin scan at 10 Gb/s and tt; doc/plots/model_10g_tt.png
python -m pytest -q tests  # the tests alone (810 cases), 18 seconds in the clean-clone run
make check               # regenerates the channel, runs pytest, then signoff run signoff/heath.toml
```

`.ci/run` checks the tools as the table shows, installs the packages in a virtual environment and runs `make check`, which runs the tests (`python -m pytest -q tests`) before `signoff run`.

## Layout

| Folder | Contents |
|---|---|
| cells | one hand-written subcircuit for each leaf cell, each size with its reason |
| slice | assemblies of leaf cells: transmitter, receiver, one bit's deserializer |
| channel | the generated coupled-line channel (written by heath/channel.py) |
| rtl | the SystemVerilog byte logic, one module a file (doc/logic.rst) |
| flow | the OpenROAD flow configurations and constraints of the byte and of its bit block, the bit blocks' placement, the power grids, the sign-off timing script, the cell count script and the layout picture script |
| heath | Python: ngspice runs, channel generator, calibration, measurements, block runs, the peak-distortion model and the byte plant, lane |
| benches | the sign-off benches, exactly those that signoff/heath.toml runs: lane (lane, lane_read, lane10g), pulse, driver, dac, comparator, tx, model, logic, flow |
| design | benches run by hand while designing and not by signoff, whose figures the design notes cite |
| design/comparator_dev.py | the comparator and the receiver assembly (dc, trim, mismatch, noise, overdrive, prbs) |
| design/dline_dev.py | the rslatch, clkbuf, delay line, sampler and deserializer |
| design/tx_dev.py | the driver's slew code and the transmitter's load |
| design/spine_dev.py | the strobe spine against other ways of driving it, and the strobe latch's load |
| design/bias_dev.py | start-up of rxbias and both DACs on a supply ramp |
| design/clamp_dev.py | the receiver's input clamp at a turnaround, its leakage and its load on the pad |
| design/read_termination_dev.py | the read margins on the model with ideal terminations at the controller's ends or the idle packages' pins |
| tests | pytest cases with known answers; tests/cases holds inputs written here, tests/logic the cocotb bench of the logic, tests/faults the planted faults |
| doc | datasheet, design notes, design review, sizing tables and plots |
| signoff | the configuration, the locked limits and the pending list |
