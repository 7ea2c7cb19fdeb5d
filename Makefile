PYTHON  ?= python3
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml signoff/scratch_%,$(wildcard signoff/*.toml))
RTL     := rtl/chortune_logic.sv rtl/band_search.sv rtl/swallow_counter.sv
LOGIC   := build/logic/chortune_logic.so

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all deps tables logic layout sim test clean

all: deps tables logic layout

# packages that the build, the benches and the tests import
deps: build/.deps

build/.deps:
	command -v g++ > /dev/null || (apt-get update -qq && apt-get install -y -qq g++)
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib
	$(KLAYOUT_PYTHON) -c "import klayout.db" 2> /dev/null \
	  || $(KLAYOUT_PYTHON) -m pip install -q --disable-pip-version-check klayout
	mkdir -p build && touch $@

# the tables are committed for reading and rebuilt on every build
tables:
	$(PYTHON) gmid/sweep.py

logic: $(LOGIC)

# vlnggen names the library after the first .v argument, so with .sv sources it writes '.so'
$(LOGIC): $(RTL)
	rm -rf build/logic && mkdir -p build/logic
	cd build/logic && ngspice vlnggen -- --top-module chortune_logic $(abspath $(RTL)) > vlnggen.log 2>&1
	mv build/logic/.so $@

# drawn core, GDS into build/ only
LAYOUTS := cp_core ota
layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=build/extracted/%_merged.spice)

build/layout/%.gds: layout/%.py layout/devices.py
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) $< $@

# the loop runs take the extracted netlist with its fingers merged, at half the cost a step
build/extracted/%_merged.spice: build/layout/%.gds layout/merge.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge.py build/extracted/$*.spice $@

# signoff prints the bench's figures at the end, so the runs' progress is shown from its log
SETTLE_RUN := build/signoff/chortune.sim.settle/spec/settle/tt

# signoff sim exits non-zero while model_agreement has no value, so the plot is made first
# and its status is passed on
sim: all
	@echo "settle at tt, about 30 CPU-minutes: each ngspice run is listed as it ends"
	signoff sim signoff/chortune.toml settle --corner tt & sim=$$!; \
	  sleep 5; tail -n +1 -F --pid=$$sim $(SETTLE_RUN)/command.log 2> /dev/null & \
	  wait $$sim; status=$$?; \
	  mkdir -p doc/plots; \
	  $(PYTHON) benches/plot_settle.py $(SETTLE_RUN)/settle.dat 2444 doc/plots/settle_tt.png || status=1; \
	  [ $$status -eq 0 ] || echo "status $$status: see the rows above; those not met or not measured yet are listed in signoff/pending"; \
	  exit $$status

test: all
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# one bench at one corner, such as 'make bench-settle CORNER=ss_hot'
bench-%: all
	signoff sim signoff/chortune.toml $* --corner $(CORNER)

clean:
	rm -rf build
