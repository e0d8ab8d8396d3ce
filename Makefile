# ------------------------------------------------------------------------------
# Makefile   NatTankVCO benches, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON ?= python3
CONFIGS = signoff/nattankvco.toml signoff/nattankvco_core.toml

MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
JOBS ?= 6

.PHONY: all osc test unit model-lint model-test model-corners signoff layout extract layout-png datasheet-plots tail-sweep crossings mismatch clean

# the drawn core and its extraction with gate and channel resistance
all: extract

# osc bench at typical, without the mismatch samples
osc: extract
	signoff sim signoff/nattankvco.toml osc --corner tt --samples 0

# unit tests, the model's testbench, then every configuration
test: unit model-test signoff

unit:
	$(PYTHON) -m pytest -q tests

# real-number model, linted and run in its testbench on each corner package
MODEL_CORNERS ?= tests/cases/model_corner_tt.sv $(sort $(wildcard model/corners/nattankvco_*.sv))

model-lint:
	@test -n "$(strip $(MODEL_CORNERS))" || { echo "model-lint: no corner package" >&2; exit 1; }
	@status=0; for corner in $(MODEL_CORNERS); do \
	  echo "model-lint $$corner"; \
	  verilator --lint-only --timing -Wall model/nattankvco.vlt $$corner model/nattankvco.sv || status=1; \
	done; exit $$status

model-test: model-lint
	@test -n "$(strip $(MODEL_CORNERS))" || { echo "model-test: no corner package" >&2; exit 1; }
	@mkdir -p build/model; status=0; for corner in $(MODEL_CORNERS); do \
	  name=$$(basename $$corner .sv); \
	  echo "model-test $$corner"; \
	  if ! iverilog -g2012 -Wall -o build/model/$$name.vvp $$corner model/nattankvco.sv model/nattankvco_tb.sv; then \
	    echo "model-test: $$corner does not compile"; status=1; continue; \
	  fi; \
	  vvp -n build/model/$$name.vvp > build/model/$$name.log 2>&1; result=$$?; \
	  cat build/model/$$name.log; \
	  if [ $$result -ne 0 ] || ! grep -qx PASS build/model/$$name.log; then \
	    echo "model-test: $$corner fails"; status=1; \
	  fi; \
	done; exit $$status

signoff: extract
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

# the project's extraction: Magic's netlist of the core with parallel
# fingers merged and each MOS's gate resistance and each varactor's channel
# added, which signoff holds to the schematic and to Magic's capacitance
# through the core's extracted key. The channel is fitted to the kit's
# non-quasi-static model at each process and temperature, with each gate at
# its level in the whole oscillator.
MAGIC_TECH = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
KIT_MODELS = $(PDK_ROOT)/sky130A/libs.tech/combined
OSCILLATOR = circuits/coil.spice circuits/buffer.spice circuits/bias.spice circuits/nattankvco.spice \
             benches/harness.spice

extract: layout
	rm -rf build/extracted/core.spice build/extracted/core_merged.spice build/extracted/core_annotated.spice \
	  build/extracted/channel_fit build/extracted/channel_fit.json
	signoff extract signoff/nattankvco_core.toml core -D core_extracted=
	$(PYTHON) scripts/merge_fingers.py build/extracted/core.spice build/extracted/core_merged.spice
	$(PYTHON) scripts/channel_fit.py build/extracted/core_merged.spice build/extracted/channel_fit.json \
	  --kit $(KIT_MODELS) $(OSCILLATOR:%=--top %) --instance xvco.xdut.xcore \
	  --work build/extracted/channel_fit --jobs $(JOBS) > build/extracted/channel_fit.log \
	  || { cat build/extracted/channel_fit.log; exit 1; }
	$(PYTHON) scripts/gate_resistance.py build/extracted/core_merged.spice build/extracted/core_annotated.spice \
	  --layout build/layout --technology $(MAGIC_TECH) --kit $(KIT_MODELS) \
	  --channel build/extracted/channel_fit.json > build/extracted/gate_resistance.log \
	  || { cat build/extracted/gate_resistance.log; exit 1; }
	@grep "largest" build/extracted/gate_resistance.log
	@grep "exceeds" build/extracted/channel_fit.log || echo "channel_fit: every point within reach of a series resistance"

