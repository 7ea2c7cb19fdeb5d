PYTHON  ?= python3
CORNER  ?= tt
CONFIGS := signoff/chortune.toml
RTL     := rtl/chortune_logic.sv rtl/band_search.sv rtl/swallow_counter.sv
LOGIC   := build/logic/chortune_logic.so

.PHONY: all tables logic sim test clean

all: tables logic

# the tables are committed for reading and rebuilt on every build
tables:
	$(PYTHON) gmid/sweep.py

logic: $(LOGIC)

# vlnggen names the library after the first .v argument, so with .sv sources it writes '.so'
$(LOGIC): $(RTL)
	rm -rf build/logic && mkdir -p build/logic
	cd build/logic && ngspice vlnggen -- --top-module chortune_logic $(abspath $(RTL)) > vlnggen.log 2>&1
	mv build/logic/.so $@

sim: all
	signoff sim signoff/chortune.toml settle --corner tt
	mkdir -p doc/plots
	$(PYTHON) benches/plot_settle.py build/signoff/chortune.sim.settle/spec/settle/tt/settle.dat 2444 doc/plots/settle_tt.png

test: all
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# one bench at one corner, such as 'make bench-settle CORNER=ss_hot'
bench-%: all
	signoff sim signoff/chortune.toml $* --corner $(CORNER)

clean:
	rm -rf build
