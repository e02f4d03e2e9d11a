PYTHON3 ?= python3
VENV = .venv
PYTHON = $(VENV)/bin/python
AAL = $(VENV)/bin/aal
CONFIG = signoff/ota5t.toml

CHARACTERIZE = --device pfet_01v8 --device nfet_01v8 --L 0.5,1,2,4 --corners tt,ss,ff --temps -40,27,125
TABLES = build/tables/mismatch.json

.PHONY: all install tables views stage slope trimmed flash rules test drc lvs pex signoff wiring

all: install tables views rules signoff

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# the tables are characterised once; remove build/tables to sweep them again
tables: $(TABLES)

$(TABLES): | install
	$(AAL) characterize $(CHARACTERIZE) --mismatch 1000 --seed 1

views: stage slope trimmed flash

stage: install $(TABLES)
	$(AAL) size ota5t --spec specs/slope_preamp.toml --tables build/
	$(AAL) layout ota5t

# the blocks place the stage's cell as drawn by 'aal layout ota5t', so the stage comes first
slope: install $(TABLES)
	$(AAL) size slope-comparator --spec specs/slope_comparator.toml --tables build/
	$(AAL) layout slope-comparator

trimmed: install $(TABLES)
	$(AAL) size trimmed-comparator --spec specs/trimmed_comparator.toml --tables build/
	$(AAL) layout trimmed-comparator

# the flash has no layout yet; its stage's targets come from its rows, written beside its views
flash: install $(TABLES)
	$(AAL) size flash-adc --spec specs/flash_adc.toml --tables build/
	$(AAL) layout flash-adc

rules: install
	$(PYTHON) rules/guard_ring.py build/gds/ota5t.gds --cell ota5t
	$(PYTHON) rules/guard_ring.py build/gds/slope_comparator.gds --cell slope_comparator
	$(PYTHON) rules/guard_ring.py build/gds/trimmed_comparator.gds --cell trimmed_comparator
	$(PYTHON) rules/guard_ring.py build/gds/flash_adc.gds --cell flash_adc

signoff:
	signoff run $(CONFIG)
	signoff run signoff/slope_comparator.toml
	signoff run signoff/trimmed_comparator.toml
	signoff run signoff/flash_adc.toml

test: install
	$(PYTHON) -m pytest -q --durations=20

drc: views
	signoff run $(CONFIG) --only drc

lvs: views
	signoff run $(CONFIG) --only lvs

pex: views
	signoff run $(CONFIG) --only pex,spec

# wiring of out and mir per pair finger and of the slope comparator's ramp for the sizers, measured on the
# extracted layouts (not run by CI)
wiring: views
	signoff extract $(CONFIG)
	$(PYTHON) tools/wiring.py
	signoff extract signoff/slope_comparator.toml
	$(PYTHON) tools/slope_wiring.py
