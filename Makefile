PYTHON ?= python3
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

SIZES = design/ota1/sizes.toml

.PHONY: design spec tables tables-check size size-check refine claim netlist layout bias rules crossings signoff test clean

design: spec netlist layout bias signoff

spec: design/integrators.toml

design/integrators.toml: design/modulator.toml spuds/spec.py spuds/loop.py
	$(PYTHON) -m spuds spec

# Outside CI: every device, length, corner and temperature (450 decks)
tables:
	$(PYTHON) -m spuds tables

tables-check:
	$(PYTHON) -m spuds tables --short
	$(PYTHON) -m spuds tables-check

# Outside CI: both read the full tables of make tables
size:
	$(PYTHON) -m spuds size ota1

size-check:
	$(PYTHON) -m spuds size-check ota1

# Outside CI: the search stage of refinement, from build/size/ota1.toml
TRIALS = 40
SEED = 1
refine:
	$(PYTHON) -m spuds refine ota1 --trials $(TRIALS) --seed $(SEED)

# Outside CI: the claim stage, from build/refine/ota1/candidates.toml and the full tables
claim:
	$(PYTHON) -m spuds claim ota1 --trials $(TRIALS) --seed $(SEED)

netlist: cells/ota1.spice benches/ota1_values.spice

cells/ota1.spice benches/ota1_values.spice &: $(SIZES) design/integrators.toml spuds/netlist.py spuds/sizes.py
	$(PYTHON) -m spuds netlist ota1

build/layout/ota1_sizes.tcl: $(SIZES) spuds/tcl.py spuds/sizes.py
	$(PYTHON) -m spuds tcl ota1

layout: build/gds/ota1.gds

build/gds/ota1.gds: build/layout/ota1_sizes.tcl $(wildcard layout/*.tcl)
	mkdir -p build/gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ota1.tcl </dev/null

bias: cells/ota1.spice
	$(PYTHON) -m spuds bias ota1 --workers 2

rules: netlist design/integrators.toml
	$(PYTHON) -m spuds rules ota1

# Outside CI: every crossing of the specification's ranges, nominal devices, kit view then card view
crossings: netlist layout
	signoff sim signoff/ota1_crossings.toml ac settle --samples 0 --at dcm=-0.05,0,0.05 --out build/crossings/kit; \
	status=$$?; $(PYTHON) -m spuds card-view build/crossings/kit --out build/crossings/card && exit $$status

signoff: netlist layout
	signoff run signoff/ota1.toml

test: netlist layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ota1.toml

clean:
	rm -rf build
