PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
TEMP ?= 27
SEEDS ?= 40
MC_SEED ?= 4711
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps sizing sim trim trim-table test offset-budget mc

all: sim

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

sizing:
	$(PYTHON) tools/sizing.py --out build/sizing

sim:
	$(SIGNOFF) sim signoff/storb.toml startup core psrr noise --corner $(CORNER) --at temp=$(TEMP) --samples 0

trim:
	@$(PYTHON) -m storb.trim --meas "$(VREF_MEAS)"

# generated files: the ladder table and the trim constants, both at typical
trim-table:
	$(PYTHON) tools/trim_table.py
	$(PYTHON) tools/fit_trim.py

test: deps
	$(PYTHON) -m pytest tests -q
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# offset by contributor at tt, 27 C, code 128
offset-budget:
	$(PYTHON) tools/offset_budget.py

# trim bench over $(SEEDS) mismatch seeds at tt, ss_cold and ff_hot; MC_SEED= (empty) gives CI's seeds
mc:
	$(PYTHON) tools/mc_summary.py --samples $(SEEDS) $(if $(MC_SEED),--seed $(MC_SEED))
