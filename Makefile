PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
DRAWINGS := $(wildcard cells/draw/*.py)
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all schematics netlists rtl test lock plots signoff clean
all: netlists rtl

# SCHEMATICS
# The leaf schematics are drawn by their scripts in cells/draw.
schematics:
	@for script in $(DRAWINGS); do $(PYTHON) $$script cells || exit 1; done

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $<
	@test -s $@

# LOGIC
rtl: build/rtl/holm_logic.vvp

build/rtl/holm_logic.vvp: $(wildcard rtl/*.sv)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/pll.toml

clean:
	rm -rf build
