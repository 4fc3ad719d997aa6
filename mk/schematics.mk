# ==============================================================================
# schematics.mk: xschem netlists for simulation and LVS
# ==============================================================================

# CELLS comes from the including Makefile, which reads the cell table.
XSCHEM      ?= xschem
XSCHEMRC    ?= xschem/xschemrc
SPICE_DIR   ?= build/spice
LVS_DIR     ?= build/lvs

SPICE_NETLISTS := $(CELLS:%=$(SPICE_DIR)/%.spice)
LVS_NETLISTS   := $(CELLS:%=$(LVS_DIR)/%.cdl)

# xschem needs a writable ~/.xschem, so a missing or empty HOME is replaced
# by a folder under build. undo_type memory keeps parallel runs from sharing
# undo files there.
XSCHEM_HOME      := $(if $(HOME),$(HOME),$(CURDIR)/build/xschem-home)
XSCHEM_SPICE_TCL := set undo_type memory; set top_is_subckt 1
XSCHEM_LVS_TCL   := set undo_type memory; set lvs_netlist 1

.PHONY: schematics spice-netlists lvs-netlists clean-schematics cell-list

schematics: spice-netlists lvs-netlists

spice-netlists: cell-list $(SPICE_NETLISTS)

lvs-netlists: cell-list $(LVS_NETLISTS)

# A single netlist can be made by name without the list.
cell-list:
	@test -n "$(strip $(CELLS))" || \
	  { echo "error: no CELLS given; the Makefile reads them from twinrail/cells.py" >&2; exit 1; }

# netlist rule body
# $(1) tcl settings, $(2) cell name. xschem writes to a temporary name first
# and the result is moved into place only after it has been checked, so a
# failed run never leaves a netlist behind.
define xschem_netlist
	@test -f "$(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc" || \
	  { echo "error: kit xschemrc not found, check PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }
	@mkdir -p $(@D) "$(XSCHEM_HOME)/.xschem"
	@rm -f $@ $@.tmp $@.log
	@HOME="$(XSCHEM_HOME)" $(XSCHEM) --rcfile $(XSCHEMRC) -n -s -q -x -o $(@D) -N $(@F).tmp \
	  --tcl '$(1)' $< > $@.log 2>&1 || \
	  { cat $@.log >&2; rm -f $@.tmp $@.log; echo "error: xschem failed on $<" >&2; exit 1; }
	@rm -f $@.log
	@test -s $@.tmp || \
	  { rm -f $@.tmp; echo "error: xschem wrote no netlist for $<" >&2; exit 1; }
	@grep -qi '^\.subckt $(2) ' $@.tmp || \
	  { rm -f $@.tmp; echo "error: $@ has no .subckt $(2)" >&2; exit 1; }
	@grep -qi '^\.ends' $@.tmp || \
	  { rm -f $@.tmp; echo "error: $@ has no .ends" >&2; exit 1; }
	@! grep -q 'IS MISSING' $@.tmp || \
	  { rm -f $@.tmp; echo "error: $@ lost instances with missing symbols" >&2; exit 1; }
	@mv $@.tmp $@
	@echo "netlist $@"
endef

$(SPICE_DIR)/%.spice: xschem/%.sch xschem/%.sym $(XSCHEMRC)
	$(call xschem_netlist,$(XSCHEM_SPICE_TCL),$*)

# The kit's npn13G2 symbol writes the emitter count as m, but the kit's LVS
# deck extracts a multi-emitter device as Nx with m=1, so the count is moved.
$(LVS_DIR)/%.cdl: xschem/%.sch xschem/%.sym $(XSCHEMRC)
	$(call xschem_netlist,$(XSCHEM_LVS_TCL),$*)
	@sed -E -i 's/^(Q[^ ]+( [^ ]+){4} npn13G2 le=[^ ]+ we=[^ ]+) m=([0-9]+)$$/\1 Nx=\3 m=1/' $@

clean-schematics: cell-list
	rm -f $(SPICE_NETLISTS) $(LVS_NETLISTS)
