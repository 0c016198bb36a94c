PYTHON ?= /usr/bin/python3
CONFIG := signoff/clockgen.toml
CORNER ?= tt
LOOP_RUN := build/signoff/clockgen.sim.loop/spec/loop/$(CORNER)
TUNING_RUN := build/signoff/clockgen.sim.tuning/spec/tuning/$(CORNER)

.PHONY: all deps test unit signoff netlist lock tuning-plot timing rtl-check clean layout layout-plot

all: deps

# Debian packages for the measurement scripts and plots
deps:
	@$(PYTHON) -c "import numpy, matplotlib, pytest" 2>/dev/null || \
	  (apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-numpy python3-matplotlib python3-pytest)

# What CI runs: unit tests, the controller's synthesis check, then the whole sign-off
test: deps unit rtl-check signoff

unit:
	$(PYTHON) -m pytest -q

# The ring is simulated from its drawn layout, so its netlist comes first.
# The ring's own configuration runs beside the clock generator's, and its report follows.
signoff: netlist
	@echo "pending items (signoff/pending):"; cat signoff/pending
	@signoff run signoff/ring.toml > build/ring_signoff.log 2>&1 & ring=$$!; \
	  signoff run $(CONFIG); clockgen=$$?; \
	  wait $$ring; ring_status=$$?; \
	  echo "signoff run signoff/ring.toml:"; cat build/ring_signoff.log; \
	  test $$clockgen -eq 0 && test $$ring_status -eq 0

# The clock generator's benches simulate signoff's extraction of the ring with its fingers merged
netlist: layout
	signoff extract signoff/ring.toml ring
	mkdir -p build/netlist
	$(PYTHON) scripts/merge_fingers.py build/extracted/ring.spice build/netlist/ring.spice
	$(PYTHON) scripts/node_wiring.py build/extracted/ring.spice

# Lock run of the loop bench and its plot, with the model's curve beside the settling run's
lock: deps netlist
	signoff sim $(CONFIG) loop --corner $(CORNER); \
	  for made in model_errors.txt comparison_params.json; do \
	    test -s $(LOOP_RUN)/$$made || { echo "the loop bench left no $$made"; exit 1; }; done
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN) doc/plots/lock_$(CORNER).png

# Model parameters of the three corners and of the drift ends, then the pump-code table from them
MODEL_RUN := build/signoff/clockgen.sim.model/spec/model
MODEL_PARAMS := build/model_params
DRIFT_COLD := --at temp=-40 --at vdd=1.89 --at table_only=1
DRIFT_HOT := --at temp=105 --at vdd=1.71 --at table_only=1

model-cases: deps netlist
	mkdir -p $(MODEL_PARAMS)
	for corner in tt ss_hot ff_cold; do \
	  signoff sim $(CONFIG) model --corner $$corner --at params_only=1; \
	  cp $(MODEL_RUN)/$$corner*/model_params.json $(MODEL_PARAMS)/model_$$corner.json || exit 1; \
	done
	for end in tt_cold:tt:"$(DRIFT_COLD)" tt_hot:tt:"$(DRIFT_HOT)" ss_cold:ss_hot:"$(DRIFT_COLD)" ff_hot:ff_cold:"$(DRIFT_HOT)"; do \
	  name=$${end%%:*}; rest=$${end#*:}; corner=$${rest%%:*}; \
	  signoff sim $(CONFIG) model --corner $$corner $${rest#*:}; \
	  cp $(MODEL_RUN)/$$corner*/model_table.json $(MODEL_PARAMS)/table_$$name.json || exit 1; \
	  signoff sim $(CONFIG) model --corner $$corner $$(echo $${rest#*:} | sed 's/table_only/preset_only/'); \
	  cp $(MODEL_RUN)/$$corner*/model_preset.json $(MODEL_PARAMS)/preset_$$name.json || exit 1; \
	done
	$(PYTHON) model/loopmodel.py --write-cases $(MODEL_PARAMS)

pump-table: deps
	$(PYTHON) model/pump_table.py

tuning-plot: deps netlist
	signoff sim $(CONFIG) tuning --corner $(CORNER)
	$(PYTHON) scripts/plot_tuning.py $(TUNING_RUN)/tuning.csv doc/plots/tuning_$(CORNER).png "Tuning bench at $(CORNER), extracted ring"

# Whole transistor loop at ff_cold, timed (R8 of the design review): the ten-cycle bench
timing: deps netlist
	time signoff sim $(CONFIG) cycles --corner ff_cold

# Controller synthesis: Yosys must read it, and no latch may be inferred
rtl-check:
	yosys -q -p "read_slang rtl/*.sv; synth -top clockgen_ctrl; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH*; check -assert"
	iverilog -g2012 -I rtl -o /dev/null rtl/*.sv

# Ring layout: the GDS from the klayout.db script (never committed), and its picture
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

layout:
	$(PYTHON_KLAYOUT) layout/ring.py build/gds/ring.gds

layout-plot: layout
	$(PYTHON_KLAYOUT) layout/ring.py build/gds/ring.gds --plot doc/plots/ring_layout.png

clean:
	rm -rf build
