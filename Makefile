# ------------------------------------------------------------------------------
# Makefile   NatTankVCO benches, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON ?= python3
CONFIGS = signoff/nattankvco.toml signoff/nattankvco_core.toml

MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all osc test unit signoff layout layout-png tail-sweep clean

# osc bench at typical
all: osc

osc:
	signoff sim signoff/nattankvco.toml osc --corner tt

# unit tests, then every configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# drawn core, written to build/layout/core.gds
layout:
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/core.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep "drc errors" build/layout/magic.log
	@test -f build/layout/core.gds

# picture of the drawn core
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/core.gds doc/core_layout.png

# amplitude against tail current at typical
tail-sweep:
	$(PYTHON) scripts/tail_sweep.py --out doc/tail_sweep.rst --plot doc/tail_sweep.png

clean:
	rm -rf build
