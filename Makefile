PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3
export PDK_ROOT PDK

CELLS := cpole_lo cpole_hi replica comparator idac bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
COSIM := build/rtl/ragtune_ctrl_cosim.vvp

.PHONY: all setup netlists rtl logic sim check test plots mismatch crossed crossed-calibrate twotone clean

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

# fresh mismatch draws at the corners where the tuned and ring rows are tightest, on a seed that CI does not use
# a miss in the first still runs the second
mismatch: setup all
	@status=0; \
	signoff sim signoff/ragtune.toml tuned --corner ff_cold,ss_cold --samples 50 --seed 9107 --out build/mismatch/tuned || status=1; \
	signoff sim signoff/ragtune.toml ring --corner ff_cold --samples 50 --seed 9107 --out build/mismatch/ring || status=1; \
	exit $$status

# crossed corners, outside CI, two simulations at a time
# each corner has its own run folder, so a corner can be rerun alone (CROSSED_CORNERS=fs_cold)
CROSSED := benches/crossed/crossed.toml
CROSSED_CORNERS ?= $(shell awk '/^\[\[corner\]\]/ {corner = 1} corner && $$1 == "name" {gsub(/"/, "", $$3); print $$3; corner = 0}' $(CROSSED))
CROSSED_BENCHES ?= cmloop startup tuned bias_idac
CROSSED_CALIBRATE ?= sf_cold sf_hot fs_cold

crossed: setup all
	@mkdir -p build/crossed/short
	-for corner in $(CROSSED_CORNERS); do \
	  signoff sim $(CROSSED) $(CROSSED_BENCHES) --corner $$corner --samples 0 -j 2 --out build/crossed/short/$$corner \
	    > build/crossed/short/$$corner.log 2>&1; done
	$(PYTHON) benches/crossed/table.py $(CROSSED) build/crossed/short/*/spec > build/crossed/table.md
	@cat build/crossed/table.md

crossed-calibrate: setup all
	@mkdir -p build/crossed/calibrate
	-printf '%s\n' $(CROSSED_CALIBRATE) | xargs -P 2 -I @ sh -c \
	  'signoff sim $(CROSSED) calibrate --corner @ --samples 0 -j 1 --out build/crossed/calibrate/@ > build/crossed/calibrate/@.log 2>&1'
	$(PYTHON) benches/crossed/table.py $(CROSSED) build/crossed/calibrate/*/spec > build/crossed/calibrate.md
	@cat build/crossed/calibrate.md

# two-tone record through the large-signal model at every corner, and one level on transistors at tt
# a failed corner still leaves its row in the table
RECORDS := benches/records/records.toml

twotone: setup all
	@status=0; export OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1; \
	signoff sim $(RECORDS) twotone --samples 0 -j 2 --out build/records/twotone || status=1; \
	signoff sim $(RECORDS) twotone_transistors --corner tt --samples 0 --out build/records/twotone_transistors || status=1; \
	$(PYTHON) benches/records/twotone_doc.py build/records/twotone build/records/twotone_transistors doc || status=1; \
	exit $$status

clean:
	rm -rf build

# complex-pole cells drawn in Magic from the kit's device generators, extracted with their fingers merged
DRAWN := cpole_lo cpole_hi
.PHONY: layout extract layout-pictures
all: extract
layout: $(DRAWN:%=build/layout/%.gds)
extract: $(DRAWN:%=build/pex/%.spice)

build/layout/%.gds: layout/cpole.py
	$(PYTHON) layout/cpole.py $*

build/pex/%.spice: build/layout/%.gds build/xschem/%.spice
	$(PYTHON) layout/cpole.py --extract $*

# layout pictures for the datasheet
layout-pictures: layout
	$(PYTHON) layout/cpole.py --pictures
