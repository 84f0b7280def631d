# whichfirst build

PYTHON ?= $(or $(PYTHON_EXE),python3)
RUN := PYTHONPATH=$(CURDIR) $(PYTHON)
CELLS := $(patsubst cells/%/layout.py,%,$(wildcard cells/*/layout.py))
STAMP := build/.installed
CORNERS := typ_1p20V_25C slow_1p08V_125C
TYPICAL := typ_1p20V_25C
WORKERS ?= $(shell nproc)

.SECONDEXPANSION:

.PHONY: all install template gds lef cdl extracted lib verilog built views block block-baseline lvs-kit static studies bench unit signoff test clean FORCE

all: views

# install what the build and the tests use
install: $(STAMP)
$(STAMP):
	@command -v magic >/dev/null || { echo "magic is not installed"; exit 1; }
	@command -v klayout >/dev/null || { echo "klayout is not installed"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@command -v openroad >/dev/null || { echo "openroad is not installed"; exit 1; }
	@command -v sta >/dev/null || { echo "OpenSTA (sta) is not installed"; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME holds no OpenROAD-flow-scripts"; exit 1; }
	$(PYTHON) -c "import klayout.db" || $(PYTHON) -m pip install --quiet "klayout>=0.30"
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	mkdir -p build && touch $@

# regenerate the row template from the kit
template: $(STAMP)
	$(RUN) -m whichfirst.template --out tech/template.toml

# the row template as make template would write it, measured afresh on every build for the rebuilt check
build/tech/template.toml: FORCE | $(STAMP)
	$(RUN) -m whichfirst.template --out $@

gds: $(STAMP) $(CELLS:%=build/gds/%.gds)
build/gds/%.gds: cells/$$*/sizing.py cells/$$*/layout.py cells/$$*/$$*.cdl tech/template.toml $(wildcard whichfirst/layout/*.py) whichfirst/recipe.py whichfirst/source.py whichfirst/devices.py whichfirst/cdl.py signoff/whichfirst.toml | $(STAMP)
	$(RUN) -m whichfirst.layout $*

lef: $(CELLS:%=build/lef/%.lef)
build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl whichfirst/lef.py
	$(RUN) -m whichfirst.lef $* --out $@

cdl: $(CELLS:%=build/cdl/%.cdl)
build/cdl/%.cdl: cells/$$*/$$*.cdl tech/template.toml whichfirst/cdl.py signoff/whichfirst.toml | $(STAMP)
	$(RUN) -m whichfirst.cdl $* --out $@

# the sign-off command's extraction, the netlist that every simulation reads
extracted: $(CELLS:%=build/extracted/%.spice)
build/extracted/%.spice: build/gds/%.gds signoff/whichfirst.toml
	signoff extract signoff/whichfirst.toml $*

# characterise every cell at both corners in parallel workers, then write Liberty and Verilog
build/characterise/.done: $(CELLS:%=build/extracted/%.spice) $(wildcard cells/*/timing.py) whichfirst/characterise.py whichfirst/spice.py whichfirst/kitlib.py signoff/whichfirst.limits.toml | $(STAMP)
	$(RUN) -m whichfirst.characterise $(CELLS) --corners $(CORNERS) --workers $(WORKERS)
	touch $@

lib: $(CORNERS:%=build/lib/whichfirst_%.lib)
build/lib/whichfirst_%.lib: build/characterise/.done whichfirst/liberty.py $(CELLS:%=build/lef/%.lef)
	$(RUN) -m whichfirst.liberty $(CELLS) --corner $* --lef "build/lef/{cell}.lef" --out $@

verilog: $(CELLS:%=build/verilog/%.v)
build/verilog/%.v: build/lib/whichfirst_$(TYPICAL).lib whichfirst/verilog.py whichfirst/libparse.py
	$(RUN) -m whichfirst.verilog $* --liberty $< --out $@

built: gds lef cdl build/tech/template.toml lib verilog

# copy the built views into views/ to be committed
views: built
	mkdir -p views/lef views/cdl views/lib views/verilog
	for cell in $(CELLS); do cp build/lef/$$cell.lef views/lef/; cp build/cdl/$$cell.cdl views/cdl/; cp build/verilog/$$cell.v views/verilog/; done
	cp $(CORNERS:%=build/lib/whichfirst_%.lib) views/lib/

# the routed block through the flow on the cells just drawn, and its figures in build/block/report.md
BLOCK_INPUTS := $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef) $(wildcard block/*) \
	views/lib/whichfirst_$(TYPICAL).lib whichfirst/block.py | $(STAMP)

block: build/block/report.md
build/block/report.md: $(BLOCK_INPUTS)
	$(RUN) -m whichfirst.block run --folder build/block --cores $(WORKERS)

# the same block with kit cells of like size in place of the library's, run outside CI to compare
block-baseline: build/block-baseline/report.md
build/block-baseline/report.md: $(BLOCK_INPUTS)
	$(RUN) -m whichfirst.block run --baseline --folder build/block-baseline --cores $(WORKERS)

# the characteriser against one ngspice process a table point, on whf_celem2_1
bench: $(STAMP) build/extracted/whf_celem2_1.spice
	$(RUN) bench/characterise.py

# the kit's KLayout LVS; its cross-reference stays in build/lvs/CELL
lvs-kit: gds
	$(RUN) -m whichfirst.kitlvs $(CELLS)

# the static current check of whf_celem2_1 on the sign-off command's extraction
static: build/extracted/whf_celem2_1.spice
	$(RUN) benches/celem2_static/run.py

# the project's own studies of whf_celem2_1; the strike study compares keeper versions,
# so it runs here and not in make test
studies: static
	$(RUN) benches/celem2_strike/run.py

unit: $(STAMP)
	$(RUN) -m pytest -q tests

signoff: built block
	signoff run signoff/whichfirst.toml

test: built block lvs-kit static unit signoff

clean:
	rm -rf build

FORCE:
