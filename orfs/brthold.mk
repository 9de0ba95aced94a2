# orfs/brthold.mk -- the brthold library in OpenROAD-flow-scripts (platform
# sky130hd). Include it from a design's config.mk, after DESIGN_NAME and
# PLATFORM:
#     include <brthold tree>/orfs/brthold.mk
# Build the views it names first, in the brthold tree: `make orfs-views`
# (the cells' GDS and LEF under build/cells, and build/orfs/brthold.cdl).
#
# The cell list is the brthold Makefile's CELLS (`make print-cells`), or
# BRTHOLD_CELLS when set; each cell's name and site come from its
# cells/<c>/cell.tcl. The cells' LEF and GDS are the ones `make lef gds`
# builds from the .mag sources (BRTHOLD_VIEWS, by default build/cells of the
# tree), so LEF and GDS come from the same layout; the committed
# cells/<c>/<name>.lef equal the built ones (the LEF gate checks that).

BRTHOLD_ROOT  := $(patsubst %/,%,$(dir $(abspath $(dir $(lastword $(MAKEFILE_LIST))))))
export BRTHOLD_ROOT
BRTHOLD_TCLSH ?= tclsh
BRTHOLD_CELLS ?= $(shell MAKEFLAGS= $(MAKE) -s -C $(BRTHOLD_ROOT) --no-print-directory print-cells)
BRTHOLD_VIEWS ?= $(BRTHOLD_ROOT)/build/cells
brthold_info   = $(if $(1),$(shell $(BRTHOLD_TCLSH) $(BRTHOLD_ROOT)/scripts/lib/cellinfo.tcl $(BRTHOLD_ROOT)/cells/$(1)/cell.tcl $(2)))
BRTHOLD_NAMES := $(foreach c,$(BRTHOLD_CELLS),$(call brthold_info,$(c),name))
BRTHOLD_SITES := $(sort $(foreach c,$(BRTHOLD_CELLS),$(call brthold_info,$(c),site)))
brthold_views  = $(join $(addprefix $(BRTHOLD_VIEWS)/,$(addsuffix /,$(BRTHOLD_CELLS))),$(addsuffix $(1),$(BRTHOLD_NAMES)))
BRTHOLD_SITE_LEF  := $(BRTHOLD_ROOT)/tech/brthold.lef
BRTHOLD_CELL_LEFS := $(call brthold_views,.lef)
BRTHOLD_CELL_GDS  := $(call brthold_views,.gds)
BRTHOLD_LIB       := $(BRTHOLD_ROOT)/lib/brthold__$(shell $(BRTHOLD_TCLSH) $(BRTHOLD_ROOT)/scripts/liberty/libname.tcl tt).lib

ifeq ($(strip $(BRTHOLD_CELLS)),)
  $(error brthold: no cell list (make -C $(BRTHOLD_ROOT) print-cells printed nothing))
endif
ifneq ($(words $(BRTHOLD_NAMES)),$(words $(BRTHOLD_CELLS)))
  $(error brthold: a cell of '$(BRTHOLD_CELLS)' has no name in its cells/<c>/cell.tcl)
endif
ifneq ($(words $(BRTHOLD_SITES)),1)
  $(error brthold: the cells name $(words $(BRTHOLD_SITES)) sites ('$(BRTHOLD_SITES)'), not one)
endif
BRTHOLD_MISSING := $(strip $(foreach f,$(BRTHOLD_SITE_LEF) $(BRTHOLD_CELL_LEFS) $(BRTHOLD_CELL_GDS) $(BRTHOLD_LIB),$(if $(wildcard $(f)),,$(f))))
ifneq ($(BRTHOLD_MISSING),)
  $(error brthold: missing views $(BRTHOLD_MISSING); run `make orfs-views` in $(BRTHOLD_ROOT))
endif

# 1. LEF: the SITE brthold_dbl first (the cells' MACROs name it; without it
#    the floorplan stops with IFP-0018), then each cell's LEF
export ADDITIONAL_LEFS  += $(BRTHOLD_SITE_LEF) $(BRTHOLD_CELL_LEFS)
# 2. Liberty (tt): the cells are dont_use, so synthesis keeps only the
#    instances the Verilog makes by name
export ADDITIONAL_LIBS  += $(BRTHOLD_LIB)
# 3. GDS of each cell, merged into the final GDS
export ADDITIONAL_GDS   += $(BRTHOLD_CELL_GDS)
# 4. the double-height rows: initialize_floorplan -additional_sites brthold_dbl
export ADDITIONAL_SITES += $(BRTHOLD_SITES)
# 5. the power grid: the platform's own pdn.tcl, sourced by orfs/pdn.tcl
#    with the double-height rows hidden while pdngen runs; orfs/pdn_post.tcl
#    creates them again (scripts/orfs/rows.tcl). The platform's tap-cell
#    script and the flow's filler placement need no hook: with the
#    double-height rows present they place taps and fillers in the unit
#    rows only (taps where they go without those rows; fillers close every
#    gap of the unit rows)
export PDN_TCL          = $(BRTHOLD_ROOT)/orfs/pdn.tcl
export POST_PDN_TCL     = $(BRTHOLD_ROOT)/orfs/pdn_post.tcl
