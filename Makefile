PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
TEMP ?= 27
SEEDS ?= 40
MC_SEED ?= 4711
JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_CORNERS := tt,ss_cold,ff_hot
CROSSINGS := ss_hot,ss_cold_3v6,ff_cold,ff_hot_3v0,ss_cold_rlow,ff_hot_rhigh,sf_cold,fs_hot,sf_cold_3v6,fs_hot_3v6
GDS := build/gds/storb_core.gds

.PHONY: all deps sizing sim sim-pex corners layout layout-png pex trim trim-table test offset-budget mc logic flow logic-gates model model-yield datasheet

all: sim

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

sizing:
	$(PYTHON) tools/sizing.py --out build/sizing

# a missed row is printed and does not stop the command; a bench that gave no figures does
sim:
	@mkdir -p build
	@$(SIGNOFF) sim signoff/storb.toml startup core psrr noise --schematic --corner $(CORNER) --at temp=$(TEMP) --samples 0 \
		| tee build/sim.log; grep -q '^Not a sign-off' build/sim.log && ! grep -q 'not measured' build/sim.log

sim-pex: layout
	@$(SIGNOFF) sim signoff/storb.toml startup core psrr noise --corner $(CORNER) --at temp=$(TEMP) --samples 0 \
		| tee build/sim-pex.log; grep -q '^Not a sign-off' build/sim-pex.log && ! grep -q 'not measured' build/sim-pex.log

# every bench at the sign-off corners, then every bench but noise at the crossings, the model among them
CORNER_JOBS ?= 4
corners: layout
	@mkdir -p build/corners
	-$(SIGNOFF) sim signoff/storb.toml startup line psrr stab noise core trim model --corner $(SIGNOFF_CORNERS) --samples 0 \
		-j $(CORNER_JOBS) --out build/corners/signoff > build/corners/signoff.log 2>&1
	-$(SIGNOFF) sim sweeps/crossings.toml startup line psrr stab core trim model --corner $(CROSSINGS) --samples 0 \
		-j $(CORNER_JOBS) --out build/corners/crossings > build/corners/crossings.log 2>&1
	$(PYTHON) tools/corner_table.py build/corners/signoff/spec/values.csv --corners $(SIGNOFF_CORNERS) > build/corners/signoff.md
	$(PYTHON) tools/corner_table.py build/corners/crossings/spec/values.csv --corners $(CROSSINGS) > build/corners/crossings.md
	@grep -h 'not measured\|missed' build/corners/signoff.log build/corners/crossings.log || true
	@cat build/corners/signoff.md build/corners/crossings.md

layout: $(GDS)

$(GDS): layout/storb_core.py
	$(PYTHON) layout/storb_core.py --out $@

# the committed picture of the drawn core
layout-png: $(GDS)
	klayout -zz -r layout/picture.py -rd gds=$(GDS) -rd png=doc/storb_core_layout.png

pex: layout
	$(SIGNOFF) extract signoff/storb_core.toml storb_core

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

test: deps layout
	$(PYTHON) -m pytest tests -q
	$(SIGNOFF) extract signoff/storb_core.toml storb_core
	$(PYTHON) tools/well_check.py build/extracted/storb_core.spice
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# offset by contributor at tt, 27 C, code 128
offset-budget:
	$(PYTHON) tools/offset_budget.py

# trim bench over $(SEEDS) mismatch seeds at tt, ss_cold and ff_hot; MC_SEED= (empty) gives CI's seeds
mc:
	$(PYTHON) tools/mc_summary.py --samples $(SEEDS) --jobs $(JOBS) $(if $(MC_SEED),--seed $(MC_SEED))

# trim register: Icarus testbench against the reference model
logic:
	$(PYTHON) benches/logic.py

# trim register: stock OpenROAD flow on sky130hd, routed and timed at the slow and fast corners
flow:
	$(PYTHON) flow/flow.py

# the same testbench on the routed netlist of the last make flow, with the kit's functional cell models
logic-gates:
	$(PYTHON) benches/logic.py --netlist build/flow/results/sky130hd/storb_trim_reg/base/6_final.v

# model bench at one corner, then the 256-code map and a summary from the parameters it fitted
MODEL_DIR := build/model/$(CORNER)
MODEL_PARAMETERS := $(MODEL_DIR)/spec/model/$(CORNER)_temp_27/model_parameters.json
YIELD_DRAWS ?= 4000
YIELD_SEED ?= 4711

model: layout
	@rm -rf $(MODEL_DIR)
	@mkdir -p build/model
	@$(SIGNOFF) sim signoff/storb.toml model --corner $(CORNER) --samples 0 -j $(JOBS) --out $(MODEL_DIR) \
		| tee build/model/bench_$(CORNER).log; ! grep -q 'not measured' build/model/bench_$(CORNER).log
	$(PYTHON) -m storb.model map $(MODEL_PARAMETERS) --out build/model/map_$(CORNER).csv \
		--summary build/model/summary_$(CORNER).md

$(MODEL_PARAMETERS):
	$(MAKE) model CORNER=$(CORNER)

# the trim procedure on the model over offsets that span readings of 1.12 to 1.28 V; every miss is listed
model-yield: $(MODEL_PARAMETERS)
	$(PYTHON) -m storb.model yield $(MODEL_PARAMETERS) --draws $(YIELD_DRAWS) --seed $(YIELD_SEED) \
		--out build/model/yield_$(CORNER).csv > build/model/yield_$(CORNER).txt
	@head -n 3 build/model/yield_$(CORNER).txt
	@echo "every miss is listed in build/model/yield_$(CORNER).txt"

# doc/datasheet.md and its plots from the last signoff run of both configurations
datasheet:
	$(PYTHON) tools/datasheet.py
