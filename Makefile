PYTHON ?= python3
CONFIG := signoff/aladroop.toml

.PHONY: all netlists tables ramp test pytest signoff clean

all: netlists

netlists:
	$(PYTHON) cells/make_slices.py

tables:
	$(PYTHON) -m aladroop.tables --out doc/device_tables.md

ramp: netlists
	signoff sim $(CONFIG) ramp --corner tt
	signoff sim $(CONFIG) thresholds_fine --corner tt

pytest:
	$(PYTHON) -m pytest -q tests; status=$$?; if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; exit $$status

signoff:
	signoff run $(CONFIG)

test: netlists pytest
	@echo 'open items (signoff/pending):'
	@cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build
