PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := cpole_lo cpole_hi replica comparator idac bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl sim check test clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem runs started together can exit 1 with no netlist unless HOME has .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o ../$(@D) $*.sch
	@test -s $@

clean:
	rm -rf build
