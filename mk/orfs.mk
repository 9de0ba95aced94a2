# The brthold library in OpenROAD-flow-scripts ($(FLOW_HOME), platform
# sky130hd): the views a user needs, a demo design's flow run, and checks of
# its final outputs made by this project's own scripts.
#   make orfs-views   each cell's GDS and LEF (`make gds lef`), the CDL
#                     netlist of every cell (orfs-cdl)
#   make orfs-cdl     build/orfs/brthold.cdl from the hand schematics
#   make orfs-flow    the flow on orfs/design (synthesis to 6_final.gds),
#                     WORK_HOME under build/orfs/run; first the design's
#                     Verilog against $(CELLS) (each cell instanced)
#   make orfs-check   on the flow's final outputs: route violations (the
#                     flow's route report and metrics), every supply pin on
#                     a rail of its own net (scripts/openroad/check_rails.tcl),
#                     the kit's KLayout deck (zero items), Magic extraction +
#                     Netgen LVS against the final netlist with supply pins
#     orfs-check-route orfs-check-rails orfs-check-klayout orfs-check-lvs
# Each check reads the files named by the ORFS_* variables below (tests point
# them at damaged copies); a missing or unreadable input fails the check.
# Outputs in $(ORFS_DIR) (build/orfs); the verdict lines go to
# $(ORFS_CHECK_DIR)/summary.txt.

ORFS_DIR        ?= $(BUILD)/orfs
ORFS_WORK       ?= $(ORFS_DIR)/run
ORFS_CONFIG     ?= $(ROOT)/orfs/design/config.mk
ORFS_DESIGN_V   ?= $(ROOT)/orfs/design/brt_orfs_demo.v
ORFS_TOP        ?= brt_orfs_demo
ORFS_PLATFORM   ?= sky130hd
ORFS_VARIANT    ?= base
ORFS_PLAT_DIR    = $(FLOW_HOME)/platforms/$(ORFS_PLATFORM)
ORFS_RESULTS    ?= $(ORFS_WORK)/results/$(ORFS_PLATFORM)/$(ORFS_TOP)/$(ORFS_VARIANT)
ORFS_REPORTS    ?= $(ORFS_WORK)/reports/$(ORFS_PLATFORM)/$(ORFS_TOP)/$(ORFS_VARIANT)
ORFS_LOGS       ?= $(ORFS_WORK)/logs/$(ORFS_PLATFORM)/$(ORFS_TOP)/$(ORFS_VARIANT)
ORFS_CDL        ?= $(ORFS_DIR)/brthold.cdl
ORFS_TIMEOUT    ?= $(TOOL_TIMEOUT)
ORFS_NUM_CORES  ?= $(shell nproc)
# the cells and their views, as the block gate names them
ORFS_CELLS      ?= $(CELLS)
ORFS_CELLNAMES  := $(foreach c,$(ORFS_CELLS),$(call cellname,$(c)))
ORFS_VIEWS      ?= $(BUILD)/cells
orfs_cellfiles   = $(join $(addprefix $(1)/,$(addsuffix /,$(ORFS_CELLS))),$(addsuffix $(2),$(ORFS_CELLNAMES)))
ORFS_CELL_LEFS  ?= $(call orfs_cellfiles,$(ORFS_VIEWS),.lef)
ORFS_CELL_GDSS  ?= $(call orfs_cellfiles,$(ORFS_VIEWS),.gds)
ORFS_CELL_SPICES ?= $(call orfs_cellfiles,$(ROOT)/cells,.spice)

.PHONY: orfs-views orfs-cdl orfs-design-cells orfs-flow orfs-check orfs-check-route \
        orfs-check-rails orfs-check-klayout orfs-check-lvs

orfs-cdl: check-env
	@mkdir -p $(dir $(ORFS_CDL))
	$(TCLSH) $(ROOT)/scripts/orfs/cdl.tcl '$(ORFS_CDL)' '$(ROOT)' $(ORFS_CELLS)

