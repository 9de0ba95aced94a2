# brthold -- Liberty of the library at the specification's Liberty corner (tt).
# Each target works on the cells of $(CELLS), or on CELL=c alone:
#   make liberty          the Liberty gate: characterise afresh and run the
#                         separate bench (one pool of LIB_JOBS ngspice runs
#                         over all the cells), write the fresh file, then
#                         scripts/liberty/gate.tcl (per cell: netlist, OpenSTA,
#                         regeneration with the header's words, re-simulated
#                         arc, entry types, Verilog;
#                         area against the GDS boundary, the other entries no
#                         simulation gives against the definition, spec values
#                         and the kit's Liberty file)
#   make liberty-vars     print the kit's Liberty file the gate compares with
#   make liberty-lib      characterise and write $(BUILD)/liberty/<lib>.lib
#                         (the cells of the run only)
#   make liberty-commit   liberty-lib, then write lib/<lib>.lib: the cells of
#                         the run, and the other cells of the committed file
#                         as they are (refused when the file's header words
#                         are not those of the run's settings), in the order
#                         of their names; and write into each cell's Verilog
#                         model its specify block: the comment that opens it
#                         (which file and table point the delays are from)
#                         and the delays (scripts/liberty/specify.tcl)
#   make liberty-cases    rewrite tests/cases/liberty/*.patch from the
#                         committed files (after each liberty-commit); the
#                         planted faults are on LIB_FAULT_CELL (th23st)
# The netlist of a cell is its extracted netlist with parasitics (make
# extract). For trials, LIB_NETLIST names another one (one cell only),
# LIB_NETLIST_<c> one for cell c, LIB_SOURCE=schematic the hand schematics
# of all; the gate fails unless the committed file came from the .rc.spice
# netlists. LIB_PINS=first makes the separate bench drive the first input of
# each cell only (all by default).
LIB_CELLS    ?= $(if $(CELL),$(CELL),$(CELLS))
LIB_CORNER   ?= tt
LIB_JOBS     ?= 3
LIB_PINS     ?= all
LIB_SOURCE   ?= extracted
LIB_FAULT_CELL ?= th23st
LIB_NAME      = brthold__$(shell $(TCLSH) $(ROOT)/scripts/liberty/libname.tcl $(LIB_CORNER))
LIB_FRESH     = $(BUILD)/liberty/$(LIB_NAME).lib
LIB_COMMITTED ?= $(ROOT)/lib/$(LIB_NAME).lib
LIB_TCL      := $(ROOT)/scripts/liberty
# the kit's hd Liberty file of the same corner (units, thresholds, defaults,
# operating conditions: the attrs check of the gate)
LIB_KITLIB   ?= $(PDKPATH)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(patsubst brthold__%,%,$(LIB_NAME)).lib

# per cell: netlist, Verilog model, output folders
lib_cname    = $(call cellname,$(1))
lib_netlist  = $(strip $(or $(LIB_NETLIST_$(1)),$(LIB_NETLIST),\
                 $(if $(filter schematic,$(LIB_SOURCE)),$(ROOT)/cells/$(1)/$(call lib_cname,$(1)).spice,\
                 $(BUILD)/cells/$(1)/$(call lib_cname,$(1)).rc.spice)))
LIB_NETLISTS  = $(foreach c,$(LIB_CELLS),$(call lib_netlist,$(c)))
LIB_VERILOGS  = $(foreach c,$(LIB_CELLS),$(ROOT)/cells/$(c)/$(call lib_cname,$(c)).v)
LIB_GDSS      = $(foreach c,$(LIB_CELLS),$(BUILD)/cells/$(c)/$(call lib_cname,$(c)).gds)
LIB_CHARDIRS  = $(foreach c,$(LIB_CELLS),$(BUILD)/liberty/$(c)/char)
LIB_INDEPDIRS = $(foreach c,$(LIB_CELLS),$(BUILD)/liberty/$(c)/indep)
LIB_RAWS      = $(addsuffix /raw.tcl,$(LIB_CHARDIRS))
LIB_INDEPS    = $(addsuffix /indep.tcl,$(LIB_INDEPDIRS))

