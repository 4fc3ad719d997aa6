# ==============================================================================
# Makefile: build and check every view of the twinrail cells
# ==============================================================================

PYTHON     ?= python3
KIT        := $(PDK_ROOT)/ihp-sg13g2
KLAYOUT    ?= klayout
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout
export PYTHONPATH   := $(CURDIR)

# cells of the table
CELLS := $(shell PYTHONPATH=$(CURDIR) $(PYTHON) -m twinrail.cells)
ifneq ($(.SHELLSTATUS),0)
$(error $(PYTHON) -m twinrail.cells failed, so the cell list is unknown)
endif
ifeq ($(strip $(CELLS)),)
$(error $(PYTHON) -m twinrail.cells printed no cells)
endif

# cells with a layout; the others are simulated from their schematics only
DRAWN := $(shell PYTHONPATH=$(CURDIR) $(PYTHON) -m twinrail.cells --drawn)
ifneq ($(.SHELLSTATUS),0)
$(error $(PYTHON) -m twinrail.cells --drawn failed, so the drawn cells are unknown)
endif

GDS        := $(DRAWN:%=build/gds/%.gds)
LEF_BUILT  := build/lef/twinrail.lef build/lef/twinrail_site.lef
CELL_TOML  := build/config/cells.toml

LAYOUT_PY  := twinrail/layout.py twinrail/blocks.py twinrail/layers.py twinrail/template.py

.PHONY: all views generated gds lef config setup check test template lvs-kit density signoff extract dff-study clean
.DELETE_ON_ERROR:

all: views

views: setup generated schematics gds lef config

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
# Generated schematics
# ------------------------------------------------------------------------------
# signoff's rebuilt check holds each committed xschem/CELL.sch equal to the
# one that its generator writes here.

GENERATED := $(patsubst xschem/%.py,build/xschem/%.sch,$(wildcard xschem/*.py))

generated: $(GENERATED)

build/xschem/%.sch: xschem/%.py
	@mkdir -p $(@D)
	$(PYTHON) $< --out $@

# the flip-flop's halves are the latch's loop
build/xschem/cml_dff_2.sch: xschem/cml_latch_2.py

# ------------------------------------------------------------------------------
# Layouts and abstracts
# ------------------------------------------------------------------------------

gds: $(GDS)

build/gds/%.gds: layout/%.py $(LAYOUT_PY)
	@test -d "$(KIT)" || { echo "error: kit not found at $(KIT)" >&2; exit 1; }
	$(KLAYOUT) -zz -r $<

lef: $(LEF_BUILT)

$(LEF_BUILT) &: $(GDS) twinrail/lef.py twinrail/cells.py twinrail/layers.py
	$(PYTHON) -m twinrail.lef $(GDS) --out build/lef/twinrail.lef --site build/lef/twinrail_site.lef

# ------------------------------------------------------------------------------
# Cell part of the sign-off configuration
# ------------------------------------------------------------------------------
# signoff's rebuilt check holds signoff/cells.toml equal to this one.

config: $(CELL_TOML)

$(CELL_TOML): twinrail/cells.py
	$(PYTHON) -m twinrail.cells --toml $@

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

check:
	bash scripts/check.sh

test: views
	$(PYTHON) -m pytest -q tests

template: views
	$(PYTHON) -m twinrail.templatecheck $(DRAWN)

lvs-kit: views
	$(PYTHON) -m twinrail.kitlvs $(DRAWN)

# The dc bench at 125 C and 3.78 V on the extracted netlists, at both CI
# corners. signoff sim exits 1 while any locked row is unmet or not measured
# yet, so only its exit 2 (a configuration it cannot read) stops here; a run
# that failed leaves no raw file, and density.py fails on that.
DENSITY_SIM  := build/signoff/cml.sim.dc
DENSITY_RUNS := $(foreach corner,tt_27 ss_125,$(DENSITY_SIM)/spec/dc/$(corner)_temp_125.0_vdd_3.78)

density: views
	@rm -rf $(DENSITY_SIM)
	@mkdir -p build/density
	@status=0; signoff sim signoff/cml.toml dc --at temp=125 --at vdd=3.78 > build/density/sim.log 2>&1 || status=$$?; \
	  test $$status -le 1 || { tail -5 build/density/sim.log >&2; echo "error: signoff sim exited $$status" >&2; exit 1; }
	$(PYTHON) -m twinrail.density $(DRAWN) $(DENSITY_RUNS:%=--run %)

extract: views
	signoff extract signoff/cml.toml

# ------------------------------------------------------------------------------
# Study netlists of cml_dff_2
# ------------------------------------------------------------------------------
# One folder a variant of the generator, with (wired) and without (plain) the
# wiring capacitance of the extracted cml_latch_2 on every net. They serve
# `signoff sim signoff/cml_dff_2.toml BENCH --schematic -D dff=FOLDER` and are
# never the cell's own netlist.

DFF_VARIANTS := $(shell $(PYTHON) xschem/cml_dff_2.py --list)
ifneq ($(.SHELLSTATUS),0)
$(error xschem/cml_dff_2.py --list failed, so the flip-flop's variants are unknown)
endif

dff-study: $(foreach variant,$(DFF_VARIANTS),build/dff/$(variant)/plain/cml_dff_2.spice build/dff/$(variant)/wired/cml_dff_2.spice)

build/extracted/cml_latch_2.spice: build/gds/cml_latch_2.gds
	signoff extract signoff/cml.toml

build/dff/%/plain/cml_dff_2.sch: xschem/cml_dff_2.py xschem/cml_latch_2.py
	@mkdir -p $(@D)
	$(PYTHON) xschem/cml_dff_2.py --variant $(word 3,$(subst /, ,$@)) --out $@

build/dff/%/wired/cml_dff_2.sch: xschem/cml_dff_2.py xschem/cml_latch_2.py build/extracted/cml_latch_2.spice
	@mkdir -p $(@D)
	$(PYTHON) xschem/cml_dff_2.py --variant $(word 3,$(subst /, ,$@)) --wiring build/extracted/cml_latch_2.spice --out $@

build/dff/%/cml_dff_2.spice: build/dff/%/cml_dff_2.sch xschem/cml_dff_2.sym $(XSCHEMRC)
	$(call xschem_netlist,$(XSCHEM_SPICE_TCL),cml_dff_2)

signoff: views
	signoff run signoff/cml.toml

clean:
	rm -rf build
