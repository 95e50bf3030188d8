PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/test_mode_cosim.so
CORNER ?= tt

.PHONY: all setup cosim rating tables idle test blocks crossover trade recovery crossings montecarlo idlenoise thd1k layout extract picture plots lint logic flow clean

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

# the device-rating probes that the battery and rating benches include
rating: build/rating.spice

build/rating.spice: benches/rating.py $(wildcard cells/*.spice)
	$(PYTHON) benches/rating.py $@

tables: setup
	for corner in tt ss ff; do $(PYTHON) tools/tables.py --corner $$corner || exit 1; done

idle: setup cosim extract
	signoff sim signoff/samtern.toml idle --corner $(CORNER) --at coupling=1 --samples 0

# Both configurations run at once, the core's on one core and the whole circuit's on seven. On the
# slowest machine of this kind that has run CI, eight runs at once finished in 4,499 s against 5,449 s
# with five, but some tone and testmode runs then passed signoff's 30 minutes a run, so those benches
# are allowed 60 (design notes, Simulation time of CI).
SIGNOFF_JOBS_core := 1
SIGNOFF_JOBS_samtern := 7

test: setup cosim extract rating
	$(PYTHON) -m pytest -q tests
	pids=""; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
		signoff run $$config -j $$(case $$name in core) echo $(SIGNOFF_JOBS_core);; *) echo $(SIGNOFF_JOBS_samtern);; esac) > build/$$name.signoff.log 2>&1 & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; exit $$status

BLOCKS := opamp_loop opamp_noise comparator_high comparator_low latch bias window driver bridge sense supervisor

blocks: setup
	for bench in $(BLOCKS); do signoff sim signoff/samtern.toml $$bench --corner $(CORNER) || exit 1; done

crossover: setup
	$(PYTHON) model/behavioural.py crossover

layout: setup
	$(PYTHON) layout/core.py

# the whole-circuit benches simulate Magic's extraction of the core, reduced by layout/reduce.py
extract: layout
	signoff extract layout/extract.toml core window opamp
	for cell in core window opamp; do $(PYTHON) layout/reduce.py build/extracted/$$cell.spice build/extracted/$${cell}_reduced.spice || exit 1; done

# the datasheet's plots, from an idle, a tone and a model run at tt
PLOTS := build/records/plots
plots: setup cosim extract rating
	signoff sim signoff/samtern.toml idle --corner tt --at coupling=1 --samples 0 --out $(PLOTS)/idle
	signoff sim signoff/samtern.toml tone --corner tt --out $(PLOTS)/tone
	signoff sim signoff/samtern.toml model --corner tt --out $(PLOTS)/model
	$(PYTHON) tools/plots.py --idle $(PLOTS)/idle/spec/idle/tt_coupling_1.0/idle.txt --tone $(PLOTS)/tone/spec/tone/tt/tone.txt \
		--parameters $(PLOTS)/model/spec/model/tt/parameters.json

# doc/core_layout.png is committed; this target remakes it from the drawn core
picture: layout
	klayout -zz -r layout/picture.py -rd gds=build/gds/core.gds -rd png=doc/core_layout.png -rd width=760 -rd height=1000

# records made outside CI, each left in build/records/NAME/spec
SWEEPS := signoff/records/sweeps.toml
CROSSINGS := ss_cold_low,ss_hot_high,ss_hot_low,ff_hot_low,ff_hot_high,ff_cold_high,ff_cold_low
JOBS ?= 8

# the bridge sees neither VDD18 nor the passives, so it runs once at each process and temperature
BRIDGE_CROSSINGS := ss_cold_low ss_hot_low ff_hot_low ff_cold_low

# a row missed at a crossing is part of the record, so the second run goes ahead and the target fails at the end
crossings: setup cosim extract rating
	status=0; \
	signoff sim $(SWEEPS) idle battery stability opamp_loop opamp_noise comparator_high comparator_low comparator_offset latch bias \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/records/crossings || status=1; \
	signoff sim $(SWEEPS) window driver sense supervisor \
		--corner $(CROSSINGS) --at vbat=2.7,3.6,4.8 -j $(JOBS) --out build/records/crossings_battery || status=1; \
	for corner in $(BRIDGE_CROSSINGS); do \
		signoff sim $(SWEEPS) bridge --corner $$corner --at vbat=2.7,3.6,4.8 --out build/records/crossings_bridge_$$corner || status=1; \
	done; \
	exit $$status

montecarlo: setup cosim extract
	signoff sim $(SWEEPS) idle comparator_offset opamp_loop --corner tt --samples 50 -j $(JOBS) --out build/records/montecarlo

idlenoise: setup cosim extract
	signoff sim $(SWEEPS) idlenoise --corner tt -j $(JOBS) --out build/records/idlenoise

thd1k: setup cosim extract
	signoff sim $(SWEEPS) thd1k --corner tt --out build/records/thd1k

trade: setup
	$(PYTHON) model/behavioural.py trade

recovery: setup cosim extract
	for corner in tt ss_cold; do signoff sim signoff/samtern.toml recovery --corner $$corner --out build/recovery_$$corner || exit 1; done

lint:
	verilator --lint-only -Wall -sv --top-module test_mode_cosim rtl/test_mode_cosim.sv rtl/test_mode.sv

# the test-mode bench and reset test in Icarus; the RTL takes the benches' timescale
logic:
	rm -rf build/logic
	mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -s test_mode_tb -o build/logic/test_mode_tb.vvp benches/logic/test_mode_tb.sv benches/logic/test_mode_model.sv rtl/test_mode.sv
	iverilog -g2012 -Wall -Wno-timescale -s reset_tb -o build/logic/reset_tb.vvp benches/logic/reset_tb.sv rtl/test_mode.sv
	for bench in test_mode_tb reset_tb; do \
		vvp -N build/logic/$$bench.vvp > build/logic/$$bench.log; status=$$?; \
		cat build/logic/$$bench.log; \
		test $$status -eq 0 || { echo "$$bench exited with $$status" >&2; exit 1; }; \
	done
	grep -Eq '^failures = [0-9]+$$' build/logic/test_mode_tb.log || { echo "test_mode_tb printed no failures line" >&2; exit 1; }
	grep -Eq '^unknown_outputs = [0-9]+$$' build/logic/reset_tb.log || { echo "reset_tb printed no unknown_outputs line" >&2; exit 1; }

# the stock OpenROAD flow on the test-mode logic, in build/flow
flow:
	bash flow/run.sh

clean:
	rm -rf build
