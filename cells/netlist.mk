PDK_ROOT ?= /opt/pdk
XSCHEM ?= xschem
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = bias mixer tia shifter buffer

# PDK is set here because the kit's xschemrc sources files under $PDK_ROOT/$PDK and
# stops early if the environment names another kit. xschem exits nonzero on a
# schematic error but leaves its partial netlist behind, so the target is removed.
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) "$$HOME/.xschem"
	PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells \
	  $(XSCHEM) --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $(CURDIR)/$< || { rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*" >&2; rm -f $@; exit 1; }

.PHONY: cells
cells: $(CELLS:%=build/cells/%.spice)
