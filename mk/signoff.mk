# Sign-off gates: LVS, LEF and XOR of one cell (CELL=<dir under cells/>).
#   make lvs      CELL=th23st   extract (mk/cell.mk), then netgen twice and a verdict
#   make lefcheck CELL=th23st   regenerate the LEF (mk/cell.mk), compare, check its figures
#                               against the GDS, the devices-only netlist, the definition
#                               and the kit's tech LEF (scripts/lef/verdict.tcl)
#   make xor      CELL=th23st   KLayout XOR of diff, poly, met1 (tap reported) against every kit hd cell
# lvs-compare, lef-compare and xor-run do the same on files already built, and
# take their inputs from the variables below (tests point them at other files).
# Each exits non-zero on a miss; a missing input, tool or report is a miss.
# Without CELL, lvs, lefcheck and xor run for each of $(CELLS).
SO_CELLS   = $(or $(CELL),$(CELLS))
SO_NAME    = $(call cellname,$(CELL))
SO_DIR     = $(BUILD)/signoff/$(CELL)
SO_DEF     = $(ROOT)/cells/$(CELL)/cell.tcl

# --- LVS ----------------------------------------------------------------------
LVS_LAYOUT ?= $(BUILD)/cells/$(CELL)/$(SO_NAME).lvs.spice
LVS_SCHEM  ?= $(ROOT)/cells/$(CELL)/$(SO_NAME).spice
LVS_SETUP  ?= $(PDKPATH)/libs.tech/netgen/$(PDK)_setup.tcl
LVS_OUTDIR ?= $(SO_DIR)/lvs

.PHONY: lvs lvs-compare lefcheck lef-compare xor xor-run so-need-cell
lvs: check-env
	@st=0; for c in $(SO_CELLS); do \
	  $(MAKE) --no-print-directory extract CELL=$$c && \
	  $(MAKE) --no-print-directory lvs-compare CELL=$$c || st=1; \
	done; exit $$st

so-need-cell:
	@test -n "$(CELL)" || { echo "give CELL=<one cell of cells/>"; exit 1; }
	@test -f "$(SO_DEF)" || { echo "no cell definition $(SO_DEF)"; exit 1; }

# netgen -batch exits 0 on a mismatch: its exit code is only logged; the verdict
# reads the reports.
lvs-compare: so-need-cell
	@mkdir -p $(LVS_OUTDIR)
	@rm -f $(LVS_OUTDIR)/merged.* $(LVS_OUTDIR)/strict.*
	@for m in merged strict; do \
	  LVS_LAYOUT='$(LVS_LAYOUT)' LVS_SCHEM='$(LVS_SCHEM)' LVS_CELL='$(SO_NAME)' \
	  LVS_SETUP='$(LVS_SETUP)' LVS_OUTDIR='$(LVS_OUTDIR)' LVS_MODE=$$m \
	  $(NETGEN) -batch source $(ROOT)/scripts/netgen/lvs.tcl > $(LVS_OUTDIR)/$$m.log 2>&1 \
	    || echo "netgen ($$m) exited $$? (see $(LVS_OUTDIR)/$$m.log)"; \
	done
	$(TCLSH) $(ROOT)/scripts/netgen/verdict.tcl $(SO_DEF) '$(LVS_LAYOUT)' '$(LVS_SCHEM)' \
	  '$(LVS_SETUP)' $(LVS_OUTDIR)

# --- LEF ----------------------------------------------------------------------
SO_TECHLEF    ?= $(PDKPATH)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
LEF_COMMITTED ?= $(ROOT)/cells/$(CELL)/$(SO_NAME).lef
LEF_REGEN     ?= $(BUILD)/cells/$(CELL)/$(SO_NAME).lef
LEF_GDS       ?= $(BUILD)/cells/$(CELL)/$(SO_NAME).gds
LEF_NETLIST   ?= $(BUILD)/cells/$(CELL)/$(SO_NAME).lvs.spice
LEF_OUTDIR    ?= $(SO_DIR)/lef
PYTHON_EXE    ?= python3

lefcheck: check-env
	@st=0; for c in $(SO_CELLS); do \
	  $(MAKE) --no-print-directory gds lef extract CELL=$$c && \
	  $(MAKE) --no-print-directory lef-compare CELL=$$c || st=1; \
	done; exit $$st

lef-compare: so-need-cell
	PYTHON_EXE='$(PYTHON_EXE)' $(TCLSH) $(ROOT)/scripts/lef/verdict.tcl $(SO_DEF) \
	  '$(LEF_COMMITTED)' '$(LEF_REGEN)' '$(LEF_GDS)' '$(SO_TECHLEF)' '$(LEF_OUTDIR)' '$(LEF_NETLIST)'

# --- XOR ----------------------------------------------------------------------
# Row height: the kit's unithd site (its tech LEF). Kit cells: every cell of the
# kit's hd GDS.
XOR_GDS    ?= $(BUILD)/cells/$(CELL)/$(SO_NAME).gds
XOR_KIT    ?= $(PDKPATH)/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
XOR_OUTDIR ?= $(SO_DIR)/xor

xor: check-env
	@st=0; for c in $(SO_CELLS); do \
	  $(MAKE) --no-print-directory gds CELL=$$c && \
	  $(MAKE) --no-print-directory xor-run CELL=$$c || st=1; \
	done; exit $$st

xor-run: so-need-cell
	@mkdir -p '$(XOR_OUTDIR)'
	row=$$($(TCLSH) $(ROOT)/scripts/lef/site.tcl '$(SO_TECHLEF)' unithd height) && \
	$(PYTHON_EXE) $(ROOT)/scripts/klayout/xor.py --gds '$(XOR_GDS)' --cell '$(SO_NAME)' \
	  --kit '$(XOR_KIT)' --row $$row --report '$(XOR_OUTDIR)/report.txt'
