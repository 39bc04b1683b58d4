# COMPARATOR BANK
NUM_CORES ?= 4
BLOCK_ROWS ?=
BLOCK_NOTHING :=
BLOCK_SPACE := $(BLOCK_NOTHING) $(BLOCK_NOTHING)
BLOCK_SELECTED = $(strip $(BLOCK_ROWS))
BLOCK_VARIANT = $(if $(BLOCK_SELECTED),rows_$(subst $(BLOCK_SPACE),_,$(BLOCK_SELECTED)),bank)
BLOCK_WORK = $(BUILD)/block/$(BLOCK_VARIANT)
BLOCK_RESULTS = $(BLOCK_WORK)/results/ihp-sg13g2/unstak_bank/base
BLOCK_CSV = $(if $(BLOCK_SELECTED),$(BLOCK_WORK)/block_timing.csv,reports/block_timing.csv)
BLOCK_CELLS = UNSTAK_NAND8_STK_X1 UNSTAK_OR8_DFT_X1
BLOCK_VIEWS = $(BLOCK_CELLS:%=lef/%.lef) lib/unstak_typ_1p20V_25C.lib \
  lib/unstak_slow_1p08V_125C.lib $(BLOCK_CELLS:%=extracted/%.gds)

# Row numbers of the RTL's topology list, from 0, become the bank's ROWS
# mask, so BLOCK_ROWS=1 routes the kit composite alone. The mask goes as a
# plain number because the flow's nested makes strip quotes.
BLOCK_MASK = $(shell mask=0; for row in $(BLOCK_SELECTED); do mask=$$((mask | 1 << row)); done; echo $$mask)
BLOCK_PARAMS = $(if $(BLOCK_SELECTED),VERILOG_TOP_PARAMS="ROWS $(BLOCK_MASK)")

BLOCK_STA = @mkdir -p $(dir $(BLOCK_CSV)) && \
  BLOCK_RESULTS=$(BLOCK_RESULTS) BLOCK_VIEWS=$(BLOCK_WORK)/views \
  BLOCK_TIMING=$(BLOCK_WORK)/timing BLOCK_CSV=$(BLOCK_CSV) \
  sta -no_init -no_splash -exit block/timing.tcl

.PHONY: block block-timing

# FLOW AND TIMING
# The flow's own Makefile makes some files as side effects of others, so it
# runs with one job even under make -j. NUM_CORES sets its tools' threads.
# signoff extract writes the GDS beside the extracted netlist, so the netlist
# stands for it here. The flow tracks the Verilog and Liberty but not the LEF
# or GDS, so each run starts from an empty folder with its own copy of the
# views.
block: $(filter-out %.gds,$(BLOCK_VIEWS:%=$(BUILD)/%)) $(BLOCK_CELLS:%=$(BUILD)/extracted/%.spice)
	@test -d "$(FLOW_HOME)" || { echo "FLOW_HOME must point at the OpenROAD flow scripts" >&2; exit 1; }
	@for cell in $(BLOCK_CELLS); do test -s $(BUILD)/extracted/$$cell.gds \
	  || { echo "signoff extract left no GDS of $$cell" >&2; exit 1; }; done
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	for view in $(BLOCK_VIEWS); do mkdir -p $(BLOCK_WORK)/views/$$(dirname $$view); \
	  cp $(BUILD)/$$view $(BLOCK_WORK)/views/$$view; done
	( time MAKEFLAGS= $(MAKE) -j1 -C $(BLOCK_WORK) -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(abspath block/config.mk) \
	    WORK_HOME=$(abspath $(BLOCK_WORK)) \
	    UNSTAK_VIEWS=$(abspath $(BLOCK_WORK)/views) \
	    NUM_CORES=$(NUM_CORES) $(BLOCK_PARAMS) \
	    finish ) > $(BLOCK_WORK)/flow.log 2>&1 \
	  || { grep -E '^\[ERROR' $(BLOCK_WORK)/flow.log | sort -u | head -n 20; tail -n 5 $(BLOCK_WORK)/flow.log; exit 1; }
	@test -s $(BLOCK_RESULTS)/6_final.gds -a -s $(BLOCK_RESULTS)/6_final.odb
	tail -n 3 $(BLOCK_WORK)/flow.log
	$(BLOCK_STA)

# The last run's results timed again, without the flow.
block-timing:
	$(BLOCK_STA)
