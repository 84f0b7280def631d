# whichfirst build

PYTHON ?= $(or $(PYTHON_EXE),python3)
RUN := PYTHONPATH=$(CURDIR) $(PYTHON)
CELLS := $(patsubst cells/%/layout.py,%,$(wildcard cells/*/layout.py))
STAMP := build/.installed

.SECONDEXPANSION:

.PHONY: all install template gds lef cdl built views lvs-kit static studies unit signoff test clean FORCE

all: views

# install what the build and the tests use
install: $(STAMP)
$(STAMP):
	@command -v magic >/dev/null || { echo "magic is not installed"; exit 1; }
	@command -v klayout >/dev/null || { echo "klayout is not installed"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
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

built: gds lef cdl build/tech/template.toml

# copy the built views into views/ to be committed
views: built
	mkdir -p views/lef views/cdl
	for cell in $(CELLS); do cp build/lef/$$cell.lef views/lef/; cp build/cdl/$$cell.cdl views/cdl/; done

# the kit's KLayout LVS; its cross-reference stays in build/lvs/CELL
lvs-kit: gds
	$(RUN) -m whichfirst.kitlvs $(CELLS)

# the static current check of whf_celem2_1 on the sign-off command's extraction
static: gds
	signoff extract signoff/whichfirst.toml whf_celem2_1
	$(RUN) benches/celem2_static/run.py

# the project's own studies of whf_celem2_1; the strike study compares keeper versions,
# so it runs here and not in make test
studies: static
	$(RUN) benches/celem2_strike/run.py

unit: $(STAMP)
	$(RUN) -m pytest -q tests

signoff: built
	signoff run signoff/whichfirst.toml

test: built lvs-kit static unit signoff

clean:
	rm -rf build

FORCE:
