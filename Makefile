# Dynamic-logic cells for IHP SG13G2

VENV := .venv
PYTHON := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
CELLS := $(notdir $(patsubst %/cell.toml,%,$(wildcard cells/*/cell.toml)))

.PHONY: all setup layout extract views signoff template test clean

all: setup views signoff

# Python packages go into the project's own folder
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# Generated layouts, written into build/
layout:
	$(PYTHON) -m layout.build $(CELLS)

extract: layout
	signoff extract signoff/dyn.toml $(CELLS)

# Copy the generated views onto their committed paths
views: layout
	@for cell in $(CELLS); do \
	    cp build/tcl/$$cell.tcl cells/$$cell/$$cell.tcl; \
	    cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; \
	    echo "views: cells/$$cell/$$cell.tcl and .lef updated"; \
	done

signoff: layout
	signoff run signoff/dyn.toml

template: setup
	$(PYTHON) layout/measure_template.py

test: setup
	$(PYTHON) tests/stages.py

clean:
	rm -rf build
