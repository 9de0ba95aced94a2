# Pin access of the library's cells (scripts/openroad/pin_access.tcl):
#   make pins     every cell of $(CELLS) placed in four orientations in a
#                 small floorplan with the block's double-height rows, a few
#                 kit cells beside them; OpenROAD's detailed-router pin access
#                 counts the access points of each signal pin. Non-zero when a
#                 signal pin of a library cell has fewer than
#                 spec(pins_min_access), or when the run fails, times out or
#                 prints what cannot be read.
# Report: $(PINS_DIR)/report.txt (cell, pin, access points; last line
# "verdict PASS|FAIL ..."). The cells' LEFs come from PINS_VIEWS (the layout
# area's `make lef` output); tests point it, or PINS_CELL_LEFS, at copies.

PINS_DIR       ?= $(BUILD)/pins/check
PINS_CELLS     ?= $(CELLS)
PINS_NAMES     := $(foreach c,$(PINS_CELLS),$(call cellname,$(c)))
PINS_VIEWS     ?= $(BUILD)/cells
PINS_CELL_LEFS ?= $(join $(addprefix $(PINS_VIEWS)/,$(addsuffix /,$(PINS_CELLS))),$(addsuffix .lef,$(PINS_NAMES)))
PINS_CELL_DEFS ?= $(foreach c,$(PINS_CELLS),$(ROOT)/cells/$(c)/cell.tcl)
PINS_SITE      := $(if $(PINS_CELLS),$(shell $(TCLSH) $(ROOT)/scripts/lib/cellinfo.tcl $(ROOT)/cells/$(firstword $(PINS_CELLS))/cell.tcl site))
PINS_KIT       = $(PDKPATH)/libs.ref/sky130_fd_sc_hd
PINS_TECH_LEF  ?= $(PINS_KIT)/techlef/sky130_fd_sc_hd__nom.tlef
PINS_KIT_LEF   ?= $(PINS_KIT)/lef/sky130_fd_sc_hd.lef
PINS_SITE_LEF  ?= $(ROOT)/tech/brthold.lef
PINS_SPEC      ?= $(ROOT)/spec/values.tcl
# kit cells counted beside ours (the report shows what they get; and3_1's
# pin B has the least of the kit's single-drive logic cells, see spec/values.tcl)
PINS_KIT_CELLS ?= $(addprefix sky130_fd_sc_hd__,inv_1 nand2_1 nor2_1 and3_1 maj3_1 o21ai_1 a21oi_1 dfxtp_1)
# a run that does not end within this is a failure (seconds)
PINS_TIMEOUT   ?= $(TOOL_TIMEOUT)

.PHONY: pins
pins: check-env
	@mkdir -p $(PINS_DIR)
	@rm -f $(PINS_DIR)/report.txt
	@for f in $(PINS_CELL_LEFS); do test -s "$$f" || { echo "pins: missing $$f (make lef)"; exit 1; }; done
	@rc=0; env TECH_LEF='$(PINS_TECH_LEF)' KIT_LEF='$(PINS_KIT_LEF)' SITE_LEF='$(PINS_SITE_LEF)' \
	  CELL_LEFS='$(PINS_CELL_LEFS)' CELL_DEFS='$(PINS_CELL_DEFS)' KIT_CELLS='$(PINS_KIT_CELLS)' \
	  SITE_DBL='$(PINS_SITE)' SPEC='$(PINS_SPEC)' OUT='$(PINS_DIR)' REPORT='$(PINS_DIR)/report.txt' \
	  timeout $(PINS_TIMEOUT) $(OPENROAD) -no_splash -exit $(ROOT)/scripts/openroad/pin_access.tcl \
	  > $(PINS_DIR)/pin_access.log 2>&1 < /dev/null || rc=$$?; \
	  if [ $$rc = 124 ]; then echo "pins: pin access timed out after $(PINS_TIMEOUT) s"; fi; \
	  if [ -s $(PINS_DIR)/report.txt ]; then cat $(PINS_DIR)/report.txt; \
	  else echo "pins: no report (exit $$rc)"; tail -n 15 $(PINS_DIR)/pin_access.log; fi; \
	  if [ $$rc != 0 ]; then grep -m 5 'pin_access.tcl:' $(PINS_DIR)/pin_access.log || true; \
	    echo "pins: FAIL (exit $$rc, log $(PINS_DIR)/pin_access.log)"; exit 1; fi; \
	  tail -n 1 $(PINS_DIR)/report.txt | grep -q '^verdict PASS' \
	    || { echo "pins: FAIL: the report does not end with a passing verdict"; exit 1; }; \
	  echo "pins: PASS"
