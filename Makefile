MODE ?= ln
CORNER ?= typical
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/lavco.toml

.PHONY: tables sim test pending noise layout datasheet

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest gdstk

tables: $(PYTHON)
	$(PYTHON) -m lavco.tables build/tables

sim: $(PYTHON)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) startup_$(MODE) --corner $(CORNER) --samples 0
	$(PYTHON) -m lavco.plot build/signoff/lavco.sim.startup_$(MODE)/spec/startup_$(MODE)/$(CORNER)/startup.txt \
	  build/sim/startup_$(MODE)_$(CORNER).png

# the pending list is printed whatever the verdict
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests
	status=0; PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG) || status=$$?; \
	  echo "signoff/pending:"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

noise layout datasheet:
	@echo "make $@ is not built yet; see signoff/pending" >&2
	@exit 1