# the cells' GDS and LEF are built here when ORFS_VIEWS is this tree's
# build/cells (the default); a test may point ORFS_VIEWS at views built elsewhere
orfs-views: check-env
	$(if $(filter $(BUILD)/cells,$(ORFS_VIEWS)),$(MAKE) --no-print-directory gds lef CELL='$(ORFS_CELLS)',@echo "orfs-views: cell views from $(ORFS_VIEWS)")
	@for f in $(ORFS_CELL_GDSS) $(ORFS_CELL_LEFS); do \
	  test -s "$$f" || { echo "orfs-views: missing $$f"; exit 1; }; done
	@$(MAKE) --no-print-directory orfs-cdl

# the design's Verilog against the library list (as block-cells does)
orfs-design-cells: check-env
	@$(TCLSH) $(ROOT)/scripts/block/cells_check.tcl verilog '$(ORFS_DESIGN_V)' '$(ROOT)' $(ORFS_CELLS)

# the whole flow, from synthesis to 6_final.gds; earlier results are removed
# so every step runs
orfs-flow: check-env orfs-design-cells
	@test -d '$(FLOW_HOME)' || { echo "orfs-flow: FLOW_HOME is not set or not a folder"; exit 1; }
	@$(MAKE) --no-print-directory orfs-views
	@rm -rf $(ORFS_WORK); mkdir -p $(ORFS_WORK)
	@start=$$(date +%s); \
	if ! timeout $(ORFS_TIMEOUT) $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(ORFS_CONFIG) WORK_HOME=$(ORFS_WORK) FLOW_VARIANT=$(ORFS_VARIANT) \
	    BRTHOLD_CELLS='$(ORFS_CELLS)' BRTHOLD_VIEWS=$(ORFS_VIEWS) NUM_CORES=$(ORFS_NUM_CORES) \
	    > $(ORFS_DIR)/flow.log 2>&1; then \
	  echo "orfs-flow: the flow failed (see $(ORFS_DIR)/flow.log)"; tail -n 30 $(ORFS_DIR)/flow.log; exit 1; fi; \
	echo "orfs-flow: flow took $$(( $$(date +%s) - start )) s" | tee $(ORFS_DIR)/flow_time.txt
	@test -s $(ORFS_RESULTS)/6_final.gds || { echo "orfs-flow: no 6_final.gds"; exit 1; }
	@echo "orfs-flow: $(ORFS_RESULTS)/6_final.gds"

# ---------------------------------------------------------------- checks
# inputs: the flow's final outputs and its route step's report, log, metrics
ORFS_FINAL_GDS  ?= $(ORFS_RESULTS)/6_final.gds
ORFS_FINAL_DEF  ?= $(ORFS_RESULTS)/6_final.def
ORFS_FINAL_ODB  ?= $(ORFS_RESULTS)/6_final.odb
ORFS_ROUTE_JSON ?= $(ORFS_LOGS)/5_2_route.json
ORFS_ROUTE_DRC  ?= $(ORFS_REPORTS)/5_route_drc.rpt
ORFS_ROUTE_LOG  ?= $(ORFS_LOGS)/5_2_route.log
ORFS_CHECK_DIR  ?= $(ORFS_DIR)/check
# the LEFs the flow read (the platform's), ours, and the kit's views for LVS
ORFS_TECH_LEF   ?= $(ORFS_PLAT_DIR)/lef/sky130_fd_sc_hd.tlef
ORFS_KIT_LEF    ?= $(ORFS_PLAT_DIR)/lef/sky130_fd_sc_hd_merged.lef
ORFS_SITE_LEF   ?= $(ROOT)/tech/brthold.lef
ORFS_KIT_SPICE  ?= $(PDKPATH)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
ORFS_NETGEN_SETUP ?= $(PDKPATH)/libs.tech/netgen/$(PDK)_setup.tcl
# the flow's supply nets and the kit pin names the rail check expects
ORFS_NET_MAP    ?= VDD VPWR VSS VGND
ORFS_CHECK_TIMEOUT ?= $(TOOL_TIMEOUT)
ORFS_VERDICT     = $(TCLSH) $(ROOT)/scripts/block/verdict.tcl
ORFS_LEFS = TECH_LEF='$(ORFS_TECH_LEF)' KIT_LEF='$(ORFS_KIT_LEF)' \
            SITE_LEF='$(ORFS_SITE_LEF)' CELL_LEFS='$(ORFS_CELL_LEFS)'
