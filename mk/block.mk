# Gate 7: the routed block. A small block (block/th23_block.v) that uses the
# TH23 cell four times beside kit cells, placed and routed by OpenROAD with
# double-height rows, then checked from its own outputs.
#   make block            the whole chain below, non-zero on any miss
#   make block-views      our cell's GDS and LEF (the layout area's `gds lef`)
#   make block-spec       corner table from spec/values.tcl; SDC + table vs spec
#   make block-pnr        OpenROAD: floorplan, taps, PDN, place, CTS, route
#   make block-rails      every supply pin of the routed DEF against its rail
#   make block-rcx        OpenRCX SPEF at each corner with its rule deck
#   make block-sta        OpenSTA at each corner (tt gates; ss is reported)
#   make block-gds        merged GDS (Magic: kit GDS + our GDS + routed DEF)
#   make block-drc        Magic drc(full) and the kit's KLayout deck
#   make block-lvs        Magic extraction + netgen against the routed netlist
# Outputs in $(BLOCK_DIR) (build/block); the figures go to summary.txt.
# Each step reads the files named by the variables below (tests point them at
# damaged copies); a missing input fails the step.

BLOCK_DIR       ?= $(BUILD)/block
BLOCK_TOP       ?= th23_block
BLOCK_CELL      ?= th23st
BLOCK_CELLNAME  := $(call cellname,$(BLOCK_CELL))
BLOCK_SITE      := $(shell $(TCLSH) $(ROOT)/scripts/lib/cellinfo.tcl $(ROOT)/cells/$(BLOCK_CELL)/cell.tcl site)
BLOCK_V         ?= $(ROOT)/block/th23_block.v
BLOCK_SDC       ?= $(ROOT)/block/th23_block.sdc
BLOCK_SPEC      ?= $(ROOT)/spec/values.tcl
# our cell's views: site LEF (tech/), GDS and LEF built by the layout area
# (mk/cell.mk, `make gds lef`), hand schematic, Liberty (lib/)
BLOCK_SITE_LEF  ?= $(ROOT)/tech/brthold.lef
BLOCK_CELL_LEF  ?= $(BUILD)/cells/$(BLOCK_CELL)/$(BLOCK_CELLNAME).lef
BLOCK_CELL_GDS  ?= $(BUILD)/cells/$(BLOCK_CELL)/$(BLOCK_CELLNAME).gds
BLOCK_CELL_SPICE ?= $(ROOT)/cells/$(BLOCK_CELL)/$(BLOCK_CELLNAME).spice
BLOCK_LIBDIR    ?= $(ROOT)/lib
# kit views
BLOCK_KIT        = $(PDKPATH)/libs.ref/sky130_fd_sc_hd
BLOCK_TECH_LEF  ?= $(BLOCK_KIT)/techlef/sky130_fd_sc_hd__nom.tlef
BLOCK_KIT_LEF   ?= $(BLOCK_KIT)/lef/sky130_fd_sc_hd.lef
BLOCK_KIT_GDS   ?= $(BLOCK_KIT)/gds/sky130_fd_sc_hd.gds
BLOCK_KIT_SPICE ?= $(BLOCK_KIT)/spice/sky130_fd_sc_hd.spice
BLOCK_NETGEN_SETUP ?= $(PDKPATH)/libs.tech/netgen/$(PDK)_setup.tcl
BLOCK_KLAYOUT_DECK ?= $(PDKPATH)/libs.tech/klayout/drc/sky130A_mr.drc
# step inputs (default: the outputs of the step before)
BLOCK_CORNERS   ?= $(BLOCK_DIR)/corners.txt
BLOCK_ODB       ?= $(BLOCK_DIR)/$(BLOCK_TOP).odb
BLOCK_DEF       ?= $(BLOCK_DIR)/$(BLOCK_TOP).def
BLOCK_NETLIST   ?= $(BLOCK_DIR)/$(BLOCK_TOP).v
BLOCK_PWR_NETLIST ?= $(BLOCK_DIR)/$(BLOCK_TOP)_pwr.v
BLOCK_GDS       ?= $(BLOCK_DIR)/$(BLOCK_TOP).gds
BLOCK_RAIL_DEF  ?= $(BLOCK_DEF)
# the tt kit Liberty that placement, CTS and routing read
BLOCK_PNR_KIT_LIB  ?= $(BLOCK_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
BLOCK_PNR_CELL_LIB ?= $(BLOCK_LIBDIR)/brthold__tt_025C_1v80.lib

BLOCK_VERDICT = $(TCLSH) $(ROOT)/scripts/block/verdict.tcl
BLOCK_LEFS = TECH_LEF='$(BLOCK_TECH_LEF)' KIT_LEF='$(BLOCK_KIT_LEF)' \
             SITE_LEF='$(BLOCK_SITE_LEF)' CELL_LEF='$(BLOCK_CELL_LEF)'
# run a step's tool with its log; on a failure show the log's tail
BLOCK_RUN = run() { log=$$1; shift; if ! "$$@" > $$log 2>&1; then \
              echo "block: step failed: $$*"; tail -n 25 $$log; return 1; fi; }

.PHONY: block block-views block-spec block-pnr block-rails block-rcx block-sta \
        block-gds block-drc block-drc-magic block-drc-klayout block-lvs block-summary

block: check-env
	@mkdir -p $(BLOCK_DIR)
	@rm -f $(BLOCK_DIR)/summary.txt
	@start=$$(date +%s); \
	for s in views spec pnr rails rcx sta gds drc lvs; do \
	  echo "== block-$$s"; \
	  $(MAKE) --no-print-directory block-$$s || { echo "block: MISS at block-$$s"; exit 1; }; \
	done; \
	echo "block: chain took $$(( $$(date +%s) - start )) s" >> $(BLOCK_DIR)/summary.txt
	@$(MAKE) --no-print-directory block-summary

block-views: check-env
	$(MAKE) --no-print-directory gds lef CELL=$(BLOCK_CELL)
	@for f in '$(BLOCK_CELL_GDS)' '$(BLOCK_CELL_LEF)' '$(BLOCK_SITE_LEF)' '$(BLOCK_PNR_CELL_LIB)'; do \
	  test -s "$$f" || { echo "block-views: missing $$f"; exit 1; }; done

block-spec: check-env
	@mkdir -p $(BLOCK_DIR)
	$(TCLSH) $(ROOT)/scripts/block/corners.tcl '$(BLOCK_SPEC)' '$(PDKPATH)' '$(BLOCK_LIBDIR)' '$(BLOCK_CORNERS)'
	$(TCLSH) $(ROOT)/scripts/block/spec_check.tcl '$(BLOCK_SPEC)' '$(BLOCK_SDC)' '$(BLOCK_CORNERS)' \
	  '$(PDK)' '$(PDKPATH)' | tee $(BLOCK_DIR)/spec_check.rpt

block-pnr: check-env
	@mkdir -p $(BLOCK_DIR)
	@rm -f $(BLOCK_ODB) $(BLOCK_DEF) $(BLOCK_NETLIST) $(BLOCK_PWR_NETLIST)
	@$(BLOCK_RUN); run $(BLOCK_DIR)/pnr.log env $(BLOCK_LEFS) \
	  KIT_LIB='$(BLOCK_PNR_KIT_LIB)' CELL_LIB='$(BLOCK_PNR_CELL_LIB)' \
	  BLOCK_V='$(BLOCK_V)' BLOCK_SDC='$(BLOCK_SDC)' BLOCK_TOP=$(BLOCK_TOP) \
	  SITE_DBL=$(BLOCK_SITE) OUT='$(BLOCK_DIR)' \
	  $(OPENROAD) -no_splash -exit $(ROOT)/scripts/openroad/pnr.tcl
	@grep -E '^(die_um|core_um2|cell_area|utilisation|route_viol|rows)' $(BLOCK_DIR)/pnr_stats.txt

block-rails: check-env
	@mkdir -p $(BLOCK_DIR)
	@rm -f $(BLOCK_DIR)/rails.rpt
	@$(BLOCK_RUN); run $(BLOCK_DIR)/rails.log env $(BLOCK_LEFS) \
	  RAIL_DEF='$(BLOCK_RAIL_DEF)' RAIL_REPORT='$(BLOCK_DIR)/rails.rpt' \
	  $(OPENROAD) -no_splash -exit $(ROOT)/scripts/openroad/check_rails.tcl \
	  || { test -f $(BLOCK_DIR)/rails.rpt && grep -m 20 '^BAD' $(BLOCK_DIR)/rails.rpt; exit 1; }
	@$(BLOCK_VERDICT) rails $(BLOCK_DIR)/rails.rpt | tee -a $(BLOCK_DIR)/summary.txt

block-rcx: check-env
	@test -s '$(BLOCK_CORNERS)' || { echo "block-rcx: no corner table $(BLOCK_CORNERS)"; exit 1; }
	@$(BLOCK_RUN); while read -r _ c _ rc _ deck _; do \
	  rm -f $(BLOCK_DIR)/$(BLOCK_TOP).$$c.spef; \
	  run $(BLOCK_DIR)/rcx_$$c.log env BLOCK_ODB='$(BLOCK_ODB)' RCX_DECK="$$deck" RCX_CORNER=$$c \
	    OUT_SPEF=$(BLOCK_DIR)/$(BLOCK_TOP).$$c.spef \
	    $(OPENROAD) -no_splash -exit $(ROOT)/scripts/openroad/rcx.tcl < /dev/null || exit 1; \
	  echo "rcx: corner $$c rc $$rc deck $$(basename $$deck) -> $(BLOCK_TOP).$$c.spef" | tee -a $(BLOCK_DIR)/summary.txt; \
	done < '$(BLOCK_CORNERS)'

block-sta: check-env
	@test -s '$(BLOCK_CORNERS)' || { echo "block-sta: no corner table $(BLOCK_CORNERS)"; exit 1; }
	@$(BLOCK_RUN); rc=0; while read -r line; do \
	  c=$$(echo "$$line" | awk '{print $$2}'); \
	  cc=$$(echo "$$line" | awk '{for(i=1;i<NF;i++) if($$i=="celllib_corner") print $$(i+1)}'); \
	  gate=0; [ "$$cc" = "$$c" ] && gate=1; \
	  run $(BLOCK_DIR)/sta_$$c.log env CORNER_TABLE='$(BLOCK_CORNERS)' CORNER=$$c \
	    STA_NETLIST='$(BLOCK_NETLIST)' STA_SDC='$(BLOCK_SDC)' \
	    STA_SPEF=$(BLOCK_DIR)/$(BLOCK_TOP).$$c.spef STA_TOP=$(BLOCK_TOP) \
	    STA_SUMMARY=$(BLOCK_DIR)/sta_$$c.sum STA_REPORT=$(BLOCK_DIR)/sta_$$c.rpt \
	    $(STA) -no_splash -exit $(ROOT)/scripts/block/sta.tcl < /dev/null || { rc=1; continue; }; \
	  $(BLOCK_VERDICT) sta $(BLOCK_DIR)/sta_$$c.sum $$gate | tee -a $(BLOCK_DIR)/summary.txt || rc=1; \
	done < '$(BLOCK_CORNERS)'; exit $$rc

block-gds: check-env
	@mkdir -p $(BLOCK_DIR)
	@rm -f $(BLOCK_GDS)
	@$(BLOCK_RUN); cd $(BLOCK_DIR) && run $(BLOCK_DIR)/gds.log env TECH_LEF='$(BLOCK_TECH_LEF)' \
	  KIT_GDS='$(BLOCK_KIT_GDS)' CELL_GDS='$(BLOCK_CELL_GDS)' BLOCK_DEF='$(BLOCK_DEF)' \
	  BLOCK_TOP=$(BLOCK_TOP) OUT_GDS='$(BLOCK_GDS)' \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/scripts/block/gds_merge.tcl < /dev/null
	@test -s $(BLOCK_GDS) || { echo "block-gds: no merged GDS written"; exit 1; }
	@grep '^gds_merge:' $(BLOCK_DIR)/gds.log

block-drc: block-drc-magic block-drc-klayout

block-drc-magic: check-env
	@mkdir -p $(BLOCK_DIR)/drc
	@rm -f $(BLOCK_DIR)/drc/magic.rpt
	@$(BLOCK_RUN); cd $(BLOCK_DIR)/drc && run $(BLOCK_DIR)/drc/magic.log env IN_GDS='$(BLOCK_GDS)' \
	  BLOCK_TOP=$(BLOCK_TOP) DRC_REPORT=$(BLOCK_DIR)/drc/magic.rpt \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/scripts/block/drc_magic.tcl < /dev/null
	@$(BLOCK_VERDICT) magic-drc $(BLOCK_DIR)/drc/magic.rpt | tee -a $(BLOCK_DIR)/summary.txt \
	  || { grep -m 20 '^error' $(BLOCK_DIR)/drc/magic.rpt; exit 1; }

# the deck's report path and input must be absolute (a relative report= is
# resolved against the GDS folder, and a failure to write it still exits 0)
block-drc-klayout: check-env
	@mkdir -p $(BLOCK_DIR)/drc
	@rm -f $(BLOCK_DIR)/drc/klayout.lyrdb
	@$(BLOCK_RUN); run $(BLOCK_DIR)/drc/klayout.log $(KLAYOUT) -b -r '$(BLOCK_KLAYOUT_DECK)' \
	  -rd input=$(abspath $(BLOCK_GDS)) -rd top_cell=$(BLOCK_TOP) \
	  -rd report=$(abspath $(BLOCK_DIR))/drc/klayout.lyrdb \
	  -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2
	@$(BLOCK_VERDICT) klayout-drc $(BLOCK_DIR)/drc/klayout.lyrdb $(BLOCK_TOP) | tee -a $(BLOCK_DIR)/summary.txt

block-lvs: check-env
	@rm -rf $(BLOCK_DIR)/lvs; mkdir -p $(BLOCK_DIR)/lvs
	@$(BLOCK_RUN); cd $(BLOCK_DIR)/lvs && run $(BLOCK_DIR)/lvs/extract.log env IN_GDS='$(BLOCK_GDS)' \
	  BLOCK_TOP=$(BLOCK_TOP) OUT_SPICE=$(BLOCK_DIR)/lvs/$(BLOCK_TOP).lvs.spice \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/scripts/block/extract.tcl < /dev/null
	@cd $(BLOCK_DIR)/lvs && LVS_LAYOUT=$(BLOCK_DIR)/lvs/$(BLOCK_TOP).lvs.spice \
	  LVS_VERILOG='$(BLOCK_PWR_NETLIST)' LVS_SPICE='$(BLOCK_KIT_SPICE) $(BLOCK_CELL_SPICE)' \
	  LVS_TOP=$(BLOCK_TOP) LVS_SETUP='$(BLOCK_NETGEN_SETUP)' LVS_REPORT=$(BLOCK_DIR)/lvs/lvs.rpt \
	  $(NETGEN) -batch source $(ROOT)/scripts/block/lvs_netgen.tcl > $(BLOCK_DIR)/lvs/netgen.log 2>&1 \
	  || echo "netgen exited $$? (see $(BLOCK_DIR)/lvs/netgen.log)"
	@$(BLOCK_VERDICT) lvs $(BLOCK_DIR)/lvs/lvs.rpt $(BLOCK_DIR)/lvs/lvs.json $(BLOCK_DIR)/lvs/lvs.rpt.done \
	  $(BLOCK_CELLNAME) | tee -a $(BLOCK_DIR)/summary.txt

block-summary:
	@echo "== block summary ($(BLOCK_DIR)/summary.txt)"
	@for f in '$(BLOCK_CELL_LEF)' '$(BLOCK_CELL_GDS)' '$(BLOCK_SITE_LEF)' '$(BLOCK_PNR_CELL_LIB)' \
	          '$(BLOCK_CELL_SPICE)'; do \
	  echo "view $$f md5 $$(md5sum < "$$f" | cut -c1-12) $$(date -r "$$f" '+%F %T')"; \
	done >> $(BLOCK_DIR)/summary.txt
	@grep -E '^(die_um|core_um2|cell_area|utilisation|route_viol|count)' $(BLOCK_DIR)/pnr_stats.txt >> $(BLOCK_DIR)/summary.txt
	@cat $(BLOCK_DIR)/summary.txt
