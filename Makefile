# ==============================================================================
# Makefile : HAALO build, simulation and sign-off commands
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

CORNER ?= tt
VDD    ?=
T      ?=
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
at_args   := $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))
comma     := ,

COSIM    := build/cosim/haalo_encoder.so
CORE_GDS := build/gds/core.gds
CONFIG  := signoff/haalo.toml
CORNERS := tt,ss_cold,ff_hot
JOBS    := -j 2

# signoff run and commit that the datasheet reads; the commit defaults to git's
SIGNOFF_BUILD ?= build/signoff
COMMIT        ?=
commit_args   := $(if $(COMMIT),--commit "$(COMMIT)")

# every [[bench]] whose deck is under benches/blocks
block_list := import tomllib; config = tomllib.load(open("$(CONFIG)", "rb")); \
	print(*(bench["name"] for bench in config.get("bench", []) \
	if bench.get("deck", "").startswith("benches/blocks/")))
BLOCK_BENCHES = $(shell $(PYTHON) -c '$(block_list)')
corner_names  = $(subst $(comma), ,$(CORNERS))

.PHONY: all install cosim tables sim mc blocks logic flow measure-tests test core-gds slice-wires model-check datasheet clean

all: cosim $(CORE_GDS)

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
install:
	bash scripts/install.sh

# encoder for d_cosim, linked by hand because vlnggen leaves no library here
$(COSIM): rtl/haalo_encoder.sv rtl/haalo_encoder_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/haalo_encoder.sv rtl/haalo_encoder_cosim.sv build/cosim/
	cd build/cosim && ngspice vlnggen haalo_encoder_cosim.sv haalo_encoder.sv > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	cd build/cosim && g++ --shared _obj_dir/verilator_shim.o _obj_dir/verilated.o \
		_obj_dir/verilated_threads.o _obj_dir/Vlng__ALL.a -pthread -lpthread -latomic \
		-o haalo_encoder.so

cosim: $(COSIM)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
tables: $(CORE_GDS)
	rm -rf build/tables
	$(SIGNOFF) sim $(CONFIG) tables --corner $(CORNERS) $(JOBS) --out build/tables/sim
	@set -e; for corner in $(corner_names); do \
		cp build/tables/sim/spec/tables/$$corner/gmid_$$corner.csv build/tables/; \
	done
	awk 'FNR > 1 || NR == 1' $(foreach corner,$(corner_names),\
		build/tables/sim/spec/tables/$(corner)/delay_$(corner).csv) > build/tables/delay.csv

# The 250 MS/s clock run goes ahead after a failed bench, and the target fails at the end.
blocks: cosim $(CORE_GDS)
	@test -n "$(BLOCK_BENCHES)" || { echo "make blocks: no block benches in $(CONFIG)"; exit 1; }
	status=0; \
	$(SIGNOFF) sim $(CONFIG) $(BLOCK_BENCHES) --corner $(CORNERS) $(JOBS) --out build/blocks/sim \
		|| status=1; \
	$(SIGNOFF) sim $(CONFIG) clock_gen --corner $(CORNERS) --at fs_mhz=250 $(JOBS) \
		--out build/blocks/clock_gen_250 || status=1; \
	exit $$status

sim: install cosim $(CORE_GDS)
	@test -n "$(corner_$(CORNER))" || { echo "CORNER must be tt, ss or ff"; exit 1; }
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(corner_$(CORNER)) $(at_args)
	@find build/signoff/haalo.sim.ramp -name ramp_codes.txt -exec sh -c \
		'echo "input_v code ($$1)"; cat "$$1"' _ {} \;

mc: cosim $(CORE_GDS)
	$(SIGNOFF) sim $(CONFIG) offset --corner $(corner_$(CORNER)) --samples 30

# encoder bench around the model in Verilator, reset test in Icarus
logic:
	$(SIGNOFF) sim $(CONFIG) logic logic_reset --out build/logic

# encoder through ORFS on sky130hd, timed at the slow and fast corners
flow:
	$(SIGNOFF) sim $(CONFIG) flow --out build/flow

# core layout, drawn from the cell files, then its DRC and LVS
$(CORE_GDS): scripts/core_gds.py scripts/gen_devices.tcl cells/preamp.spice cells/latch.spice \
		cells/ladder.spice cells/core.spice
	$(PYTHON) scripts/core_gds.py

core-gds: $(CORE_GDS)
	$(SIGNOFF) run signoff/core.toml --only drc,lvs

# wire loads of the undrawn slices 13 to 15, from the extracted core
slice-wires: $(CORE_GDS)
	$(SIGNOFF) run signoff/core.toml --only pex
	$(PYTHON) scripts/slice_wires.py

# model against the whole converter's transition levels at tt
model-check: cosim $(CORE_GDS)
	$(SIGNOFF) sim $(CONFIG) model_check --corner tt --out build/model_check

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# The model's run without mismatch, which the datasheet sets beside the
# transistor sine, is made here once beside the sign-off run.
NOMINAL := $(SIGNOFF_BUILD)/../model_nominal

datasheet:
	@test -f $(SIGNOFF_BUILD)/haalo/spec/values.csv || { \
		echo "make datasheet: $(SIGNOFF_BUILD)/haalo/spec/values.csv is missing, run make test first"; \
		exit 1; }
	test -d $(NOMINAL)/spec/model || \
		$(SIGNOFF) sim $(CONFIG) model --corner $(CORNERS) --samples 0 -j 3 --out $(NOMINAL)
	$(PYTHON) scripts/plots.py $(SIGNOFF_BUILD) $(commit_args)
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_BUILD) $(commit_args)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
measure-tests:
	$(PYTHON) -m pytest -q tests

# The core runs first, so the undrawn slices' wire loads are checked against
# its extraction before the converter uses them.
test: install cosim $(CORE_GDS) measure-tests
	$(SIGNOFF) run signoff/core.toml
	$(PYTHON) scripts/slice_wires.py --check
	@set -e; for config in $(filter-out signoff/core.toml,$(RUNS)); do $(SIGNOFF) run $$config; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
