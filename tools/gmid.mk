# GM/ID TABLES, LOOP MODEL AND CANDIDATE SEARCH
PYTHON ?= python3
SIGNOFF ?= signoff
GMID_DIR ?= build/gmid
CHECK_DIR ?= build/candidate-check
GMID_CORNERS := tt ss_cold ff_hot
GMID_TABLES := $(foreach corner,$(GMID_CORNERS),$(foreach name,nfet_01v8 pfet_01v8 pfet_01v8_lvt pass passive,$(GMID_DIR)/$(name)_$(corner).csv))
CELL_TABLES := $(GMID_DIR)/cell/done
CORE_GDS := build/layout/ldo_core.gds

.PHONY: gmid candidate candidate-check check pass-pole test-tools

gmid: $(GMID_TABLES) $(CELL_TABLES)

# grouped target, one run writes every table
$(GMID_TABLES) &: tools/gmid.py tools/corner.py
	$(PYTHON) tools/gmid.py --out $(GMID_DIR) --jobs 2

# the cell's own device geometries, its replica chain and its amplifier runs
$(CELL_TABLES): tools/candidate.py tools/gmid.py tools/corner.py cells/ldo_erramp.spice cells/ldo_bias.spice cells/ldo_pass.spice
	$(PYTHON) tools/candidate.py --tables $(GMID_DIR) --cell-tables --jobs 2
	touch $@

# the search adds the wiring of the drawn core
candidate: $(GMID_TABLES) $(CELL_TABLES) $(CORE_GDS)
	$(SIGNOFF) extract signoff/ldo_core.toml ldo_core --out build/signoff/candidate-extract
	$(PYTHON) tools/candidate.py --tables $(GMID_DIR) --wiring build/extracted/ldo_core.spice

# the cells as drawn against the stability and loadstep benches, run here on the extracted core
candidate-check: $(GMID_TABLES) $(CELL_TABLES) $(CORE_GDS)
	$(PYTHON) tools/candidate.py --tables $(GMID_DIR) --check --benches $(CHECK_DIR) --signoff $(SIGNOFF) --jobs 2

check: candidate-check

pass-pole: $(GMID_TABLES) $(CELL_TABLES)
	$(PYTHON) tools/pass_pole.py --tables $(GMID_DIR)

test-tools:
	$(PYTHON) -m pytest -q tests/test_gmid.py tests/test_ffloop.py
