PYTHON ?= python3
export PDK ?= ihp-sg13g2

CELLS := ota_input_n ota_input_p
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all gds cells structure test signoff clean

all: gds structure

gds: $(GDS)

build/gds/%.gds: joltune/layout/*.py
	$(PYTHON) -m joltune draw $* --gds-dir build/gds --schematic-dir build/cells

cells: gds
	cp $(CELLS:%=build/cells/%.spice) cells/

structure: gds
	$(PYTHON) -m joltune structure $(GDS)

test:
	$(PYTHON) -m pytest -q tests

signoff: gds
	signoff run signoff/ota.toml

clean:
	rm -rf build
