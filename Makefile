PYTHON ?= python3
CONFIG := signoff/aladroop.toml
SLICE := signoff/aladroop_slice_01.toml

.PHONY: all setup netlists layout picture tables ramp thresholds bias start-up elements referral crossings plots encoder flow datasheet extract curves-decision curves-power energy test pytest signoff clean

all: netlists

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest gdstk

netlists:
	$(PYTHON) cells/make_slices.py

# drawn slice 01, written to build/gds (never committed)
layout:
	$(PYTHON) layout/slice01.py

# doc/slice01_layout.png from the drawn slice; klayout comes with PYTHON_EXE
picture: layout
	$(PYTHON_EXE) layout/picture.py

tables:
	$(PYTHON) -m aladroop.tables --out doc/device_tables.md

ramp: setup netlists layout
	signoff sim $(CONFIG) ramp --corner tt

thresholds: setup netlists layout
	signoff sim $(CONFIG) thresholds_fine --corner tt

# encoder bench in Icarus, and the encoder through OpenROAD-flow-scripts (run folder build/flow)
encoder:
	signoff sim $(CONFIG) encoder

flow:
	signoff sim $(CONFIG) flow

# longer sweeps, run outside CI; their results are recorded in doc/
# no row uses the bias bench, so signoff run leaves it out and it runs here
bias: setup netlists layout
	for corner in tt slow_cold slow_hot fast_hot; do signoff sim $(CONFIG) bias --corner $$corner --out build/bias/$$corner || exit 1; done

# start-up from the supply rising at tt and fast_hot, on the schematic, and the settled start's lead;
# written to doc/curves/start_up.md with the fast_hot waves of comparator 1 beside it
start-up: setup netlists
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m aladroop.start_up

elements:
	$(PYTHON) -m aladroop.elements

referral:
	$(PYTHON) -m aladroop.referral

crossings:
	$(PYTHON) -m aladroop.crossings

# datasheet plots from the last full sign-off run; LABEL names that run
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m aladroop.plots build/signoff/aladroop/spec --label "$(LABEL)"

# datasheet rows from a sign-off run of both configurations; LABEL names that run
datasheet:
	$(PYTHON) -m aladroop.datasheet build/signoff --label "$(LABEL)" --out doc/datasheet.md

# datasheet curves, run outside CI and recorded in doc/curves; slice 01 is extracted by signoff sim
# a missed slice_decision row ends signoff sim with 1, and the sweeps need only its extracted netlist
extract: setup netlists layout
	signoff sim $(SLICE) slice_decision --corner tt --out build/datasheet/extract \
		|| test -s build/datasheet/extract/netlists/aladroop_slice_01.spice

curves-decision: extract
	$(PYTHON) -m aladroop.sweeps decision

curves-power: extract
	$(PYTHON) -m aladroop.sweeps power

# node energy of slice 01, clock loads and footer-edge kick, recorded in doc/energy.rst and doc/curves/kick.md;
# the ramp runs with slice 01 from its schematic, so the configuration drops the drawn cell
energy: setup netlists
	signoff sim $(CONFIG) ramp --corner tt --schematic --out build/ramp_tt
	$(PYTHON) -m aladroop.energy --ramp build/ramp_tt

pytest: setup
	$(PYTHON) -m pytest -q tests; status=$$?; if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; exit $$status

signoff:
	signoff run $(CONFIG)
	signoff run $(SLICE)

test: setup netlists layout pytest
	@echo 'open items (signoff/pending):'
	@cat signoff/pending
	signoff run $(SLICE)
	signoff run $(CONFIG)

clean:
	rm -rf build
