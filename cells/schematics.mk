# SCHEMATIC NETLISTS

BUILD ?= build
CELLS ?= $(notdir $(wildcard cells/UNSTAK_*))

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# The top-level port order is taken from the cell's own symbol, so the symbol
# is a prerequisite too, as are the cell's own subcircuits, which xschem finds
# through the user library path. xschem exits 0 on a missing symbol and only leaves a
# comment in the netlist, which is why the output is checked before it is kept.
define xschem_netlist
	@mkdir -p $(@D) "$$HOME/.xschem"
	PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells \
	  xschem --rcfile $(XSCHEMRC) -n -s -q -x -r \
	  --tcl 'set undo_type memory; $(1)' \
	  -o $(abspath $(@D)) -N $(@F).tmp cells/$*/$*.sch </dev/null
	@if grep -q 'IS MISSING' $@.tmp || ! grep -q '^\.subckt $* ' $@.tmp; then \
	  echo "xschem: bad netlist for $*, see $@.tmp" >&2; exit 1; fi
	@mv $@.tmp $@
endef

$(BUILD)/lvs/%.spice:
	$(call xschem_netlist,set lvs_netlist 1; set lvs_ignore 1)

$(BUILD)/sch/%.spice:
	$(call xschem_netlist,set top_is_subckt 1)

$(foreach cell,$(CELLS),$(eval \
  $(BUILD)/lvs/$(cell).spice $(BUILD)/sch/$(cell).spice: \
    $(wildcard cells/$(cell)/*.sch cells/$(cell)/*.sym)))

.PHONY: netlists sizing sizing-stk sizing-dft

netlists: $(foreach cell,$(CELLS),$(BUILD)/lvs/$(cell).spice $(BUILD)/sch/$(cell).spice)

# PRE-LAYOUT SIZING

# The two benches are separate targets so that make -j runs them side by side.
sizing: sizing-stk sizing-dft

sizing-stk: $(BUILD)/sch/UNSTAK_NAND8_STK_X1.spice
	tclsh char/sizing.tcl

sizing-dft: $(BUILD)/sch/UNSTAK_OR8_DFT_X1.spice
	tclsh char/dft_sizing.tcl
