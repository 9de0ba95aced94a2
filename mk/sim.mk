# Simulation gate of one cell (area sim): ngspice on the Magic-extracted
# netlist with parasitics, at each corner of spec(sim_corners), against the
# Verilog model on one fixed stimulus, plus the long hold check and, at the
# hold corners, each held state held again under spec(sim_hold_current_na)
# on the cell's state node (the held-state current check).
#   make sim CELL=th23st              extract (make extract), then the gate on
#                                     $(BUILD)/cells/CELL/NAME.rc.spice
#   make sim CELL=th23st NETLIST=F    the same checks on netlist F, no
#                                     extraction (e.g. the hand schematic)
#   make sim-run ?SIM_NETLIST=F?      the checks on F (what both call), by
#                                     default on the extracted netlist as it
#                                     is (no extraction; fails if missing)
# Exits non-zero on any miss, on a missing netlist, stimulus, model or tool,
# and after SIM_TIMEOUT seconds. Output: $(BUILD)/sim/CELL (summary.txt).
CELL        ?= th23st
SIM_NAME     = $(call cellname,$(CELL))
SIM_GATE     = $(shell $(TCLSH) $(ROOT)/scripts/lib/cellinfo.tcl $(ROOT)/cells/$(CELL)/cell.tcl gate | tr A-Z a-z)
SIM_RC       = $(BUILD)/cells/$(CELL)/$(SIM_NAME).rc.spice
SIM_STIM    ?= $(ROOT)/tests/cases/sim/$(SIM_GATE)_stimulus.txt
SIM_MODEL   ?= $(ROOT)/cells/$(CELL)/$(SIM_NAME).v
SIM_NETLIST ?= $(SIM_RC)
SIM_DIR     ?= $(BUILD)/sim/$(CELL)
SIM_TIMEOUT ?= $(TOOL_TIMEOUT)

.PHONY: sim sim-run
sim: check-env
	@if [ -n '$(NETLIST)' ]; then \
	  echo "sim: NETLIST given: checking $(NETLIST) (the gate proper uses the extracted netlist)"; \
	  $(MAKE) --no-print-directory sim-run CELL=$(CELL) SIM_NETLIST='$(NETLIST)'; \
	else \
	  $(MAKE) --no-print-directory extract CELL=$(CELL); \
	  $(MAKE) --no-print-directory sim-run CELL=$(CELL) SIM_NETLIST='$(SIM_RC)'; \
	fi

sim-run: check-env
	@test -n '$(SIM_NETLIST)' || { echo "sim: FAIL: no netlist (SIM_NETLIST is empty)"; exit 1; }
	@test -f '$(SIM_NETLIST)' || { echo "sim: FAIL: netlist $(SIM_NETLIST) is missing"; exit 1; }
	timeout $(SIM_TIMEOUT) $(TCLSH) $(ROOT)/scripts/sim/gate.tcl $(ROOT)/cells/$(CELL) \
	  '$(SIM_NETLIST)' '$(SIM_STIM)' '$(SIM_MODEL)' $(SIM_DIR)
