# Gate 7: the routed block. block/ncl_reg4.v, a 4-bit dual-rail NCL register
# with completion detection that instances every cell of the library list
# $(CELLS) (and no other brthold cell) beside kit cells, placed and routed by
# OpenROAD with double-height rows, then checked from its own outputs.
#   make block            the whole chain below, non-zero on any miss
#   make block-cells      the block's Verilog against $(CELLS): each cell
#                         instanced, no brthold cell outside the list
#   make block-views      each cell's GDS and LEF (the layout area's `gds lef`),
#                         hand schematic, Verilog model, Liberty cell group
#   make block-spec       corner table from spec/values.tcl; SDC + table vs spec
#   make block-pnr        OpenROAD: floorplan, taps, PDN, place, CTS, route
#   make block-rails      every supply pin of the routed DEF against its rail
#   make block-func       Icarus: the routed netlist through an NCL handshake
#                         sequence (a fixed table, then the completion of
#                         each bit alone and of every larger proper set of
#                         bits, under every data word, block/ncl_reg4_tb.v)
#   make block-rcx        OpenRCX SPEF at each corner with its rule deck
#   make block-sta        OpenSTA at each corner (tt gates; ss is reported)
#   make block-gds        merged GDS (Magic: kit GDS + the cells' GDS + routed DEF)
#   make block-drc        Magic drc(full) and the kit's KLayout deck
#   make block-lvs        Magic extraction + netgen against the routed netlist
# Outputs in $(BLOCK_DIR) (build/block); the figures go to summary.txt.
# Each step reads the files named by the variables below (tests point them at
# damaged copies); a missing input fails the step.

BLOCK_DIR       ?= $(BUILD)/block
BLOCK_TOP       ?= ncl_reg4
# the library cells: the top Makefile's list; the block's Verilog must
# instance each of them and no other brthold cell (block-cells)
BLOCK_CELLS     ?= $(CELLS)
BLOCK_CELLNAMES := $(foreach c,$(BLOCK_CELLS),$(call cellname,$(c)))
# the double-height site, from the first cell (block-cells checks that every
# cell of the list has the same one)
BLOCK_SITE      := $(if $(BLOCK_CELLS),$(shell $(TCLSH) $(ROOT)/scripts/lib/cellinfo.tcl $(ROOT)/cells/$(firstword $(BLOCK_CELLS))/cell.tcl site))
BLOCK_V         ?= $(ROOT)/block/$(BLOCK_TOP).v
BLOCK_SDC       ?= $(ROOT)/block/$(BLOCK_TOP).sdc
BLOCK_TB        ?= $(ROOT)/block/$(BLOCK_TOP)_tb.v
BLOCK_SPEC      ?= $(ROOT)/spec/values.tcl
# the cells' views: site LEF (tech/), GDS and LEF built by the layout area
# (mk/cell.mk, `make gds lef`) under BLOCK_VIEWS, hand schematics and Verilog
# models (cells/<c>/), the library's Liberty (lib/)
BLOCK_SITE_LEF  ?= $(ROOT)/tech/brthold.lef
BLOCK_VIEWS     ?= $(BUILD)/cells
blk_cellfiles    = $(join $(addprefix $(1)/,$(addsuffix /,$(BLOCK_CELLS))),$(addsuffix $(2),$(BLOCK_CELLNAMES)))
BLOCK_CELL_LEFS   ?= $(call blk_cellfiles,$(BLOCK_VIEWS),.lef)
BLOCK_CELL_GDSS   ?= $(call blk_cellfiles,$(BLOCK_VIEWS),.gds)
BLOCK_CELL_SPICES ?= $(call blk_cellfiles,$(ROOT)/cells,.spice)
BLOCK_CELL_MODELS ?= $(call blk_cellfiles,$(ROOT)/cells,.v)
BLOCK_LIBDIR    ?= $(ROOT)/lib
# kit views
BLOCK_KIT        = $(PDKPATH)/libs.ref/sky130_fd_sc_hd
BLOCK_TECH_LEF  ?= $(BLOCK_KIT)/techlef/sky130_fd_sc_hd__nom.tlef
BLOCK_KIT_LEF   ?= $(BLOCK_KIT)/lef/sky130_fd_sc_hd.lef
BLOCK_KIT_GDS   ?= $(BLOCK_KIT)/gds/sky130_fd_sc_hd.gds
BLOCK_KIT_SPICE ?= $(BLOCK_KIT)/spice/sky130_fd_sc_hd.spice
BLOCK_KIT_MODELS ?= $(BLOCK_KIT)/verilog/primitives.v $(BLOCK_KIT)/verilog/sky130_fd_sc_hd.v
BLOCK_NETGEN_SETUP ?= $(PDKPATH)/libs.tech/netgen/$(PDK)_setup.tcl
BLOCK_KLAYOUT_DECK ?= $(PDKPATH)/libs.tech/klayout/drc/sky130A_mr.drc
IVERILOG        ?= iverilog
VVP             ?= vvp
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
             SITE_LEF='$(BLOCK_SITE_LEF)' CELL_LEFS='$(BLOCK_CELL_LEFS)'
