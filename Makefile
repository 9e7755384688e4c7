PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all setup netlists rtl test lock parameters signoff clean
all: netlists rtl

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

# MODEL PARAMETERS
# The model bench measures the blocks at each corner and writes
# holm/parameters/CORNER.json. signoff sim fails on any missed row, so only a
# missing file stops the target.
parameters: setup all
	for corner in tt ss ff; do \
	  rm -f holm/parameters/$$corner.json; \
	  HOLM_WRITE_PARAMETERS=1 signoff sim signoff/pll.toml model --corner $$corner; \
	  test -s holm/parameters/$$corner.json || exit 1; \
	done

signoff: all
	signoff run signoff/pll.toml

clean:
	rm -rf build
