# ============================================================================
# Makefile   miyori-rx build, benches, tests and sign-off
# ============================================================================

SHELL      := /bin/bash
CONFIG     := signoff/miyori.toml
CORNER     ?= tt

.PHONY: deps all model unit lane phases signoff wires-double test pending plots sweeps clean

all: model

deps:
	bash .ci/deps.sh

# ----------------------------------------------------------------------------
# Link model and tools
# ----------------------------------------------------------------------------

model: build/bin/lanetool build/bin/clocktool
	$(MAKE) -s -C model

build/bin/lanetool: benches/lane/lanetool.cpp
	@mkdir -p build/bin
	g++ -std=c++17 -O2 -Wall -Wextra -o $@ $<

build/bin/clocktool: benches/clock/clocktool.cpp
	@mkdir -p build/bin
	g++ -std=c++17 -O2 -Wall -Wextra -o $@ $<

# ----------------------------------------------------------------------------
# Unit tests of the tools and measurements
# ----------------------------------------------------------------------------

unit: model
	bash tests/run_unit.sh

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

lane: deps model
	signoff sim $(CONFIG) lane --corner $(CORNER)

phases: model
	bash benches/phases/run.sh build/phases $(CORNER)

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: model
	signoff run $(CONFIG)

wires-double: model
	signoff run $(CONFIG) -D wires=double

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: deps unit
	bash tests/run_signoff.sh $(CONFIG)

# ----------------------------------------------------------------------------
# Tables and plots
# ----------------------------------------------------------------------------

sweeps:
	@mkdir -p build/sweeps
	bash benches/sweeps/header.sh tt > build/sweeps/header_tt.spice
	bash benches/sweeps/header.sh ss > build/sweeps/header_ss.spice
	bash benches/sweeps/gmid_tables.sh build/sweeps/gmid
	bash benches/sweeps/delay.sh build/sweeps/delay build/sweeps/header_tt.spice build/sweeps/header_ss.spice doc/tables

plots: model
	bash .ci/deps.sh plots
	bash doc/plots/run.sh $(LANE_RUN)

clean:
	rm -rf build
