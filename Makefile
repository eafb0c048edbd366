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

COSIM := build/cosim/haalo_encoder.so
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

.PHONY: all install cosim tables sim mc blocks measure-tests test core-gds model-check datasheet clean

all: cosim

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
tables:
	$(PYTHON) -m haalo.tables

blocks: cosim
	@set -e; for bench in $(BLOCK_BENCHES); do \
		for corner in tt ss_cold ff_hot; do $(PYTHON) -m haalo.blocks $$bench $$corner; done; \
	done
	$(PYTHON) -m haalo.blocks clock_gen tt ss_cold ff_hot fs_mhz=250

sim: cosim
	@test -n "$(corner_$(CORNER))" || { echo "CORNER must be tt, ss or ff"; exit 1; }
	$(SIGNOFF) sim signoff/haalo.toml ramp --corner $(corner_$(CORNER)) $(at_args)
	@find build/signoff/haalo.sim.ramp -name ramp_codes.txt -exec sh -c \
		'echo "input_v code ($$1)"; cat "$$1"' _ {} \;

mc: cosim
	$(SIGNOFF) sim signoff/haalo.toml offset --corner $(corner_$(CORNER)) --samples 30

core-gds model-check datasheet:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
measure-tests:
	$(PYTHON) -m pytest -q tests

test: install cosim measure-tests
	@set -e; for config in $(RUNS); do $(SIGNOFF) run $$config; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
