PYTHON ?= python3
CONFIG := signoff/heath.toml

# one thread a process: benches and tests run side by side on every core
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: all channel tables test signoff check lane pulse driver dac tx blocks deskew-sweep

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

lane pulse driver dac tx:
	signoff sim $(CONFIG) $@ --corner $(or $(CORNER),tt)

# block runs that the model is built from, at one corner, into build/blocks/
blocks:
	mkdir -p build/blocks
	$(PYTHON) -m heath.blocks --corner $(or $(CORNER),tt) build/blocks/$(or $(CORNER),tt).json

# one bit's delay code swept from 0 to 63 on transistors, recorded in doc/deskew_sweep_CORNER.csv
deskew-sweep:
	$(PYTHON) -m heath.deskew_sweep --corner $(or $(CORNER),tt)
