PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all setup netlists rtl layout extracted flow crossings layout-plot test lock parameters signoff clean ripple-loop-1mhz ripple-loop-20mhz
all: netlists rtl layout extracted

# SET-UP
# Python packages and the settings folder that xschem needs in HOME.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check scipy matplotlib pytest cocotb
	mkdir -p $(HOME)/.xschem

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $<
	@test -s $@

# LOGIC
AAC_SOURCES := rtl/aac_fsm.sv rtl/holm_logic.sv
LOGIC_SOURCES := $(filter-out rtl/holm_logic.sv,$(wildcard rtl/*.sv))

rtl: build/rtl/holm_logic.vvp build/rtl/holm_logic_fast_track.vvp build/rtl/pll_logic.vvp

build/rtl/holm_logic.vvp: $(AAC_SOURCES)
	@mkdir -p build/rtl
	iverilog -g2012 -s holm_logic -o $@ $^

# The amplitude bench tracks every 8 cycles instead of 512, so that a
# tracking decision fits into a short transistor run.
build/rtl/holm_logic_fast_track.vvp: $(AAC_SOURCES)
	@mkdir -p build/rtl
	iverilog -g2012 -s holm_logic -P holm_logic.TRACK_CYCLES=8 -o $@ $^

build/rtl/pll_logic.vvp: $(LOGIC_SOURCES)
	@mkdir -p build/rtl
	iverilog -g2012 -s pll_logic -o $@ $^

# LAYOUT
# Magic draws the oscillator core with the kit's own device generators.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/vco_core.gds

build/layout/vco_core.gds: layout/vco_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/vco_core.log 2>&1
	@test -s $@ || (tail -20 build/layout/vco_core.log; exit 1)

# The kit's extraction writes every finger as an instance of its own; the
# merged copy is the netlist that the benches simulate (its [[cell]] key
# extracted), and runs about eight times faster with the same frequencies.
extracted: build/layout/vco_core.spice

build/layout/vco_core.spice: build/layout/vco_core.gds build/netlist/vco_core.spice holm/netlist.py
	signoff extract signoff/vco_core.toml -D extracted="" vco_core
	$(PYTHON) -m holm.netlist build/extracted/vco_core.spice $@

# LOGIC THROUGH THE STOCK FLOW
flow:
	flow/run.sh
	grep -A1 "^slack" build/flow/report.txt

layout-plot: build/layout/vco_core.gds
	$${PYTHON_EXE:-python3} tools/plot_layout.py $< doc/plots/vco_core_layout.png "vco_core, drawn layout"

test: setup all
	$(PYTHON) -m pytest -q tests

# TRANSISTOR LOCK AT TYPICAL
# signoff sim exits non-zero when any row of the bench is missed, the model's
# agreement included, so its exit is ignored. The plot is drawn whenever the
# bench finished, and the target fails only when a lock row is not met.
LOCK_RUN := build/signoff/pll.sim.loop/spec/loop/tt
lock: setup all
	-signoff sim signoff/pll.toml loop --corner tt 2>&1 | tee build/lock.log
	$(PYTHON) tools/plot_lock.py $(LOCK_RUN)/loop_result.json doc/plots/lock_tt.png \
	  "Lock from 50 ps at tt, every block transistors (schematic, loop bench)"
	grep -q "^row lock_transistors_typical, met" build/lock.log
	grep -q "^row lock_transistors_count, met" build/lock.log

# CROSSINGS
# Each block bench once at each crossing (make -j8 crossings); a run that
# misses a row or fails is kept in its log and listed at the end.
CROSSING_CORNERS := ss_cold ff_hot_low ff_hot ff_passives_high ss_passives_low
CROSSING_BENCHES := vco window amplitude model
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)@$(corner).log))
CROSSING_AT = $(if $(filter window amplitude,$(1)),--at target=0.6)$(if $(filter window,$(1)), --samples 0)

crossings: $(CROSSING_RUNS)
	@grep -H -E "^row |failed|Error" $^ || true

build/crossings/%.log: all
	@mkdir -p build/crossings
	-signoff sim benches/crossings.toml $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) \
	  $(call CROSSING_AT,$(firstword $(subst @, ,$*))) --out build/signoff/crossings/$* > $@ 2>&1

# TRANSISTOR LOOP UNDER SUPPLY RIPPLE
# The locked loop with 20 mV on vdd at each of RIPPLE_CORNERS side by side,
# run outside CI. On the extracted core a 1 MHz run took about 45 wall
# minutes a corner, with up to three ngspice runs at once while the model's
# parameters are measured. The configuration sits outside signoff/ so that
# CI does not sign it off. Each corner's rows and figures go to its own log,
# build/ripple_loop_FREQUENCY_CORNER.log, met or missed; only a missing
# result fails the target.
RIPPLE_CORNERS ?= tt ss ff

ripple-loop-1mhz ripple-loop-20mhz: ripple-loop-%: setup all
	for corner in $(RIPPLE_CORNERS); do \
	  signoff sim benches/ripple_loop.toml ripple_loop_$* --corner $$corner \
	    --out build/signoff/ripple_loop_$*_$$corner > build/ripple_loop_$*_$$corner.log 2>&1 & \
	done; wait
	@for corner in $(RIPPLE_CORNERS); do \
	  grep -H "^row \|spur" build/ripple_loop_$*_$$corner.log; \
	  test -s build/signoff/ripple_loop_$*_$$corner/spec/ripple_loop_$*/$$corner/ripple_$*_result.json || exit 1; \
	done

# MODEL PARAMETERS
# The model bench measures the blocks at each corner and writes
# holm/parameters/CORNER.json with its own name, its run folder and the
# commit it ran from. The corners run side by side, two ngspice workers each.
# signoff sim fails on any missed row, so only a missing file stops the target.
PARAMETER_CORNERS := tt ss ff

parameters: setup all
	rm -f $(PARAMETER_CORNERS:%=holm/parameters/%.json)
	for corner in $(PARAMETER_CORNERS); do \
	  HOLM_WRITE_PARAMETERS=1 signoff sim signoff/pll.toml model --corner $$corner \
	    --out build/signoff/parameters_$$corner > build/parameters_$$corner.log 2>&1 & \
	done; wait
	@for corner in $(PARAMETER_CORNERS); do \
	  test -s holm/parameters/$$corner.json || { tail -20 build/parameters_$$corner.log; exit 1; }; \
	done

signoff: all
	signoff run signoff/pll.toml

clean:
	rm -rf build
