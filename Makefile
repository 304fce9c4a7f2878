# slicetile: views, benches and sign-off of the cyclic ADC channel

KIT ?= sky130
PYTHON ?= python3
CONFIG := signoff/cyclic_adc_$(KIT).toml

.PHONY: all views readback signoff test refresh picture clean

all: views readback signoff

views:
	$(PYTHON) -m slicetile.cli build --kit $(KIT)
	$(PYTHON) tests/cases/try_primitives_a.py
	$(PYTHON) tests/cases/try_primitives_b.py

readback: views
	$(PYTHON) benches/memory_cell_readback.py

signoff: views
	signoff run $(CONFIG)

test: views
	$(PYTHON) -m pytest -q
	$(PYTHON) benches/memory_cell_readback.py
	signoff run $(CONFIG)
	@echo "--- open items (signoff/pending) ---"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# committed small views, compared with fresh ones by sign-off's rebuilt check
refresh: views
	cp build/$(KIT)/*.spice build/$(KIT)/*.lef views/$(KIT)/

clean:
	rm -rf build spec

# layout picture for the datasheet
picture: views
	$(PYTHON) -m slicetile.picture build/$(KIT)/memory_cell.gds doc/memory_cell.png
