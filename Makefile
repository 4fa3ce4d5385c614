# Dynamic-logic cells for IHP SG13G2

VENV := .venv
# Set when make reads this file, before setup makes the venv, so its users depend on setup
PYTHON := $(VENV)/bin/python
CELLS := $(notdir $(patsubst %/cell.toml,%,$(wildcard cells/*/cell.toml)))

.PHONY: all setup layout extract char verilog datasheet views block block-run signoff template test clean

all: setup views block signoff

# Python packages go into the project's own folder
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# Generated layouts, written into build/
layout: setup
	$(PYTHON) -m layout.build $(CELLS)

extract: layout
	signoff extract signoff/dyn.toml $(CELLS)

# Liberty at every corner from the extracted netlists, written into build/lib
char: setup extract
	$(PYTHON) -m char.run $(CELLS)

# Verilog models and datasheets from the declarations and the Liberty
verilog: setup char
	$(PYTHON) -m char.verilog $(CELLS)

datasheet: setup char
	$(PYTHON) -m char.datasheet $(CELLS)

# Copy the generated views onto their committed paths
views: layout verilog datasheet
	@for cell in $(CELLS); do \
	    cp build/tcl/$$cell.tcl cells/$$cell/$$cell.tcl; \
	    cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; \
	    cp build/verilog/$$cell.v cells/$$cell/$$cell.v; \
	    cp build/datasheet/$$cell.md cells/$$cell/datasheet.md; \
	    echo "views: cells/$$cell/$$cell.tcl, .lef, .v and datasheet.md updated"; \
	done
	@mkdir -p lib && cp build/lib/*.lib lib/ && echo "views: lib/*.lib updated"

# The showcase block, routed from the fresh LEF and GDS and the committed Liberty, timed and simulated
block: setup layout
	$(MAKE) --no-print-directory block-run

# The same from the layouts already built, as test stage 3 runs it beside the characterisation
block-run: setup
	$(PYTHON) -m blocks.flow showcase
	$(PYTHON) -m blocks.timing showcase
	$(PYTHON) -m blocks.simulate --corner tt --strict
	$(PYTHON) -m blocks.simulate --corner ss --strict

# Sign-off, then the speed benches against the Liberty tables and the keeper benches
# against an operating point of each held state
signoff: setup layout
	signoff run signoff/dyn.toml
	$(PYTHON) -m char.speed_check
	$(PYTHON) -m char.keeper_check

template: setup
	$(PYTHON) layout/measure_template.py

test: setup
	$(PYTHON) tests/stages.py

clean:
	rm -rf build
