# ============================================================================
# Makefile   miyori-rx build, benches, tests and sign-off
# ============================================================================

SHELL      := /bin/bash
CONFIG     := signoff/miyori.toml
CORNER     ?= tt
# cores for the compiles below, counted without sign-off's OMP_NUM_THREADS
NPROC      := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

.PHONY: deps all model unit lane phases model-seeds crossings signoff wires-double wires-table test pending plots sweeps clean

all: model

deps:
	bash .ci/deps.sh

# ----------------------------------------------------------------------------
# Link model and tools
# ----------------------------------------------------------------------------

model: build/bin/miyori-link
	$(MAKE) -s -C model -j$(NPROC)

# ----------------------------------------------------------------------------
# Logic on the link model: miyori-link, logic bench, measurement tests
# ----------------------------------------------------------------------------

RTL_SOURCES := $(wildcard rtl/*.sv)
VERILATED   := build/tb/verilated
HOST_BUILD  := build/tb
HOST_CXX    := g++ -std=c++17 -O2 -Wall -Wextra
VERILATOR_INCLUDE = $(shell verilator --getenv VERILATOR_ROOT)/include
HOST_FLAGS  = -Imodel/src -I$(VERILATED) -isystem $(VERILATOR_INCLUDE) -isystem $(VERILATOR_INCLUDE)/vltstd
HOST_LIBS   := $(VERILATED)/Vrx_logic__ALL.a $(VERILATED)/libverilated.a build/model/libmiyori.a

.PHONY: logic-bench link-test logic-gain-sweep FORCE

# The generated makefile defaults to -Os, so the levels are set here.
$(VERILATED)/Vrx_logic__ALL.a: $(RTL_SOURCES)
	@test -n "$(RTL_SOURCES)" || { echo "no rtl/*.sv to verilate" >&2; exit 1; }
	@mkdir -p $(VERILATED)
	verilator --cc -O2 --top-module rx_logic -Mdir $(VERILATED) $(RTL_SOURCES)
	$(MAKE) -s -C $(VERILATED) -j$(NPROC) -f Vrx_logic.mk Vrx_logic__ALL.a libverilated.a \
	    CXX=g++ OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2 CFG_CXXFLAGS_STD=-std=c++17

$(VERILATED)/libverilated.a: $(VERILATED)/Vrx_logic__ALL.a

build/model/libmiyori.a: FORCE
	$(MAKE) -s -C model -j$(NPROC) $(abspath $@)

$(HOST_BUILD)/%.o: tb/%.cpp tb/host.hpp tb/host_measure.hpp $(wildcard model/src/*.hpp) $(VERILATED)/Vrx_logic__ALL.a
	@mkdir -p $(HOST_BUILD)
	$(HOST_CXX) $(HOST_FLAGS) -c -o $@ $<

build/bin/miyori-link: $(HOST_BUILD)/host_main.o $(HOST_BUILD)/host.o $(HOST_BUILD)/host_measure.o $(HOST_LIBS)
	@mkdir -p build/bin
	$(HOST_CXX) -o $@ $^ -pthread

$(HOST_BUILD)/logic_bench: $(HOST_BUILD)/logic_bench.o $(HOST_BUILD)/host.o $(HOST_BUILD)/host_measure.o $(HOST_LIBS)
	$(HOST_CXX) -o $@ $^ -pthread

# the measurement tests need the model library but not the RTL
$(HOST_BUILD)/host_test: tb/host_test.cpp tb/host_measure.cpp tb/host_measure.hpp build/model/libmiyori.a
	@mkdir -p $(HOST_BUILD)
	$(HOST_CXX) -Imodel/src -o $@ tb/host_test.cpp tb/host_measure.cpp build/model/libmiyori.a

logic-bench: $(HOST_BUILD)/logic_bench
	$(HOST_BUILD)/logic_bench --fits tests/cases/link --gain-fits tests/cases/link_gain

link-test: $(HOST_BUILD)/host_test
	$(HOST_BUILD)/host_test

# h1 windows of the gain search against the noise-free eye at every gain
# code, over GAIN_SWEEP_SEEDS seeds, which set GAIN_LIMIT's reset value
GAIN_SWEEP_SEEDS ?= 60

logic-gain-sweep: $(HOST_BUILD)/logic_bench
	@mkdir -p build/logic/gain_sweep
	$(HOST_BUILD)/logic_bench --gain-fits tests/cases/link_gain --gain-sweep $(GAIN_SWEEP_SEEDS) \
	    > build/logic/gain_sweep/sweep.log; status=$$?; cat build/logic/gain_sweep/sweep.log; exit $$status

# ----------------------------------------------------------------------------
# Unit tests of the tools and measurements
# ----------------------------------------------------------------------------

unit: model
	bash tests/run_unit.sh

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

lane: deps model
	signoff sim $(CONFIG) lane --corner $(CORNER) --out build/lane/$(CORNER)

phases:
	signoff sim $(CONFIG) phases --corner $(CORNER) --out build/phases/$(CORNER)

# opening at 1e-12 over eight seeded trainings of one fit, by default the
# last model bench at the corner
SEED_FIT ?= build/model/$(CORNER)/spec/model/$(CORNER)/fit.txt

model-seeds: model
	bash benches/lane/model_seeds.sh $(SEED_FIT) build/model_seeds/$(CORNER)

# model bench at the four crossed corners into build/crossings/NAME, all of
# them or those in CROSSINGS, on CROSSING_JOBS cores; CROSSING_LANE=NAME runs
# the lane bench at that one
CROSSINGS ?=

crossings: model
	bash benches/lane/crossings.sh $(CROSSINGS)

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: model
	signoff run $(CONFIG)

# The double run's figures against those of a whole single run, by default
# the last `make signoff` or `make test`. A row that fails at double load
# ends the double run in SIGNOFF FAIL, and the table is still written.
WIRES_SINGLE ?= build/signoff/miyori

wires-double: model
	signoff run $(CONFIG) -D wires=double --out build/wires/double; run=$$?; \
	$(MAKE) -s wires-table && test $$run -eq 0

wires-table:
	@test -r $(WIRES_SINGLE)/spec/values.csv || { echo "wires-table: no single run in $(WIRES_SINGLE)"; exit 1; }
	@test -r build/wires/double/spec/values.csv || { echo "wires-table: no double run in build/wires/double"; exit 1; }
	{ echo ".. Generated by make wires-table (miyori wires) from $(WIRES_SINGLE) and build/wires/double."; \
	  echo ".. Do not edit."; echo; \
	  build/bin/miyori wires --single $(WIRES_SINGLE)/spec/values.csv --double build/wires/double/spec/values.csv; \
	} > build/wires/table.rst; table=$$?; \
	cp build/wires/table.rst doc/wires_table.rst && test $$table -eq 0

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

# ----------------------------------------------------------------------------
# Logic: lint, reset test and module tests
# ----------------------------------------------------------------------------

.PHONY: logic-lint logic-reset logic-tests

LOGIC_RTL := $(sort $(wildcard rtl/*.sv))
LOGIC_RUN := build/logic

# Icarus and Yosys print warnings without failing, so their logs are read.
logic-lint:
	@mkdir -p $(LOGIC_RUN)/lint
	@test -n "$(LOGIC_RTL)" || { echo "logic-lint: no RTL under rtl/"; exit 1; }
	verilator --lint-only -Wall --top-module rx_logic $(LOGIC_RTL)
	iverilog -g2012 -Wall -s rx_logic -o $(LOGIC_RUN)/lint/rx_logic.vvp $(LOGIC_RTL) \
	    > $(LOGIC_RUN)/lint/iverilog.log 2>&1; status=$$?; cat $(LOGIC_RUN)/lint/iverilog.log; \
	    test $$status -eq 0 && test ! -s $(LOGIC_RUN)/lint/iverilog.log
	yosys -q -l $(LOGIC_RUN)/lint/yosys.log -p 'read_slang $(LOGIC_RTL) --top rx_logic; synth -top rx_logic'
	@! grep -E '^(Warning|ERROR)' $(LOGIC_RUN)/lint/yosys.log
	@echo "logic-lint: Verilator, Icarus and Yosys clean"

logic-reset:
	bash tb/reset_test.sh $(LOGIC_RUN)/reset

logic-tests:
	bash tb/test_logic.sh $(LOGIC_RUN)/tests

# ----------------------------------------------------------------------------
# Logic bench of the sign-off run: reset test and closed-loop cases
# ----------------------------------------------------------------------------

.PHONY: logic-signoff

logic-signoff: $(HOST_BUILD)/logic_bench
	@start=$$(date +%s); \
	bash tb/reset_test.sh build/logic/reset && \
	$(HOST_BUILD)/logic_bench --fits tests/cases/link --gain-fits tests/cases/link_gain && \
	echo "bench_wall_s = $$(( $$(date +%s) - start ))"

# ----------------------------------------------------------------------------
# Logic flow: rx_logic through OpenROAD to the routed layout, parser tests
# ----------------------------------------------------------------------------

.PHONY: flow flow-tests flow-plot

flow:
	SIGNOFF_DIR=build/flow bash flow/run.sh

flow-tests:
	bash flow/test_flow.sh

# The picture is drawn from the last run of `make flow`.
flow-plot:
	$(PYTHON_EXE) flow/plot.py build/flow/results/asap7/rx_logic/base/6_final.gds \
	    $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp doc/plots/flow_routed.png