# picture of the drawn core
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/core.gds doc/core_layout.png

# datasheet plots from fresh runs on the extracted core; the runs also hold
# the datasheet's figures at the three corners
DATASHEET_RUNS = build/signoff/datasheet
datasheet-plots: extract layout-png
	signoff sim signoff/nattankvco.toml tuning --corner ss_cold,tt,ff_hot -j 3 --out $(DATASHEET_RUNS)/tuning
	signoff sim signoff/nattankvco.toml osc pnoise pdown --corner ss_cold,tt,ff_hot --samples 0 -j 6 --out $(DATASHEET_RUNS)/corners
	$(PYTHON) scripts/datasheet_plots.py --out doc \
	  --run "signoff sim on commit $$(git describe --always --dirty), extracted core" \
	  --tuning ss_cold=$(DATASHEET_RUNS)/tuning/spec/tuning/ss_cold/run.log \
	  --tuning tt=$(DATASHEET_RUNS)/tuning/spec/tuning/tt/run.log \
	  --tuning ff_hot=$(DATASHEET_RUNS)/tuning/spec/tuning/ff_hot/run.log \
	  --osc $(DATASHEET_RUNS)/corners/spec/osc/tt --pnoise $(DATASHEET_RUNS)/corners/spec/pnoise/tt

# amplitude against tail current at typical
tail-sweep:
	$(PYTHON) scripts/tail_sweep.py --out doc/tail_sweep.rst --plot doc/tail_sweep.png

# budgets at the corner crossings, on the extracted core
CROSSINGS = ss_cold_high_supply,ff_hot_low_supply,ss_cold_low_passives,ss_cold_low_passives_high_supply,ff_hot_high_passives,ff_hot_high_passives_low_supply
crossings: extract
	$(PYTHON) scripts/sweep.py --title "corner crossings" --corners $(CROSSINGS) \
	  --benches pdown,osc,tuning --jobs $(JOBS) --out build/sweeps/crossings --doc doc/crossings.rst

# budgets in ten mismatch samples at the outer corners, on the extracted core
mismatch: extract
	$(PYTHON) scripts/sweep.py --title "mismatch at the outer corners" --corners ss_cold,ff_hot \
	  --benches osc,tuning --samples 10 --jobs $(JOBS) --out build/sweeps/mismatch --doc doc/mismatch.rst

# fitted model corners, one model bench run each; make -j3 runs them side by
# side, each in its own folder under build/model-corners. A missed
# model_agreement row still leaves a valid fit, so signoff's status is not
# what decides the copy: the bench must have printed its figures.
FIT_CORNERS = tt ss_cold ff_hot

model-corners: $(FIT_CORNERS:%=model-corner-%)

model-corner-%: extract
	-signoff sim signoff/nattankvco.toml model --corner $* --out build/model-corners/$*
	@grep -q '^freq_error_pct = ' build/model-corners/$*/spec/model/$*/command.log \
	  || { echo "model-corners: the model bench did not finish at $*" >&2; exit 1; }
	@commit=$$(git rev-parse HEAD); git diff --quiet HEAD -- . ':!model/corners' || commit="$$commit with local changes"; \
	awk -v command="signoff sim signoff/nattankvco.toml model --corner $*" -v commit="$$commit" \
	  'NR == 3 { print; print "// Made by: " command; print "// From commit: " commit; next } { print }' \
	  build/model-corners/$*/spec/model/$*/nattankvco_corner.sv > model/corners/nattankvco_$*.sv

clean:
	rm -rf build
