# slicetile: views, benches and sign-off of the cyclic ADC channel

KIT ?= sky130
PYTHON ?= python3
CONFIG := signoff/cyclic_adc_$(KIT).toml

# extracted read-back corners that miss 1 % of 2R; each is also in signoff/pending
EXTRACTED_MISSES := --miss ss_cold

.PHONY: all views readback readback-extracted signoff test refresh picture reports clean

all: views readback readback-extracted signoff

views:
	$(PYTHON) -m slicetile.cli build --kit $(KIT)
	$(PYTHON) tests/cases/try_primitives_a.py
	$(PYTHON) tests/cases/try_primitives_b.py

readback: views
	$(PYTHON) benches/memory_cell_readback.py

# Magic's flat extraction of the cell, with coupling capacitance, through signoff
build/extracted/memory_cell.spice: views
	signoff extract $(CONFIG) memory_cell

readback-extracted: build/extracted/memory_cell.spice
	$(PYTHON) benches/memory_cell_readback.py --netlist build/extracted/memory_cell.spice \
		--out build/readback_extracted $(EXTRACTED_MISSES)

signoff: views
	signoff run $(CONFIG)

test: views
	$(PYTHON) -m pytest -q
	$(PYTHON) benches/memory_cell_readback.py
	signoff extract $(CONFIG) memory_cell
	$(PYTHON) benches/memory_cell_readback.py --netlist build/extracted/memory_cell.spice \
		--out build/readback_extracted $(EXTRACTED_MISSES)
	signoff run $(CONFIG)
	@echo "--- open items (signoff/pending) ---"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# committed small views, compared with fresh ones by sign-off's rebuilt check
refresh: views
	cp build/$(KIT)/*.spice build/$(KIT)/*.lef views/$(KIT)/

clean:
	rm -rf build spec

# the datasheet's tables, written from fresh runs
reports: build/extracted/memory_cell.spice
	$(PYTHON) benches/memory_cell_readback.py --report doc/memory_cell_readback.rst
	$(PYTHON) benches/memory_cell_readback.py --netlist build/extracted/memory_cell.spice \
		--out build/readback_extracted $(EXTRACTED_MISSES) --report doc/memory_cell_readback_extracted.rst

# layout picture for the datasheet
picture: views
	$(PYTHON) -m slicetile.picture build/$(KIT)/memory_cell.gds doc/memory_cell.png
