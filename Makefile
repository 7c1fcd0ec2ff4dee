PYTHON ?= python3
CONFIG := signoff/heath.toml

# one thread a process: benches and tests run side by side on every core
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: all channel tables test signoff check lane lane_read lane10g pulse driver dac tx model plots plants blocks blocks-table logic logic-cells logic-trace flow flow-sta flow-png stepcheck crossings deskew-sweep wires drift x16 results drift-plants junctions results-interim plot-eye plot-pulse plot-margins plot-10g zq-carried

all: channel

# signoff compares the committed channel/heath_channel.sp with this build ([[rebuilt]])
channel:
	$(PYTHON) -m heath.channel --output build/channel/heath_channel.sp

tables:
	$(PYTHON) -m heath.tables

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

check: all test signoff

lane lane_read lane10g pulse driver dac tx model:
	signoff sim $(CONFIG) $@ --corner $(or $(CORNER),tt)

logic:
	signoff sim $(CONFIG) logic

# the logic through ASAP7's stock OpenROAD flow into build/flow, then its timing at the slow and fast
# corners one at a time and its routing violations
flow:
	signoff sim $(CONFIG) flow

# the routed byte of build/flow timed against flow/constraint.sdc, without rerunning the flow
flow-sta:
	$(PYTHON) -m heath.flow sta

# the routed layout of build/flow drawn to doc/plots/flow_layout.png
flow-png:
	klayout -zz -r flow/layout_png.py -rd gds=build/flow/results/asap7/byte/base/6_final.gds \
		-rd lyp=$(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp -rd png=doc/plots/flow_layout.png

# cells after synthesis on ASAP7, written to build/synth/cells.txt
logic-cells:
	yosys -q -c flow/synth.tcl
	@grep -E "cells$$|Chip area" build/synth/cells.txt

# training trace from the logic bench's record at ss
logic-trace:
	$(PYTHON) benches/logic.py --workdir build/logic --cases train_ss
	$(PYTHON) -m heath.logic plot build/logic/trace_ss.json doc/plots/training_ss.png

# block runs that the model is built from, at one corner, into build/blocks/
blocks:
	mkdir -p build/blocks
	$(PYTHON) -m heath.blocks --corner $(or $(CORNER),tt) build/blocks/$(or $(CORNER),tt).json

# datasheet table of the block runs; a corner whose record is missing or older than the
# netlists is run again first, the three corners side by side
blocks-table:
	mkdir -p build/blocks
	@pids=""; for corner in tt ss ff; do \
	  record=build/blocks/$$corner.json; \
	  if [ ! -f $$record ] || [ -n "$$(find cells slice -newer $$record -print -quit)" ]; then \
	    echo "block runs at $$corner, log in build/blocks/$$corner.log"; \
	    $(MAKE) --no-print-directory blocks CORNER=$$corner > build/blocks/$$corner.log 2>&1 & pids="$$pids $$!"; \
	  fi; \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	if [ $$failed -ne 0 ]; then echo "block runs failed, see build/blocks/*.log"; exit 1; fi
	$(PYTHON) -m heath.blocks_table build/blocks doc/blocks.rst

# margin scans from runs of the model bench, at the slow corner and at 10 Gb/s at typical
plots: plot-pulse plot-10g
	mkdir -p build/plots
	$(PYTHON) benches/model.py --corner ss --save build/plots/model_ss.json
	$(PYTHON) -m heath.plots margins build/plots/model_ss.json --output doc/plots/model_margins_ss.png

# plant files for the logic bench, each from the block runs at its corner
plants:
	for corner in tt ss ff; do $(PYTHON) -m heath.plant write $$corner || exit 1; done

# the lane at its maximum step against 1 ps at one corner; writes doc/stepcheck_CORNER.txt
stepcheck:
	$(PYTHON) -m heath.stepcheck --corner $(or $(CORNER),tt)

# every bench with corners at the crossings of the specification's ranges; writes doc/crossings.rst
crossings:
	$(PYTHON) -m heath.crossings run

# one bit's delay code swept from 0 to 63 on transistors, recorded in doc/deskew_sweep_CORNER.csv
deskew-sweep:
	$(PYTHON) -m heath.deskew_sweep --corner $(or $(CORNER),tt)

# every bench at tt, ss and ff with estimated and doubled wire loads; writes doc/wires.rst, doc/wires.csv and two plots
wires:
	$(PYTHON) -m heath.wires run

# codes trained at 0.735 V, 0 C run on the lane at 0.665 V, 105 C and the reverse, and the strobe
# path's drift against the data path; writes doc/drift.txt
drift:
	$(PYTHON) -m heath.drift run

# the x16 budget from the model at ss; the block runs, the second byte's raw offsets and a spine of
# sixteen taps are made into X16_RUNS when they are not there yet, and reused otherwise; writes doc/x16.rst
X16_RUNS := build/x16/ss

$(X16_RUNS)/offsets.json:
	$(PYTHON) -m heath.x16 runs $(X16_RUNS)

x16: $(X16_RUNS)/offsets.json logic-cells
	$(PYTHON) -m heath.x16 write $(X16_RUNS)

# driver codes found at one end of the ranges and used at the other; writes doc/zq_carried.txt
zq-carried:
	$(PYTHON) -m heath.zq carried

# figures of a signoff run by row and corner, and the one-corner rows from doc/wires.csv; writes doc/results.rst
RUN ?= build/signoff/heath
results:
	$(PYTHON) -m heath.results $(RUN)

# plant files of 0.735 V, 0 C and 0.665 V, 105 C at tt for the logic bench's drift case, from their own block runs
drift-plants:
	$(PYTHON) -m heath.drift plants

# junction areas of cells/junction.inc and the junction capacitance that the model applies at tt; writes doc/junctions.rst
junctions:
	$(PYTHON) -m heath.junction

# every bench's figures by corner from signoff sim folders, one bench each, before a sign-off run exists;
# writes doc/results_interim.rst
INTERIM_RUNS ?= $(wildcard build/signoff/dev.*)
results-interim:
	$(PYTHON) -m heath.results --interim $(INTERIM_RUNS)

# the DQ comparator input of a finished lane run at ss, with both trained trip points
LANE_RUN ?= build/signoff/heath
plot-eye:
	$(PYTHON) -m heath.plots eye $(LANE_RUN) --corner ss --output doc/plots/lane_eye_ss.png

# tap 4's pulse from ngspice on the channel netlist against the FFT of the model's transfer
plot-pulse:
	$(PYTHON) -m heath.plots tap-pulse --output doc/plots/tap_pulse.png

# the model's margin scan on the block runs of the same lane run at ss
plot-margins:
	$(PYTHON) -m heath.plots margins $(LANE_RUN) --corner ss --output doc/plots/model_margins_ss.png

# the model's margin scan at 10 Gb/s and tt, on block runs of its own
plot-10g:
	mkdir -p build/plots
	$(PYTHON) benches/model.py --corner tt --rate 10 --write-only --save build/plots/model10g_tt.json
	$(PYTHON) -m heath.plots margins build/plots/model10g_tt.json --output doc/plots/model_10g_tt.png
