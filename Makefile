# ------------------------------------------------------------------------------
# Makefile   NatTankVCO benches, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON ?= python3
CONFIGS = signoff/nattankvco.toml signoff/nattankvco_core.toml

.PHONY: all osc test unit signoff tail-sweep clean

# osc bench at typical
all: osc

osc:
	signoff sim signoff/nattankvco.toml osc --corner tt

# unit tests, then every configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# amplitude against tail current at typical
tail-sweep:
	$(PYTHON) scripts/tail_sweep.py --out doc/tail_sweep.rst --plot doc/tail_sweep.png

clean:
	rm -rf build