# shell: name each missing netlist (the run goes on with the other cells)
define lib_netlist_check
for n in $(LIB_NETLISTS); do test -s $$n || { echo "liberty: netlist $$n is missing (make extract CELL=...)"; st=1; }; done; \
test -z "$(LIB_NETLIST)" || test $(words $(LIB_CELLS)) -eq 1 || { echo "liberty: LIB_NETLIST names one netlist for $(words $(LIB_CELLS)) cells; use LIB_NETLIST_<cell>"; exit 2; }
endef
# shell: the raw files the run wrote, in $$raws
define lib_found_raws
raws=""; for r in $(LIB_RAWS); do test -f $$r && raws="$$raws $$r"; done
endef

.PHONY: liberty liberty-char liberty-indep liberty-lib liberty-commit liberty-cases liberty-vars

liberty-vars:
	@echo 'kitlib $(LIB_KITLIB)'

liberty-char: check-env
	@st=0; $(lib_netlist_check); rm -rf $(LIB_CHARDIRS); \
	 echo "liberty-char: $(LIB_CELLS)"; \
	 LIB_JOBS=$(LIB_JOBS) $(TCLSH) $(LIB_TCL)/bench.tcl -cell "$(LIB_CELLS)" -netlist "$(LIB_NETLISTS)" \
	   -corner $(LIB_CORNER) -char "$(LIB_CHARDIRS)" || st=1; exit $$st

liberty-indep: check-env
	@st=0; $(lib_netlist_check); rm -rf $(LIB_INDEPDIRS); \
	 LIB_JOBS=$(LIB_JOBS) $(TCLSH) $(LIB_TCL)/indep.tcl -cell "$(LIB_CELLS)" -netlist "$(LIB_NETLISTS)" \
	   -corner $(LIB_CORNER) -out "$(LIB_INDEPDIRS)" -pins $(LIB_PINS) || st=1; exit $$st

liberty-lib: liberty-char
	$(TCLSH) $(LIB_TCL)/write_lib.tcl -raw "$(LIB_RAWS)" -out $(LIB_FRESH)

liberty-commit: liberty-lib
	$(TCLSH) $(LIB_TCL)/write_lib.tcl -raw "$(LIB_RAWS)" -keep $(LIB_COMMITTED) -out $(LIB_COMMITTED)
	$(TCLSH) $(LIB_TCL)/specify.tcl -cell "$(LIB_CELLS)" -lib $(LIB_COMMITTED) -verilog "$(LIB_VERILOGS)"

liberty-cases:
	$(TCLSH) $(LIB_TCL)/make_cases.tcl -cell $(LIB_FAULT_CELL) -corner $(LIB_CORNER)

# the gate: characterisation and separate bench in one pool, then the checks
liberty: check-env
	@start=$$(date +%s); st=0; $(lib_netlist_check); \
	 rm -f $(LIB_FRESH); rm -rf $(LIB_CHARDIRS) $(LIB_INDEPDIRS); \
	 echo "liberty: cells $(LIB_CELLS), at most $(LIB_JOBS) ngspice runs at once"; \
	 LIB_JOBS=$(LIB_JOBS) $(TCLSH) $(LIB_TCL)/bench.tcl -cell "$(LIB_CELLS)" -netlist "$(LIB_NETLISTS)" \
	   -corner $(LIB_CORNER) -char "$(LIB_CHARDIRS)" -indep "$(LIB_INDEPDIRS)" -pins $(LIB_PINS) || st=1; \
	 $(lib_found_raws); \
	 if test -n "$$raws"; then $(TCLSH) $(LIB_TCL)/write_lib.tcl -raw "$$raws" -out $(LIB_FRESH) || st=1; else st=1; fi; \
	 PYTHON_EXE='$(PYTHON_EXE)' $(TCLSH) $(LIB_TCL)/gate.tcl -cell "$(LIB_CELLS)" -lib $(LIB_COMMITTED) -fresh $(LIB_FRESH) \
	   -indep "$(LIB_INDEPS)" -netlist "$(LIB_NETLISTS)" -verilog "$(LIB_VERILOGS)" \
	   -gds "$(LIB_GDSS)" -kitlib '$(LIB_KITLIB)' \
	   -sta $(STA) -out $(BUILD)/liberty/gate || st=1; \
	 echo "liberty: $$(( $$(date +%s) - start )) s"; exit $$st
