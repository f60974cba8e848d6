# Aglet: build every cell and view, characterise, then sign off.

SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := aglet_tspcff_1
CORNERS := tt_025C_1v80 ss_100C_1v60
TYPICAL := tt_025C_1v80
CONFIG := signoff/aglet.toml

.PHONY: all views roundtrip extract characterise liberty verilog cell signoff check test update clean
.PHONY: block-synth block-rtl enable-proof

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

characterise: extract
	$(PY) -m aglet.characterise --corners "$(CORNERS)" $(CELLS)

# LIBERTY AND VERILOG
liberty: characterise
	for corner in $(CORNERS); do \
	    $(PY) -m aglet.liberty --corner $$corner --out build/lib/aglet__$$corner.lib \
	        $(foreach c,$(CELLS),build/characterise/$(c)/$$corner/results.json) || exit 1; \
	done

verilog: liberty
	$(PY) -m aglet.verilog --out build/verilog --lib build/lib/aglet__$(TYPICAL).lib $(CELLS)

signoff: verilog roundtrip
	signoff run $(CONFIG)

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

test: extract
	$(PY) -m pytest -q tests

check: test
	$(MAKE) all

# Copy the built LEF, Liberty and Verilog over the committed views, after a deliberate change
update: verilog
	mkdir -p lib
	cp $(foreach c,$(CELLS),build/lef/$(c).lef) lef/
	cp $(foreach c,$(CORNERS),build/lib/aglet__$(c).lib) lib/
	cp $(foreach c,$(CELLS),build/verilog/$(c).v) verilog/

clean:
	rm -rf build
