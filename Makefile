# gatefeed_ldo
PYTHON ?= python3
SIGNOFF ?= signoff
TEST_JOBS ?= 8
MAGIC ?= magic

.PHONY: all test headroom ff3-sweep crossings demo layout picture plots model-params error-budget datasheet-table signoff clean

all: gmid layout

include tools/gmid.mk

test:
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) tests

# RUNS NAMED BY THE DESIGN REVIEW
headroom:
	$(PYTHON) tools/headroom.py

ff3-sweep:
	$(PYTHON) tools/ff3_sweep.py

# CROSSINGS
# Each block's shortest bench at both process and passive crossings, both supply and
# temperature ends. Both crossings are corners of the sign-off itself now, so this runs
# the same benches as CI at those two corners only.
CROSSING_BENCHES := bias loadstep stability powerup_slow accuracy brownout

crossings: layout
	status=0; \
	for bench in $(CROSSING_BENCHES); do \
		for corner in ff_res_high ss_res_low; do \
			$(SIGNOFF) sim signoff/ldo.toml $$bench --corner $$corner || status=1; \
		done; \
	done; \
	exit $$status

# LAYOUT
# Magic exits 0 even when a script stops on an error, so each GDS is removed first and must be
# there afterwards. The top cell reads the leaves' GDS and writes the macro's LEF beside its own.
LEAVES := ldo_core ldo_pass ldo_divider ldo_cout
MAGIC_RUN = $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LEAVES:%=build/layout/%.gds) build/layout/ldo.gds

build/layout/%.gds: layout/%.tcl
	rm -f $@
	$(MAGIC_RUN) $< < /dev/null
	test -f $@

build/layout/ldo.gds: layout/ldo.tcl $(LEAVES:%=build/layout/%.gds)
	rm -f $@ build/layout/ldo.lef
	$(MAGIC_RUN) layout/ldo.tcl < /dev/null
	test -f $@ && test -f build/layout/ldo.lef

# README PICTURE OF THE DRAWN CORE (committed, made by tools/layout_png.py)
PYTHON_EXE ?= python3
picture: layout
	$(PYTHON_EXE) tools/layout_png.py

# DATASHEET PLOTS (doc/plots, committed)
# Each plot bench runs at its corners' own supply and temperature, two cores at a time.
plots: layout picture
	$(SIGNOFF) sim tools/plots.toml plot_loadstep --corner tt,ss_cold,ff_hot -j 2
	$(SIGNOFF) sim tools/plots.toml plot_loop --corner tt --at iload=100u,1m,5m -j 2
	$(SIGNOFF) sim tools/plots.toml plot_psrr --corner tt -j 2
	$(SIGNOFF) sim tools/plots.toml plot_dropout --corner tt,ss_cold -j 2
	$(SIGNOFF) sim tools/plots.toml plot_brownout --corner tt -j 2
	$(SIGNOFF) sim tools/plots.toml plot_powerup --corner tt -j 2
	$(SIGNOFF) sim tools/plots.toml plot_powerup_fast --corner tt -j 2
	$(SIGNOFF) sim tools/plots.toml model --corner tt -j 2
	$(PYTHON) tools/plots.py

# MODEL PARAMETERS (model/ldo_params_tt.txt, committed)
# Written by the model bench's block simulations at typical.
model-params: layout
	$(SIGNOFF) sim signoff/ldo.toml model --corner tt --out build/signoff/model-params
	cp build/signoff/model-params/spec/model/tt/ldo_params.txt model/ldo_params_tt.txt

# OUTPUT-ACCURACY ERROR BUDGET (doc/datasheet.md)
# The accuracy bench at every corner and sweep point, and the 100-sample mismatch run.
error-budget: layout
	$(SIGNOFF) sim signoff/ldo.toml accuracy --out build/signoff/budget-accuracy -j 4
	$(SIGNOFF) sim signoff/ldo.toml mismatch --samples 100 --out build/signoff/budget-mismatch -j 4
	$(PYTHON) tools/error_budget.py build/signoff/budget-accuracy/spec/accuracy build/signoff/budget-mismatch/spec/mismatch

# DATASHEET TABLE
# Every bench at the typical point (tt, 1.8 V, 27 C), then the table against the last whole
# sign-off run of both configurations (make signoff). signoff sim ends with 1 when a pending row
# is missed at that point, which still leaves its figure for the table; a worse end stops here.
TYPICAL_BENCHES := powerup powerup_fast softstart accuracy dropout iq loadstep stability psrr powerup_slow brownout bias model model_powerup

datasheet-table: layout
	$(SIGNOFF) sim signoff/ldo.toml $(TYPICAL_BENCHES) --corner tt --at vdd=1.8 --at temp=27 --samples 0 \
		--out build/signoff/typical -j 4; status=$$?; [ $$status -le 1 ]
	$(PYTHON) tools/datasheet_table.py build/signoff/typical/spec/values.csv \
		build/signoff/ldo/spec/values.csv build/signoff/ldo_core/spec/values.csv

# MAIN JOB
# Power-up and the 0.1 to 5 mA load step at typical, figures printed.
demo:
	$(SIGNOFF) sim signoff/ldo.toml powerup loadstep --corner tt

CONFIGS := ldo_core ldo_pass ldo_divider ldo_cout ldo_macro ldo

signoff: layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run signoff/$$config.toml || status=1; done; exit $$status

clean:
	rm -rf build spec
