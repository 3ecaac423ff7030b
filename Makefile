PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3
export PDK_ROOT PDK

CELLS := cpole_lo cpole_hi replica comparator idac bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
COSIM := build/rtl/ragtune_ctrl_cosim.vvp

.PHONY: all setup netlists rtl logic sim check test plots clean

all: netlists rtl

setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# xschem runs started together can exit 1 with no netlist unless HOME has .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o ../$(@D) $*.sch
	@test -s $@

rtl: $(COSIM)

$(COSIM): rtl/ragtune_ctrl.sv rtl/ragtune_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s ragtune_ctrl_cosim -o $@ rtl/ragtune_ctrl_cosim.sv rtl/ragtune_ctrl.sv

# self-checking bench and reset test of ragtune_ctrl, printing failures and reset_unknowns
logic: build/rtl/ragtune_ctrl_tb.vvp build/rtl/reset_tb.vvp
	vvp -n build/rtl/ragtune_ctrl_tb.vvp
	vvp -n build/rtl/reset_tb.vvp

build/rtl/ragtune_ctrl_tb.vvp: rtl/ragtune_ctrl.sv benches/logic/ragtune_ctrl_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s ragtune_ctrl_tb -o $@ $^

build/rtl/reset_tb.vvp: rtl/ragtune_ctrl.sv benches/logic/reset_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s reset_tb -o $@ $^

test: setup
	$(PYTHON) -m pytest -q tests

sim: setup all
	signoff sim signoff/ragtune.toml calibrate --corner tt

check: setup all test
	@status=0; for config in $(CONFIGS); do case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# datasheet plots, from the tuned bench at every corner without mismatch
plots: setup all
	signoff sim signoff/ragtune.toml tuned --samples 0
	$(PYTHON) -m ragtune.plots build/signoff/ragtune.sim.tuned doc

clean:
	rm -rf build

# complex-pole cells drawn in Magic from the kit's device generators
.PHONY: layout layout-pictures
all: layout
layout: netlists
	$(PYTHON) layout/cpole.py

# layout pictures for the datasheet
layout-pictures: layout
	$(PYTHON) layout/cpole.py --pictures
