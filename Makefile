PYTHON ?= python3
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := npn_pair res_array_rppd res_array_rsil guard_ring cmim_array hv_mirror_nmos hv_mirror_pmos tia_core
CELL_GDS := $(CELLS:%=build/cells/%.gds)
LAYOUT_SOURCES := $(filter-out %/current_density.py %/rules.py,$(wildcard kimtrimbias/layout/*.py))
PLAN := build/cells/tia_core.plan.json

.PHONY: all install cells checks signoff test clean

all: install cells checks signoff

install:
	$(PYTHON) -m pip install -q -e .

cells: $(CELL_GDS)

# The kit's PCell library writes fixed-name modules into the temporary folder
# and deletes them, so runs side by side (signoff's faults) each get their own.
build/cells/%.gds: $(LAYOUT_SOURCES)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -r kimtrimbias/layout/build.py -rd out=build/cells -rd cells=$*; \
	status=$$?; rm -rf $$scratch; exit $$status

# The core is drawn from the plan that the generator reads out of the schematic.
$(PLAN): schematics/tia_core.spice schematics/tia_core.currents.json kimtrimbias/generate.py
	$(PYTHON) -m kimtrimbias.generate --out $@

build/cells/tia_core.gds: $(PLAN)

checks: cells
	$(PYTHON) -m kimtrimbias.layout.current_density $(foreach cell,$(CELLS),build/cells/$(cell).gds build/cells/$(cell).straps.json)
	$(PYTHON) -m kimtrimbias.layout.rules $(CELL_GDS)

signoff: cells
	signoff run signoff/tia.toml

test: cells
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