# run a step's tool with its log; on a failure show the log's tail
BLOCK_RUN = run() { log=$$1; shift; if ! "$$@" > $$log 2>&1; then \
              echo "block: step failed: $$*"; tail -n 25 $$log; return 1; fi; }

.PHONY: block block-cells block-views block-spec block-pnr block-rails block-func block-rcx \
        block-sta block-gds block-drc block-drc-magic block-drc-klayout block-lvs block-summary

BLOCK_STEPS = cells views spec pnr rails func rcx sta gds drc lvs

block: check-env
	@mkdir -p $(BLOCK_DIR)
	@rm -f $(BLOCK_DIR)/summary.txt
	@start=$$(date +%s); \
	for s in $(BLOCK_STEPS); do \
	  echo "== block-$$s"; \
	  $(MAKE) --no-print-directory block-$$s || { echo "block: MISS at block-$$s"; exit 1; }; \
	done; \
	echo "block: chain took $$(( $$(date +%s) - start )) s" >> $(BLOCK_DIR)/summary.txt
	@$(MAKE) --no-print-directory block-summary

# the block's Verilog against the library list: every cell of $(BLOCK_CELLS)
# instanced, no other brthold cell instanced, one site
block-cells: check-env
	@mkdir -p $(BLOCK_DIR)
	@rc=0; $(TCLSH) $(ROOT)/scripts/block/cells_check.tcl verilog '$(BLOCK_V)' '$(ROOT)' $(BLOCK_CELLS) \
	  > $(BLOCK_DIR)/cells.rpt || rc=$$?; cat $(BLOCK_DIR)/cells.rpt; \
	  grep '^cells_check:' $(BLOCK_DIR)/cells.rpt >> $(BLOCK_DIR)/summary.txt || true; exit $$rc

# every cell's GDS and LEF (the layout area's `gds lef`), its hand schematic
# and Verilog model, and a cell group of each in the library's Liberty
block-views: check-env
	$(MAKE) --no-print-directory gds lef CELL='$(BLOCK_CELLS)'
	@for f in $(BLOCK_CELL_GDSS) $(BLOCK_CELL_LEFS) $(BLOCK_CELL_SPICES) $(BLOCK_CELL_MODELS) \
	          '$(BLOCK_SITE_LEF)' '$(BLOCK_PNR_CELL_LIB)'; do \
	  test -s "$$f" || { echo "block-views: missing $$f"; exit 1; }; done
	@$(TCLSH) $(ROOT)/scripts/block/cells_check.tcl liberty '$(BLOCK_PNR_CELL_LIB)' '$(ROOT)' $(BLOCK_CELLS)

block-spec: check-env
	@mkdir -p $(BLOCK_DIR)
	$(TCLSH) $(ROOT)/scripts/block/corners.tcl '$(BLOCK_SPEC)' '$(PDKPATH)' '$(BLOCK_LIBDIR)' '$(BLOCK_CORNERS)'
	$(TCLSH) $(ROOT)/scripts/block/spec_check.tcl '$(BLOCK_SPEC)' '$(BLOCK_SDC)' '$(BLOCK_CORNERS)' \
	  '$(PDK)' '$(PDKPATH)' | tee $(BLOCK_DIR)/spec_check.rpt

# a stalled router is a failure, not a wait (limit in seconds)
BLOCK_PNR_TIMEOUT ?= $(TOOL_TIMEOUT)
block-pnr: check-env
	@mkdir -p $(BLOCK_DIR)
	@rm -f $(BLOCK_ODB) $(BLOCK_DEF) $(BLOCK_NETLIST) $(BLOCK_PWR_NETLIST)
	@$(BLOCK_RUN); run $(BLOCK_DIR)/pnr.log env $(BLOCK_LEFS) \
	  KIT_LIB='$(BLOCK_PNR_KIT_LIB)' CELL_LIB='$(BLOCK_PNR_CELL_LIB)' \
	  BLOCK_V='$(BLOCK_V)' BLOCK_SDC='$(BLOCK_SDC)' BLOCK_TOP=$(BLOCK_TOP) \
	  SITE_DBL=$(BLOCK_SITE) OUT='$(BLOCK_DIR)' \
	  timeout $(BLOCK_PNR_TIMEOUT) $(OPENROAD) -no_splash -exit $(ROOT)/scripts/openroad/pnr.tcl
	@grep -E '^(die_um|core_um2|cell_area|utilisation|route_viol|rows)' $(BLOCK_DIR)/pnr_stats.txt

