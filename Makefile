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
	bash benches/sweeps/run.sh

plots: model
	bash doc/plots/run.sh

clean:
	rm -rf build
