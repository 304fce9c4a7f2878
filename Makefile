# slicetile: views, benches and sign-off of the cyclic ADC channel

KIT ?= sky130
PYTHON ?= python3
CONFIG := signoff/cyclic_adc_$(KIT).toml

# signoff runs each corner of a bench as one ngspice thread; at most three at once
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 3 ? n : 3 )))

.PHONY: all views op signoff test refresh picture reports clean

all: views op signoff

views:
	$(PYTHON) -m slicetile.cli build --kit $(KIT)
	$(PYTHON) tests/cases/try_primitives_a.py
	$(PYTHON) tests/cases/try_primitives_b.py

# operating point at ss_cold on both kits, which stops the make where a figure misses its limit
op: views
	$(PYTHON) benches/memory_cell_op.py

signoff: views op
	signoff run $(CONFIG) -j $(JOBS)

test: views
	$(PYTHON) -m pytest -q
	$(PYTHON) benches/memory_cell_op.py
	signoff run $(CONFIG) -j $(JOBS)
	@echo "--- open items (signoff/pending) ---"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# committed small views, compared with fresh ones by sign-off's rebuilt check
refresh: views
	cp build/$(KIT)/*.spice build/$(KIT)/*.lef views/$(KIT)/

clean:
	rm -rf build spec

# the datasheet's operating-point, read-back and simulation cost tables, from fresh runs of the benches
reports: views
	$(PYTHON) benches/memory_cell_op.py --report doc/memory_cell_op.rst
	$(PYTHON) benches/readback_report.py --jobs $(JOBS)

# layout pictures for the datasheet
picture: views
	$(PYTHON) -m slicetile.picture build/$(KIT)/memory_cell.gds doc/memory_cell.png
	$(PYTHON) -m slicetile.picture build/$(KIT)/memory_bank.gds doc/memory_bank.png
