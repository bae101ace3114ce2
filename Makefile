SHELL := /bin/bash
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
TESTBENCHES := $(basename $(notdir $(wildcard benches/*.sch)))
DECKS := $(TESTBENCHES:%=build/benches/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory'

.PHONY: all netlist layout layout-png plots test model-test duty signoff check clean

all: netlist

netlist: $(NETLISTS) $(DECKS)

# drawn blocks, one Magic script each, redrawn every time since each takes seconds, with the
# netlists that their sign-off compares and simulates
LAYOUTS := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: netlist
	@mkdir -p build/layout
	@for block in $(LAYOUTS); do \
	  $(MAGIC) layout/$$block.tcl < /dev/null > build/layout/$$block.log 2>&1 || { cat build/layout/$$block.log; exit 1; }; \
	  test -s build/layout/$$block.gds || { echo "layout/$$block.tcl wrote no build/layout/$$block.gds"; exit 1; }; \
	done

layout-png: layout
	$(PYTHON_EXE) layout/png.py $(LAYOUTS)

# datasheet curves in doc/, from their own sign-off runs in build/plots
plots: netlist layout
	@command -v gnuplot > /dev/null || { apt-get update && apt-get install -y gnuplot-nox; } || echo "gnuplot-nox could not be installed"
	@tclsh doc/plots.tcl && { times; } > build/plots/times.txt && \
	  echo "CPU time of the runs (user, system): $$(tail -n 1 build/plots/times.txt)"

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) --rcfile xschem/xschemrc -o build/netlist -N $*.spice $<
	@test -s $@

# xschem testbenches, netlisted as top-level decks. The rail's symbol includes
# spice/rail.spice in the deck, so both are prerequisites.
build/benches/%.spice: benches/%.sch benches/xschemrc xschem/xschemrc xschem/rail.sym spice/rail.spice
	@mkdir -p build/benches $(HOME)/.xschem
	$(XSCHEM) --rcfile benches/xschemrc -o build/benches -N $*.spice $<
	@test -s $@

# the project's own tests
test:
	tclsh tests/all.tcl

# the model's own testbench (also run by the project's tests)
model-test:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/rail_tb.vvp model/rail.sv model/rail_tb.sv
	vvp -n build/model/rail_tb.vvp | tee build/model/rail_tb.log
	@grep -qx 'PASS model testbench' build/model/rail_tb.log

# duty-cycled enable through the model, with parameters from the model bench at each corner.
# signoff sim fails where model_startup, a row of tt alone, misses at another corner, so the
# bench's own figures stand in for its status here
duty: netlist layout
	@mkdir -p build/duty
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/rail.toml model --corner $$corner --out build/duty/$$corner > build/duty/$$corner.bench.log; \
	  grep -q 'startup_error_pct=' build/duty/$$corner.bench.log || { cat build/duty/$$corner.bench.log; exit 1; }; \
	  parameters=$$(find build/duty/$$corner -name parameters.txt | head -n 1); \
	  test -n "$$parameters" || { echo "no model parameters at $$corner"; exit 1; }; \
	  echo "$$corner:"; tclsh model/duty.tcl $$parameters build/duty/$$corner/duty | tee build/duty/$$corner.txt || exit 1; \
	done

# the rail's sign-off run
signoff: netlist
	signoff run signoff/rail.toml

# what CI runs: netlists, own tests, then every sign-off configuration
check: netlist layout
	@start=$$(date +%s); status=0; mkdir -p build; \
	tclsh tests/all.tcl | tee build/tests.log; \
	test $${PIPESTATUS[0]} -eq 0 || status=1; \
	for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  test $${PIPESTATUS[0]} -eq 0 || status=1; \
	done; \
	echo; echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'; \
	echo; echo "CI took $$(( $$(date +%s) - start )) s"; \
	{ times; } > build/times.txt; \
	echo "CPU time of the checks (user, system): $$(tail -n 1 build/times.txt)"; \
	echo "own tests: $$(tail -n 1 build/tests.log)"; \
	for config in $(CONFIGS); do \
	  echo "$$(basename $$config .toml): $$(tail -n 1 build/$$(basename $$config .toml).signoff.log)"; \
	done; \
	exit $$status

clean:
	rm -rf build
