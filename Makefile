PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3
export PDK_ROOT PDK

CELLS := cpole_lo cpole_hi replica comparator idac bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
COSIM := build/rtl/ragtune_ctrl_cosim.vvp

.PHONY: all setup netlists rtl logic flow sim check test plots datasheet mismatch crossed crossed-calibrate twotone clean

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

# self-checking bench of ragtune_ctrl on the model's replica periods at every locked corner, and the reset test
# LOGIC_PERIODS names a folder of CORNER/periods.csv to use in place of a fresh model run
LOGIC_CONFIG ?= signoff/ragtune.toml
LOGIC_PERIODS ?=
LOGIC_MODEL := build/logic/model

logic: build/rtl/ragtune_ctrl_tb.vvp build/rtl/reset_tb.vvp
	@mkdir -p build/logic
ifeq ($(LOGIC_PERIODS),)
	@signoff sim $(LOGIC_CONFIG) model --samples 0 -j 2 --out $(LOGIC_MODEL) > build/logic/model.log 2>&1 \
	  || { echo "model run failed, see build/logic/model.log" >&2; exit 1; }
	@$(PYTHON) -m ragtune.logic $(LOGIC_MODEL)/spec/model --work build/logic
else
	@$(PYTHON) -m ragtune.logic $(LOGIC_PERIODS) --work build/logic
endif

build/rtl/ragtune_ctrl_tb.vvp: rtl/ragtune_ctrl.sv benches/logic/ragtune_ctrl_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s ragtune_ctrl_tb -o $@ $^

build/rtl/reset_tb.vvp: rtl/ragtune_ctrl.sv benches/logic/reset_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s reset_tb -o $@ $^

# stock OpenROAD flow of ragtune_ctrl in build/flow, printing violations and the worst slack of both corners
flow:
	$(PYTHON) flow/run_flow.py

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

# datasheet table, calibration trace and response plots from the sign-off run that make check leaves
datasheet: setup
	$(PYTHON) -m ragtune.datasheet build/signoff/ragtune "sign-off run at $$(git rev-parse --short HEAD)"
	$(PYTHON) -m ragtune.plots --calibration build/signoff/ragtune doc
	$(PYTHON) -m ragtune.plots build/signoff/ragtune doc

# fresh mismatch draws at the corners where the tuned, ring and model rows are tightest, on a seed that CI does not use
# a miss in one still runs the others
mismatch: setup all
	@status=0; \
	signoff sim signoff/ragtune.toml tuned --corner ff_cold,ss_cold --samples 50 --seed 6029 --out build/mismatch/tuned || status=1; \
	signoff sim signoff/ragtune.toml ring --corner ff_cold --samples 50 --seed 6029 --out build/mismatch/ring || status=1; \
	signoff sim signoff/ragtune.toml model --corner tt --samples 50 --seed 6029 --out build/mismatch/model || status=1; \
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
	$(PYTHON) -m ragtune.table $(CROSSED) build/crossed/short/*/spec > build/crossed/table.md
	@cat build/crossed/table.md

crossed-calibrate: setup all
	@mkdir -p build/crossed/calibrate
	-printf '%s\n' $(CROSSED_CALIBRATE) | xargs -P 2 -I @ sh -c \
	  'signoff sim $(CROSSED) calibrate --corner @ --samples 0 -j 1 --out build/crossed/calibrate/@ > build/crossed/calibrate/@.log 2>&1'
	$(PYTHON) -m ragtune.table $(CROSSED) build/crossed/calibrate/*/spec > build/crossed/calibrate.md
	@cat build/crossed/calibrate.md

# two-tone record through the large-signal model at every corner, and one level on transistors at tt
# a failed corner still leaves its row in the table
RECORDS := benches/records/records.toml

twotone: setup all
	@status=0; export OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1; \
	signoff sim $(RECORDS) twotone --corner $(LOCKED_CORNERS) --samples 0 -j 2 --out build/records/twotone || status=1; \
	signoff sim $(RECORDS) twotone_transistors --corner tt --samples 0 --out build/records/twotone_transistors || status=1; \
	$(PYTHON) benches/records/twotone_doc.py build/records/twotone build/records/twotone_transistors doc || status=1; \
	exit $$status

clean:
	rm -rf build

# complex-pole cells and the replica drawn in Magic from the kit's device generators, extracted with their fingers merged
DRAWN := cpole_lo cpole_hi replica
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

# records through the model, outside CI: the channel at the locked corners with mismatch, and calibration over a
# supply and temperature grid at typical passives
LOCKED_CORNERS := tt,ss_hot,ss_hot_lowcap,ss_cold,ff_cold
GRID_CORNERS := $(shell awk '/^\[\[corner\]\]/ {corner = 1} corner && $$1 == "name" {gsub(/"/, "", $$3); printf "%s%s", sep, $$3; sep = ","; corner = 0}' $(RECORDS))
.PHONY: channel sweep

channel: setup all
	@mkdir -p build/records
	signoff sim $(RECORDS) channel --corner $(LOCKED_CORNERS) --samples 0 -j 2 --out build/records/channel_nominal > build/records/channel_nominal.log 2>&1 || true
	signoff sim $(RECORDS) channel --corner $(LOCKED_CORNERS) --samples 3 -j 2 --out build/records/channel > build/records/channel.log 2>&1 || true
	$(PYTHON) -m ragtune.table $(RECORDS) build/records/channel_nominal/spec build/records/channel/spec > build/records/channel.md
	$(PYTHON) -m ragtune.table --rst $(RECORDS) build/records/channel_nominal/spec build/records/channel/spec > doc/records_channel.rst
	@cat build/records/channel.md

sweep: setup all
	@mkdir -p build/records
	signoff sim $(RECORDS) channel --corner $(GRID_CORNERS) --samples 0 -j 2 --out build/records/sweep > build/records/sweep.log 2>&1 || true
	$(PYTHON) -m ragtune.table $(RECORDS) build/records/sweep/spec > build/records/sweep.md
	$(PYTHON) -m ragtune.table --rst $(RECORDS) build/records/sweep/spec > doc/records_sweep.rst
	@cat build/records/sweep.md
