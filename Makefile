# ------------------------------------------------------------------------------
# Makefile   NatTankVCO benches, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON ?= python3
CONFIGS = signoff/nattankvco.toml signoff/nattankvco_core.toml

.PHONY: all osc test unit signoff tail-sweep crossings mismatch clean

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

# budgets at the corner crossings, on the schematic
CROSSINGS = ss_cold_high_supply,ff_hot_low_supply,ss_cold_low_passives,ss_cold_low_passives_high_supply,ff_hot_high_passives,ff_hot_high_passives_low_supply
crossings:
	$(PYTHON) scripts/sweep.py --title "corner crossings" --corners $(CROSSINGS) \
	  --benches pdown,osc,tuning --out build/sweeps/crossings --doc doc/crossings.rst

# budgets in ten mismatch samples at the outer corners, on the schematic
mismatch:
	$(PYTHON) scripts/sweep.py --title "mismatch at the outer corners" --corners ss_cold,ff_hot \
	  --benches osc,tuning --samples 10 --out build/sweeps/mismatch --doc doc/mismatch.rst

clean:
	rm -rf build
