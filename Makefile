PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
TEMP ?= 27
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps sizing sim trim trim-table test

all: sim

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

sizing:
	$(PYTHON) tools/sizing.py --out build/sizing

sim:
	$(SIGNOFF) sim signoff/storb.toml startup core psrr noise --corner $(CORNER) --at temp=$(TEMP) --samples 0

# the reading reaches the procedure through the environment as typed, never through the shell
# or make's own expansion, so a quote or a backtick in it is only a garbled reading
override VREF_MEAS := $(value VREF_MEAS)
export VREF_MEAS

trim:
	@$(PYTHON) -m storb.trim --meas-env VREF_MEAS

# generated files: the ladder table and the trim constants, both at typical
trim-table:
	$(PYTHON) tools/trim_table.py
	$(PYTHON) tools/fit_trim.py

test: deps
	$(PYTHON) -m pytest tests -q
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending
