# gatefeed_ldo
PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic

.PHONY: all test headroom ff3-sweep demo layout signoff clean

all: gmid layout

include tools/gmid.mk

test:
	$(PYTHON) -m pytest -q tests

# RUNS NAMED BY THE DESIGN REVIEW
headroom:
	$(PYTHON) tools/headroom.py

ff3-sweep:
	$(PYTHON) tools/ff3_sweep.py

# LAYOUT
# Magic exits 0 even when the script stops on an error, so the GDS is removed first and
# must be there afterwards.
layout: build/layout/ldo_core.gds

build/layout/ldo_core.gds: layout/ldo_core.tcl
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ldo_core.tcl < /dev/null
	test -f $@

# MAIN JOB
# Power-up and the 0.1 to 5 mA load step at typical, figures printed.
demo:
	$(SIGNOFF) sim signoff/ldo.toml powerup loadstep --corner tt

signoff:
	$(SIGNOFF) run signoff/ldo.toml

clean:
	rm -rf build spec
