PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/test_mode_cosim.so
CORNER ?= tt

.PHONY: all setup cosim tables idle test blocks crossover trade recovery lint clean

all: cosim

setup: build/setup.done

build/setup.done: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

cosim: $(COSIM)

# vlnggen names its library after the first .v file it is given
$(COSIM): rtl/test_mode.sv rtl/test_mode_cosim.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	ln -s ../../rtl/test_mode_cosim.sv build/cosim/test_mode_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module test_mode_cosim test_mode_cosim.v ../../rtl/test_mode.sv > vlnggen.log 2>&1
	test -f $@

tables: setup
	for corner in tt ss ff; do $(PYTHON) tools/tables.py --corner $$corner || exit 1; done

idle: setup cosim
	signoff sim signoff/samtern.toml idle --corner $(CORNER) --at coupling=1 --samples 0

test: setup cosim
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

BLOCKS := opamp_loop opamp_noise comparator_high comparator_low latch bias window driver bridge sense supervisor

blocks: setup
	for bench in $(BLOCKS); do signoff sim signoff/samtern.toml $$bench --corner $(CORNER) || exit 1; done

crossover: setup
	$(PYTHON) model/behavioural.py crossover

trade: setup
	$(PYTHON) model/behavioural.py trade

recovery: setup
	for corner in tt ss_cold; do signoff sim signoff/samtern.toml recovery --corner $$corner --out build/recovery_$$corner || exit 1; done

lint:
	verilator --lint-only -Wall -sv --top-module test_mode_cosim rtl/test_mode_cosim.sv rtl/test_mode.sv

clean:
	rm -rf build
