PYTHON ?= python3
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := npn_pair res_array_rppd res_array_rsil guard_ring cmim_array hv_mirror_nmos hv_mirror_pmos tia_core
CELL_GDS := $(CELLS:%=build/cells/%.gds)
LAYOUT_SOURCES := $(wildcard kimtrimbias/layout/*.py)
PLAN := build/cells/tia_core.plan.json

# Magic gives the wires of an npn13G2 no resistance. Each cell that holds one is extracted by signoff
# and its HBT nets' wire resistance added from the layout; signoff run takes that netlist as the cell's.
HBT_CELLS := npn_pair tia_core
ANNOTATED := $(HBT_CELLS:%=build/annotated/%.spice)

.PHONY: all install cells checks annotated signoff test clean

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
$(PLAN): schematics/tia_core.spice schematics/tia_core.currents.json kimtrimbias/generate/core_plan.py
	$(PYTHON) -m kimtrimbias.generate.core_plan --out $@

build/cells/tia_core.gds: $(PLAN) kimtrimbias/generate/core_layout.py kimtrimbias/generate/core_half.py

checks: cells
	$(PYTHON) -m kimtrimbias.checks.current_density $(foreach cell,$(CELLS),build/cells/$(cell).gds build/cells/$(cell).straps.json)
	$(PYTHON) -m kimtrimbias.checks.rules $(CELL_GDS)

# -D empties the cell's extracted entry, so that signoff extract writes Magic's own netlist.
# The stand-in reads Magic's node places from the files of this extraction, which a later signoff extract
# of the cell elsewhere would replace, so they are kept beside the netlist.
build/extracted/%.spice: build/cells/%.gds
	signoff extract signoff/tia.toml $* -D $*_extracted=
	cp build/signoff/tia.extract.$*/cells/$*/rc/flat.ext build/extracted/$*.ext
	cp build/signoff/tia.extract.$*/cells/$*/rc/flat.res.ext build/extracted/$*.res.ext

build/annotated/%.spice: build/extracted/%.spice build/cells/%.gds kimtrimbias/extract/wire_resistance.py
	$(PYTHON) -m kimtrimbias.extract.wire_resistance build/cells/$*.gds build/extracted/$*.spice --out $@

annotated: $(ANNOTATED)

.SECONDARY: $(HBT_CELLS:%=build/extracted/%.spice)

signoff: cells annotated
	signoff run signoff/tia.toml

test: cells
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