# run a step's tool with its log; on a failure show the log's tail
ORFS_RUN = run() { log=$$1; shift; if ! timeout $(ORFS_CHECK_TIMEOUT) "$$@" > $$log 2>&1; then \
             echo "orfs-check: step failed: $$*"; tail -n 25 $$log; return 1; fi; }

# every check runs; the target fails when one of them fails
orfs-check: check-env
	@mkdir -p $(ORFS_CHECK_DIR); rm -f $(ORFS_CHECK_DIR)/summary.txt
	@st=0; for s in route rails klayout lvs; do \
	  echo "== orfs-check-$$s"; \
	  $(MAKE) --no-print-directory orfs-check-$$s || { st=1; echo "orfs-check: MISS at orfs-check-$$s"; \
	    echo "orfs-check-$$s: MISS" >> $(ORFS_CHECK_DIR)/summary.txt; }; \
	done; \
	test -f $(ORFS_DIR)/flow_time.txt && cat $(ORFS_DIR)/flow_time.txt >> $(ORFS_CHECK_DIR)/summary.txt; \
	echo "== orfs-check summary ($(ORFS_CHECK_DIR)/summary.txt)"; cat $(ORFS_CHECK_DIR)/summary.txt; exit $$st

# route violations: the flow's metrics, the router's report and its log agree on 0
orfs-check-route: check-env
	@mkdir -p $(ORFS_CHECK_DIR)
	@$(TCLSH) $(ROOT)/scripts/orfs/checks.tcl route '$(ORFS_ROUTE_JSON)' '$(ORFS_ROUTE_DRC)' '$(ORFS_ROUTE_LOG)' \
	  | tee -a $(ORFS_CHECK_DIR)/summary.txt

# every supply pin of every instance on a rail of its own net: the final DEF
# with the flow's supply nets renamed to the kit's pin names
# (scripts/orfs/rail_def.tcl), then the block's rail check on it
orfs-check-rails: check-env
	@mkdir -p $(ORFS_CHECK_DIR)
	@rm -f $(ORFS_CHECK_DIR)/rails.def $(ORFS_CHECK_DIR)/rails.rpt
	@$(ORFS_RUN); run $(ORFS_CHECK_DIR)/rail_def.log env $(ORFS_LEFS) IN_DEF='$(ORFS_FINAL_DEF)' \
	  OUT_DEF=$(ORFS_CHECK_DIR)/rails.def NET_MAP='$(ORFS_NET_MAP)' \
	  $(OPENROAD) -no_splash -exit $(ROOT)/scripts/orfs/rail_def.tcl < /dev/null
	@$(ORFS_RUN); run $(ORFS_CHECK_DIR)/rails.log env $(ORFS_LEFS) \
	  RAIL_DEF=$(ORFS_CHECK_DIR)/rails.def RAIL_REPORT=$(ORFS_CHECK_DIR)/rails.rpt \
	  $(OPENROAD) -no_splash -exit $(ROOT)/scripts/openroad/check_rails.tcl < /dev/null \
	  || { test -f $(ORFS_CHECK_DIR)/rails.rpt && grep -m 20 '^BAD' $(ORFS_CHECK_DIR)/rails.rpt; \
	       $(ORFS_VERDICT) rails $(ORFS_CHECK_DIR)/rails.rpt | tee -a $(ORFS_CHECK_DIR)/summary.txt; exit 1; }
	@$(ORFS_VERDICT) rails $(ORFS_CHECK_DIR)/rails.rpt | tee -a $(ORFS_CHECK_DIR)/summary.txt

