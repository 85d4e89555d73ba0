export PDK := ihp-sg13g2

# the package and its tests run in a virtual environment of their own
SYSTEM_PYTHON ?= python3
VENV ?= .venv
# ngspice runs at once in the fit; empty for one per core
WORKERS ?=
PYTHON := $(VENV)/bin/python
SETUP := $(VENV)/.installed

CELLS := ota_input_n ota_input_p
GDS := $(CELLS:%=build/gds/%.gds)
FIT := build/fit/.fitted-$(PDK)
SIZE := build/size/.sized
KIT_MODELS := $(wildcard $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models/*.lib)

.PHONY: all setup gds cells structure junctions fit study size booster-study test signoff clean

all: gds structure junctions fit size

setup: $(SETUP)

$(SETUP): requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

gds: $(GDS)

build/gds/%.gds: joltune/layout/*.py | $(SETUP)
	$(PYTHON) -m joltune draw $* --gds-dir build/gds --schematic-dir build/cells

cells: gds $(FIT) | $(SETUP)
	cp $(CELLS:%=build/cells/%.spice) cells/
	$(PYTHON) -m joltune size ota --fits build/fit --out build/size --cells cells --trim trim

structure: gds | $(SETUP)
	$(PYTHON) -m joltune structure $(GDS)

# magic's extraction as the sign-off runs it, then its junctions against the drawn diffusion
junctions: gds | $(SETUP)
	signoff extract signoff/ota.toml $(CELLS)
	$(PYTHON) -m joltune junctions $(GDS) --extracted build/extracted

fit: $(FIT)

$(FIT): $(filter-out joltune/model/study.py,$(wildcard joltune/model/*.py)) joltune/spice.py joltune/kit.py $(KIT_MODELS) | $(SETUP)
	$(PYTHON) -m joltune fit --kit $(PDK) --out build/fit $(if $(WORKERS),--workers $(WORKERS))
	rm -f build/fit/.fitted-*
	touch $@

size: $(SIZE)

$(SIZE): $(FIT) $(wildcard joltune/size/*.py) signoff/ota.limits.toml | $(SETUP)
	$(PYTHON) -m joltune size ota --fits build/fit --out build/size
	touch $@

booster-study: $(FIT) | $(SETUP)
	$(PYTHON) -m joltune booster-study --fits build/fit --doc doc

study: $(FIT)
	$(PYTHON) -m joltune study --fits build/fit --doc doc

test: $(FIT) $(SIZE) | $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: gds size
	signoff run signoff/ota.toml

clean:
	rm -rf build
