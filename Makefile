# slicetile: views, benches and sign-off of the cyclic ADC channel

KIT ?= sky130
PYTHON ?= python3
CONFIG := signoff/cyclic_adc_$(KIT).toml

# signoff runs each corner of a bench as one ngspice thread; at most three at once
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 3 ? n : 3 )))

.PHONY: all views signoff test refresh picture reports clean

all: views signoff

views:
	$(PYTHON) -m slicetile.cli build --kit $(KIT)
	$(PYTHON) tests/cases/try_primitives_a.py
	$(PYTHON) tests/cases/try_primitives_b.py

signoff: views
	signoff run $(CONFIG) -j $(JOBS)

test: views
	$(PYTHON) -m pytest -q
	signoff run $(CONFIG) -j $(JOBS)
	@echo "--- open items (signoff/pending) ---"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# committed small views, compared with fresh ones by sign-off's rebuilt check
refresh: views
	cp build/$(KIT)/*.spice build/$(KIT)/*.lef views/$(KIT)/

clean:
	rm -rf build spec

# the datasheet's read-back and simulation cost tables, from fresh signoff runs of the bench
reports: views
	$(PYTHON) benches/readback_report.py --jobs $(JOBS)

# layout picture for the datasheet
picture: views
	$(PYTHON) -m slicetile.picture build/$(KIT)/memory_cell.gds doc/memory_cell.png
