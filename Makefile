# slicetile: views, benches and sign-off of the cyclic ADC channel

KITS := sky130 ihp-sg13g2
PYTHON ?= python3
CONFIGS := signoff/cyclic_adc_sky130.toml signoff/cyclic_adc_sg13g2.toml

# signoff runs each corner of a bench as one ngspice thread; at most three at once
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 3 ? n : 3 )))

.PHONY: all views op widespace signoff test refresh picture reports clean

all: views op widespace signoff

views:
	for kit in $(KITS); do $(PYTHON) -m slicetile.cli build --kit $$kit || exit 1; done
	$(PYTHON) tests/cases/try_primitives_a.py
	$(PYTHON) tests/cases/try_primitives_b.py
	$(PYTHON) tests/cases/try_lane_block.py

# operating point at ss_cold on both kits, which stops the make where a figure misses its limit
op: views
	$(PYTHON) benches/memory_cell_op.py

# space beside wide metal on ihp-sg13g2, which the kit's KLayout deck does not report
IHP_LAYOUTS = build/ihp-sg13g2/*.gds build/try_*/ihp-sg13g2/*.gds
widespace: views
	$(PYTHON) -m slicetile.widespace --kit ihp-sg13g2 $(IHP_LAYOUTS)

# both kits are signed off even where the first run fails
signoff: views op
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

test: views
	$(PYTHON) -m pytest -q
	$(PYTHON) -m slicetile.widespace --kit ihp-sg13g2 $(IHP_LAYOUTS)
	$(PYTHON) benches/memory_cell_op.py
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status
	@echo "--- open items (signoff/pending) ---"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# committed small views, compared with fresh ones by sign-off's rebuilt check
refresh: views
	for kit in $(KITS); do mkdir -p views/$$kit && cp build/$$kit/*.spice build/$$kit/*.lef views/$$kit/ || exit 1; done

clean:
	rm -rf build spec

# the datasheet's operating-point, read-back and simulation cost tables, from fresh runs of the benches
reports: views
	$(PYTHON) benches/memory_cell_op.py --report doc/memory_cell_op.rst
	$(PYTHON) benches/readback_report.py --jobs $(JOBS)
	for kit in $(KITS); do $(PYTHON) benches/bank_report.py --kit $$kit --jobs $(JOBS) || exit 1; done

# layout pictures for the datasheets
picture: views
	$(PYTHON) -m slicetile.picture build/sky130/memory_cell.gds doc/memory_cell.png sky130
	$(PYTHON) -m slicetile.picture build/sky130/memory_bank.gds doc/memory_bank.png sky130
	$(PYTHON) -m slicetile.picture build/ihp-sg13g2/memory_cell.gds doc/memory_cell_ihp.png ihp-sg13g2
	$(PYTHON) -m slicetile.picture build/ihp-sg13g2/memory_bank.gds doc/memory_bank_ihp.png ihp-sg13g2
