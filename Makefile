MODE ?= ln
CORNER ?= typical
CASES ?=
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/lavco.toml
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: tables sim test pending crossings noise gds extracted layout datasheet

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest gdstk

tables: $(PYTHON)
	$(PYTHON) -m lavco.tables build/tables

# the plot is drawn even when a row misses, and the missed row still sets the exit status
sim: $(PYTHON) extracted
	status=0; PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) startup_$(MODE) --corner $(CORNER) --samples 0 || status=$$?; \
	$(PYTHON) -m lavco.plot build/signoff/lavco.sim.startup_$(MODE)/spec/startup_$(MODE)/$(CORNER)/startup.txt \
	  build/sim/startup_$(MODE)_$(CORNER).png && exit $$status

# every configuration runs and the pending list is printed whatever the verdicts
test: $(PYTHON) extracted
	mkdir -p build/signoff && commit=$$(git rev-parse HEAD) && changes=$$(git status --porcelain) && \
	  printf 'commit = %s\ndate = %s\ndirty = %s\n' "$$commit" "$$(date -u +%Y-%m-%dT%H:%M:%SZ)" \
	  "$$(if [ -n "$$changes" ]; then echo yes; else echo no; fi)" > build/signoff/run.txt
	$(PYTHON) -m pytest -q tests
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || status=$$?; \
	done; echo "signoff/pending:"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

# outside CI: the corner crossings, two simulations at a time, into doc/crossings.rst
crossings: $(PYTHON) extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) -m lavco.crossings -j 2 $(if $(CASES),--cases $(CASES))

# the drawn core
gds:
	$(KLAYOUT) -r layout/lavco_core.py

# Magic's extraction of the core, and the same with its parallel fingers merged, which the
# whole-circuit benches of signoff/lavco.toml simulate
extracted: gds
	signoff extract signoff/lavco_core.toml lavco_core
	python3 -m lavco.fingers build/extracted/lavco_core.spice build/extracted/lavco_core_fingers.spice

# layout/render.py draws doc/plots/lavco_core_layout.png from the GDS
layout: extracted
	$(KLAYOUT) -r layout/render.py

# the model bench at one corner, then its .noise densities through the model for one mode
noise: $(PYTHON) extracted
	status=0; PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 \
	  --out build/signoff/noise.$(CORNER) || status=$$?; \
	$(PYTHON) -m lavco.noise build/signoff/noise.$(CORNER)/spec/model/$(CORNER)/model_$(MODE)_inputs.json \
	  --plot build/noise/phase_noise_$(MODE)_$(CORNER).png && exit $$status

# from a finished make test; RUN and RUN_ID name another run folder and its commit file
datasheet: $(PYTHON)
	$(PYTHON) -m lavco.datasheet $(if $(RUN),--run $(RUN)) $(if $(RUN_ID),--run-id $(RUN_ID))
