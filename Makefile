PYTHON ?= python3
CONFIG := signoff/heath.toml

# one thread a process: benches and tests run side by side on every core
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: all channel generated tables test signoff check lane pulse driver dac stepcheck

all: generated

channel:
	$(PYTHON) -m heath.channel

# the committed channel netlist must be what its generator writes now
generated: channel
	git diff --exit-code -- channel/

tables:
	$(PYTHON) -m heath.tables

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

check: all test signoff

lane pulse driver dac:
	signoff sim $(CONFIG) $@ --corner $(or $(CORNER),tt)

# the lane at its maximum step against 1 ps at one corner; writes doc/stepcheck_CORNER.txt
stepcheck:
	$(PYTHON) -m heath.stepcheck --corner $(or $(CORNER),tt)
