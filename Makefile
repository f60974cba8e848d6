# Aglet: build every cell and view, characterise, then sign off.

SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/aglet.toml

# CELLS AND CORNERS
# One module in aglet/cells for each drawn cell, the corners in aglet/characterise/corners.py, and the kit's
# flip-flop that the reference run characterises by our own method and judges against the kit's tables
CELLS := $(shell $(PYTHON) -m aglet.cells)
CORNERS := $(shell $(PYTHON) -m aglet.characterise.corners)
TYPICAL := $(firstword $(CORNERS))
KIT_CELLS := $(shell $(PYTHON) -m aglet.characterise.cells --kit)
$(if $(and $(CELLS),$(CORNERS),$(KIT_CELLS)),,$(error the cell and corner lists are empty; run make from the project root))
REFERENCE := signoff/reference.toml
KIT_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef

.PHONY: all views roundtrip extract characterise liberty verilog inventory cell signoff reference check test update clean
.PHONY: block-synth block-rtl enable-proof block datasheets datasheets-check

all: signoff

# PYTHON ENVIRONMENT
$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# LAYOUT AND LEF
views: $(VENV)/ready
	$(PY) -m aglet.build $(CELLS)

# GDS read back by Magic, compared with our .mag, and Magic's full DRC on the copy
roundtrip: views
	$(PY) -m aglet.roundtrip $(CELLS)

# One cell's layout, round trip and LEF
cell: $(VENV)/ready
	@test -n "$(CELL)" || { echo "usage: make cell CELL=name"; exit 2; }
	$(PY) -m aglet.build $(CELL)
	$(PY) -m aglet.roundtrip $(CELL)

# EXTRACTION AND CHARACTERISATION
extract: views
	signoff extract $(CONFIG) $(CELLS)
	signoff extract $(REFERENCE) $(KIT_CELLS)

characterise: extract
	$(PY) -m aglet.characterise --corners "$(CORNERS)" $(CELLS) $(KIT_CELLS)

# LIBERTY AND VERILOG
liberty: characterise
	for corner in $(CORNERS); do \
	    $(PY) -m aglet.liberty --corner $$corner --out build/lib/aglet__$$corner.lib \
	        $(foreach c,$(CELLS),build/characterise/$(c)/$$corner/results.json) || exit 1; \
	    $(PY) -m aglet.liberty --corner $$corner --prefix reference --lef $(KIT_LEF) \
	        --out build/reference/lib/reference__$$corner.lib \
	        $(foreach c,$(KIT_CELLS),build/characterise/$(c)/$$corner/results.json) || exit 1; \
	done

verilog: liberty
	$(PY) -m aglet.verilog --out build/verilog --lib build/lib/aglet__$(TYPICAL).lib $(CELLS)

# Every drawn cell in every committed view and signoff list, and one set of corners
inventory:
	$(PYTHON) -m aglet.inventory

# THE BLOCK
# Netlist for the flow, with our cells, the kit's clock gates and every instance name kept
block-synth:
	mkdir -p build/block
	TMPDIR=/tmp yosys -q -l build/block/synth.log -c block/synth.tcl

# The RTL against the reference model on a fixed seed
block-rtl:
	$(PYTHON) block/run_rtl.py --out build/block/rtl

# SAT proof on the mapped netlist that the two clock gates are never enabled together
enable-proof: block-synth
	$(PYTHON) block/enable_proof.py build/block/deser_synth.v

# ORFS places and routes the synthesised netlist on sky130hd with aglet_dbl rows, then OpenSTA times it at both
# corners with the layout's parasitics and writes the SDF that the gate-level runs read.
BLOCK := build/block
BLOCK_WORK := $(BLOCK)/orfs
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/deser/base

block: block-rtl enable-proof views
	@test -d "$(FLOW_HOME)" || { echo "block: FLOW_HOME does not name the OpenROAD-flow-scripts flow folder"; exit 1; }
	rm -rf $(BLOCK_WORK)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/flow/config.mk \
	    WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$$(nproc)
	for view in odb gds v spef; do cp $(BLOCK_RESULTS)/6_final.$$view $(BLOCK)/deser.$$view || exit 1; done
	AGLET_ODB=$(BLOCK)/deser.odb openroad -no_init -exit block/flow/check_grid.tcl > $(BLOCK)/check_grid.log 2>&1 \
	    || { tail $(BLOCK)/check_grid.log; exit 1; }
	grep -E "^(cells|core) " $(BLOCK)/check_grid.log
	$(PY) block/enable_proof.py $(BLOCK)/deser.v --log $(BLOCK)/enable_proof_routed.log
	$(PY) block/timing.py
	for corner in $(CORNERS); do \
	    $(PY) block/run_rtl.py --out $(BLOCK)/gate/$$corner --netlist $(BLOCK)/deser.v \
	        --sdf $(BLOCK)/timing/$$corner/deser.sdf || exit 1; \
	done

# SIGN-OFF
# The reference run comes first, so that the library's verdict is the last line
reference: liberty
	signoff run $(REFERENCE)

# The commit is recorded before the run, for the datasheets that name it
signoff: inventory verilog roundtrip block reference
	$(PY) -m aglet.datasheet --stamp
	signoff run $(CONFIG)

# DATASHEETS
# Written from the whole signoff run that make ends with, so they are made after it and never by it
datasheets: $(VENV)/ready
	$(PY) -m aglet.datasheet --out doc/cells $(CELLS)

# The committed datasheets against ones written again from this run into build/
datasheets-check: $(VENV)/ready
	$(PY) -m aglet.datasheet --out build/datasheets --against doc/cells $(CELLS)

test: extract
	$(PY) -m pytest -q tests

check: test
	$(MAKE) all
	$(MAKE) datasheets-check

# Copy the built LEF, Liberty and Verilog over the committed views, after a deliberate change
update: verilog
	mkdir -p lib
	cp $(foreach c,$(CELLS),build/lef/$(c).lef) lef/
	cp $(foreach c,$(CORNERS),build/lib/aglet__$(c).lib) lib/
	cp $(foreach c,$(CELLS),build/verilog/$(c).v) verilog/

clean:
	rm -rf build
