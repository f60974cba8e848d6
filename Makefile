# Aglet: build every cell and view, then sign off.

SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := aglet_tspcff_1
CONFIG := signoff/aglet.toml

.PHONY: all views cell signoff check test update clean

all: signoff

# PYTHON ENVIRONMENT
$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# LAYOUT, LEF AND VERILOG
views: $(VENV)/ready
	$(PY) -m aglet.build $(CELLS)
	$(PY) -m aglet.verilog --out build/verilog $(CELLS)

# One cell's layout and LEF, and nothing else
cell: $(VENV)/ready
	@test -n "$(CELL)" || { echo "usage: make cell CELL=name"; exit 2; }
	$(PY) -m aglet.build $(CELL)

signoff: views
	signoff run $(CONFIG)

test: $(VENV)/ready
	$(PY) -m pytest -q tests

check: test
	$(MAKE) all

# Copy the built LEF and Verilog over the committed views, after a deliberate change
update: views
	cp $(foreach c,$(CELLS),build/lef/$(c).lef) lef/
	cp $(foreach c,$(CELLS),build/verilog/$(c).v) verilog/

clean:
	rm -rf build