# the kit's KLayout deck (feol beol offgrid) on the final GDS: zero items
orfs-check-klayout: check-env
	@mkdir -p $(ORFS_CHECK_DIR)/drc
	@rm -f $(ORFS_CHECK_DIR)/drc/klayout.lyrdb $(ORFS_CHECK_DIR)/drc/klayout.sum
	@KLAYOUT=$(KLAYOUT) BR_DRC_TIMEOUT=$(ORFS_CHECK_TIMEOUT) $(TCLSH) $(ROOT)/scripts/klayout/drc_run.tcl \
	  '$(ORFS_FINAL_GDS)' $(ORFS_TOP) $(ORFS_CHECK_DIR)/drc/klayout.lyrdb $(ORFS_CHECK_DIR)/drc/klayout.sum
	@grep '^CATEGORY' $(ORFS_CHECK_DIR)/drc/klayout.sum || true
	@$(ORFS_VERDICT) klayout-drc $(ORFS_CHECK_DIR)/drc/klayout.lyrdb $(ORFS_TOP) | tee -a $(ORFS_CHECK_DIR)/summary.txt

# Magic extraction of the final GDS, Netgen against the final netlist with
# supply pins (written from the final odb); each library cell compared as its
# own subcircuit (the block gate's scripts and verdict)
orfs-check-lvs: check-env
	@rm -rf $(ORFS_CHECK_DIR)/lvs; mkdir -p $(ORFS_CHECK_DIR)/lvs
	@$(ORFS_RUN); run $(ORFS_CHECK_DIR)/lvs/pwr_netlist.log env IN_ODB='$(ORFS_FINAL_ODB)' \
	  OUT_V=$(ORFS_CHECK_DIR)/lvs/$(ORFS_TOP)_pwr.v \
	  $(OPENROAD) -no_splash -exit $(ROOT)/scripts/orfs/pwr_netlist.tcl < /dev/null
	@$(ORFS_RUN); cd $(ORFS_CHECK_DIR)/lvs && run $(ORFS_CHECK_DIR)/lvs/extract.log env IN_GDS='$(ORFS_FINAL_GDS)' \
	  BLOCK_TOP=$(ORFS_TOP) OUT_SPICE=$(ORFS_CHECK_DIR)/lvs/$(ORFS_TOP).lvs.spice \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/scripts/block/extract.tcl < /dev/null
	@cd $(ORFS_CHECK_DIR)/lvs && LVS_LAYOUT=$(ORFS_CHECK_DIR)/lvs/$(ORFS_TOP).lvs.spice \
	  LVS_VERILOG=$(ORFS_CHECK_DIR)/lvs/$(ORFS_TOP)_pwr.v LVS_SPICE='$(ORFS_KIT_SPICE) $(ORFS_CELL_SPICES)' \
	  LVS_TOP=$(ORFS_TOP) LVS_SETUP='$(ORFS_NETGEN_SETUP)' LVS_REPORT=$(ORFS_CHECK_DIR)/lvs/lvs.rpt \
	  timeout $(ORFS_CHECK_TIMEOUT) $(NETGEN) -batch source $(ROOT)/scripts/block/lvs_netgen.tcl \
	  > $(ORFS_CHECK_DIR)/lvs/netgen.log 2>&1 < /dev/null \
	  || echo "netgen exited $$? (see $(ORFS_CHECK_DIR)/lvs/netgen.log)"
	@$(ORFS_VERDICT) lvs $(ORFS_CHECK_DIR)/lvs/lvs.rpt $(ORFS_CHECK_DIR)/lvs/lvs.json $(ORFS_CHECK_DIR)/lvs/lvs.rpt.done \
	  '$(ORFS_CELLNAMES)' | tee -a $(ORFS_CHECK_DIR)/summary.txt