block-rails: check-env
	@mkdir -p $(BLOCK_DIR)
	@rm -f $(BLOCK_DIR)/rails.rpt
	@$(BLOCK_RUN); run $(BLOCK_DIR)/rails.log env $(BLOCK_LEFS) \
	  RAIL_DEF='$(BLOCK_RAIL_DEF)' RAIL_REPORT='$(BLOCK_DIR)/rails.rpt' \
	  $(OPENROAD) -no_splash -exit $(ROOT)/scripts/openroad/check_rails.tcl \
	  || { test -f $(BLOCK_DIR)/rails.rpt && grep -m 20 '^BAD' $(BLOCK_DIR)/rails.rpt; exit 1; }
	@$(BLOCK_VERDICT) rails $(BLOCK_DIR)/rails.rpt | tee -a $(BLOCK_DIR)/summary.txt

# functional check: Icarus on the routed netlist with the cells' Verilog
# models and the kit's, one NCL handshake sequence (BLOCK_TB): a fixed table,
# then for each bit alone and each set of 2 .. NB-1 bits the DATA and NULL
# wavefronts that ko must wait for, under every data word, with outputs from
# the register's rule; the verdict also fails when a bit or a set lacks one
# of those steps. BLOCK_NETLIST may be the
# block's structural Verilog (block/ncl_reg4.v): the sequence does not depend
# on placement (tests run planted completion faults that way, with no place
# and route).
block-func: check-env
	@rm -rf $(BLOCK_DIR)/func; mkdir -p $(BLOCK_DIR)/func
	@for f in '$(BLOCK_NETLIST)' '$(BLOCK_TB)' $(BLOCK_CELL_MODELS) $(BLOCK_KIT_MODELS); do \
	  test -s "$$f" || { echo "block-func: missing $$f"; exit 1; }; done
	@$(BLOCK_RUN); run $(BLOCK_DIR)/func/iverilog.log $(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 \
	  -s $(BLOCK_TOP)_tb -o $(BLOCK_DIR)/func/func.vvp $(BLOCK_KIT_MODELS) $(BLOCK_CELL_MODELS) \
	  '$(BLOCK_NETLIST)' '$(BLOCK_TB)'
	@timeout $(TOOL_TIMEOUT) $(VVP) -n $(BLOCK_DIR)/func/func.vvp > $(BLOCK_DIR)/func/func.log 2>&1 \
	  || echo "vvp exited $$? (see $(BLOCK_DIR)/func/func.log)"
	@$(BLOCK_VERDICT) func $(BLOCK_DIR)/func/func.log | tee -a $(BLOCK_DIR)/summary.txt \
	  || { grep -m 20 'MISMATCH' $(BLOCK_DIR)/func/func.log; exit 1; }

block-rcx: check-env
	@test -s '$(BLOCK_CORNERS)' || { echo "block-rcx: no corner table $(BLOCK_CORNERS)"; exit 1; }
	@$(BLOCK_RUN); while read -r _ c _ rc _ deck _; do \
	  rm -f $(BLOCK_DIR)/$(BLOCK_TOP).$$c.spef; \
	  run $(BLOCK_DIR)/rcx_$$c.log env BLOCK_ODB='$(BLOCK_ODB)' RCX_DECK="$$deck" RCX_CORNER=$$c \
	    OUT_SPEF=$(BLOCK_DIR)/$(BLOCK_TOP).$$c.spef \
	    $(OPENROAD) -no_splash -exit $(ROOT)/scripts/openroad/rcx.tcl < /dev/null || exit 1; \
	  echo "rcx: corner $$c rc $$rc deck $$(basename $$deck) -> $(BLOCK_TOP).$$c.spef" | tee -a $(BLOCK_DIR)/summary.txt; \
	done < '$(BLOCK_CORNERS)'

# the STA step lists every max path (report_checks -group_path_count,
# -endpoint_path_count) and fails when the paths listed reach either count
# (scripts/block/sta.tcl); the routed block had 156 max paths, 48 to one
# endpoint, at both corners (make block at 5d729b9 with issue 22's change)
BLOCK_STA_GROUP_CAP    ?= 100000
BLOCK_STA_ENDPOINT_CAP ?= 10000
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
	    STA_GROUP_CAP='$(BLOCK_STA_GROUP_CAP)' STA_ENDPOINT_CAP='$(BLOCK_STA_ENDPOINT_CAP)' \
	    $(STA) -no_splash -exit $(ROOT)/scripts/block/sta.tcl < /dev/null || { rc=1; continue; }; \
	  $(BLOCK_VERDICT) sta $(BLOCK_DIR)/sta_$$c.sum $$gate | tee -a $(BLOCK_DIR)/summary.txt || rc=1; \
	done < '$(BLOCK_CORNERS)'; exit $$rc

block-gds: check-env
	@mkdir -p $(BLOCK_DIR)
	@rm -f $(BLOCK_GDS)
	@$(BLOCK_RUN); cd $(BLOCK_DIR) && run $(BLOCK_DIR)/gds.log env TECH_LEF='$(BLOCK_TECH_LEF)' \
	  KIT_GDS='$(BLOCK_KIT_GDS)' CELL_GDSS='$(BLOCK_CELL_GDSS)' BLOCK_DEF='$(BLOCK_DEF)' \
	  BLOCK_TOP=$(BLOCK_TOP) OUT_GDS='$(BLOCK_GDS)' \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/scripts/block/gds_merge.tcl < /dev/null
	@test -s $(BLOCK_GDS) || { echo "block-gds: no merged GDS written"; exit 1; }
	@grep '^gds_merge:' $(BLOCK_DIR)/gds.log

block-drc: block-drc-magic block-drc-klayout

block-drc-magic: check-env
	@mkdir -p $(BLOCK_DIR)/drc
	@rm -f $(BLOCK_DIR)/drc/magic.rpt
	@$(BLOCK_RUN); cd $(BLOCK_DIR)/drc && run $(BLOCK_DIR)/drc/magic.log env IN_GDS='$(BLOCK_GDS)' \
	  BLOCK_TOP=$(BLOCK_TOP) DRC_REPORT=$(BLOCK_DIR)/drc/magic.rpt BLOCK_CONTROL_CELLS='$(BLOCK_CELLNAMES)' \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/scripts/block/drc_magic.tcl < /dev/null
	@$(BLOCK_VERDICT) magic-drc $(BLOCK_DIR)/drc/magic.rpt '$(BLOCK_CELLNAMES)' | tee -a $(BLOCK_DIR)/summary.txt \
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

# each brthold cell of the list must be compared as its own subcircuit
block-lvs: check-env
	@rm -rf $(BLOCK_DIR)/lvs; mkdir -p $(BLOCK_DIR)/lvs
	@$(BLOCK_RUN); cd $(BLOCK_DIR)/lvs && run $(BLOCK_DIR)/lvs/extract.log env IN_GDS='$(BLOCK_GDS)' \
	  BLOCK_TOP=$(BLOCK_TOP) OUT_SPICE=$(BLOCK_DIR)/lvs/$(BLOCK_TOP).lvs.spice \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/scripts/block/extract.tcl < /dev/null
	@cd $(BLOCK_DIR)/lvs && LVS_LAYOUT=$(BLOCK_DIR)/lvs/$(BLOCK_TOP).lvs.spice \
	  LVS_VERILOG='$(BLOCK_PWR_NETLIST)' LVS_SPICE='$(BLOCK_KIT_SPICE) $(BLOCK_CELL_SPICES)' \
	  LVS_TOP=$(BLOCK_TOP) LVS_SETUP='$(BLOCK_NETGEN_SETUP)' LVS_REPORT=$(BLOCK_DIR)/lvs/lvs.rpt \
	  $(NETGEN) -batch source $(ROOT)/scripts/block/lvs_netgen.tcl > $(BLOCK_DIR)/lvs/netgen.log 2>&1 \
	  || echo "netgen exited $$? (see $(BLOCK_DIR)/lvs/netgen.log)"
	@$(BLOCK_VERDICT) lvs $(BLOCK_DIR)/lvs/lvs.rpt $(BLOCK_DIR)/lvs/lvs.json $(BLOCK_DIR)/lvs/lvs.rpt.done \
	  '$(BLOCK_CELLNAMES)' | tee -a $(BLOCK_DIR)/summary.txt

block-summary:
	@echo "== block summary ($(BLOCK_DIR)/summary.txt)"
	@for f in $(BLOCK_CELL_LEFS) $(BLOCK_CELL_GDSS) $(BLOCK_CELL_SPICES) $(BLOCK_CELL_MODELS) \
	          '$(BLOCK_SITE_LEF)' '$(BLOCK_PNR_CELL_LIB)'; do \
	  echo "view $$f md5 $$(md5sum < "$$f" | cut -c1-12) $$(date -r "$$f" '+%F %T')"; \
	done >> $(BLOCK_DIR)/summary.txt
	@grep -E '^(die_um|core_um2|cell_area|utilisation|route_viol|count)' $(BLOCK_DIR)/pnr_stats.txt >> $(BLOCK_DIR)/summary.txt
	@while read -r _ c _; do \
	  grep -E '^(max_paths|ncl_)' $(BLOCK_DIR)/sta_$$c.sum | sed "s/^/$$c: /" || \
	    { echo "block-summary: no NCL figures in $(BLOCK_DIR)/sta_$$c.sum" >&2; exit 1; }; \
	done < '$(BLOCK_CORNERS)' >> $(BLOCK_DIR)/summary.txt
	@cat $(BLOCK_DIR)/summary.txt
