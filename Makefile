# ==============================================================================
# Makefile: build and check every view of the twinrail cells
# ==============================================================================

CELLS      := $(sort $(basename $(notdir $(wildcard layout/*.py))))
PYTHON     ?= python3
KIT        := $(PDK_ROOT)/ihp-sg13g2
KLAYOUT    ?= klayout
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout
export PYTHONPATH   := $(CURDIR)

GDS        := $(CELLS:%=build/gds/%.gds)
LEF_BUILT  := build/lef/twinrail.lef build/lef/twinrail_site.lef

.PHONY: all views gds lef setup check test lvs-kit signoff extract clean
.DELETE_ON_ERROR:

all: views

views: setup schematics gds lef

include mk/schematics.mk

# ------------------------------------------------------------------------------
# Python packages the project imports
# ------------------------------------------------------------------------------

setup: build/setup.stamp

build/setup.stamp: pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@touch $@

# ------------------------------------------------------------------------------
# Layouts and abstracts
# ------------------------------------------------------------------------------

gds: $(GDS)

build/gds/%.gds: layout/%.py twinrail/layout.py twinrail/template.py
	@test -d "$(KIT)" || { echo "error: kit not found at $(KIT)" >&2; exit 1; }
	$(KLAYOUT) -zz -r $<

lef: $(LEF_BUILT)

$(LEF_BUILT) &: $(GDS) twinrail/lef.py twinrail/cells.py
	$(PYTHON) -m twinrail.lef $(GDS) --out build/lef/twinrail.lef --site build/lef/twinrail_site.lef

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

check:
	bash scripts/check.sh

test: views
	$(PYTHON) -m pytest -q tests

lvs-kit: views
	$(PYTHON) -m twinrail.kitlvs $(CELLS)

extract: views
	signoff extract signoff/cml.toml

signoff: views
	signoff run signoff/cml.toml

clean:
	rm -rf build
