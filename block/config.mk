export DESIGN_NAME = unstak_bank
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
UNSTAK_VIEWS ?= $(abspath $(BLOCK_DIR)/../build)

export VERILOG_FILES = $(BLOCK_DIR)/unstak_bank.v
export SDC_FILE = $(BLOCK_DIR)/unstak_bank.sdc

# UNSTAK VIEWS
# The platform adds only the corner lists to its Liberty, never ADDITIONAL_LIBS.
# The cells are those whose LEF block.mk copied into the views folder, so
# that BLOCK_CELLS is the one list of them.
UNSTAK_CELLS = $(sort $(basename $(notdir $(wildcard $(UNSTAK_VIEWS)/lef/*.lef))))
export ADDITIONAL_LEFS = $(UNSTAK_CELLS:%=$(UNSTAK_VIEWS)/lef/%.lef)
export ADDITIONAL_TYP_LIBS = $(UNSTAK_VIEWS)/lib/unstak_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(UNSTAK_VIEWS)/lib/unstak_slow_1p08V_125C.lib
export ADDITIONAL_GDS = $(UNSTAK_CELLS:%=$(UNSTAK_VIEWS)/extracted/%.gds)

# FLOORPLAN
# The platform's power ring needs a core of about 100 um, 20 um inside the
# die, so the die is larger than the cells need.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# FINISH
export USE_FILL = 1
