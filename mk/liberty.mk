# brthold -- Liberty of the library at the specification's Liberty corner (tt):
#   make liberty        CELL=c  the Liberty gate: characterise afresh, run the
#                               separate bench, write the fresh file, then
#                               scripts/liberty/gate.tcl (OpenSTA, regeneration,
#                               re-simulated arc, entry types, Verilog delays)
#   make liberty-lib    CELL=c  characterise and write $(BUILD)/liberty/<lib>.lib
#   make liberty-commit CELL=c  liberty-lib, copy it to lib/<lib>.lib and write
#                               its delays into the Verilog model's specify block
#   make liberty-cases  CELL=c  rewrite tests/cases/liberty/*.patch from the
#                               committed files (after each liberty-commit)
# The netlist is the cell's extracted netlist with parasitics (make extract);
# LIB_NETLIST may name another one for trials, but the gate fails unless the
# committed file came from the .rc.spice netlist. ngspice runs LIB_JOBS decks
# at once (one thread each).
LIB_CELL     ?= $(if $(CELL),$(CELL),$(firstword $(CELLS)))
LIB_CORNER   ?= tt
LIB_JOBS     ?= 3
LIB_CNAME     = $(call cellname,$(LIB_CELL))
LIB_NAME      = brthold__$(shell $(TCLSH) $(ROOT)/scripts/liberty/libname.tcl $(LIB_CORNER))
LIB_NETLIST  ?= $(BUILD)/cells/$(LIB_CELL)/$(LIB_CNAME).rc.spice
LIB_RUN      ?= $(BUILD)/liberty/$(LIB_CELL)
LIB_FRESH     = $(BUILD)/liberty/$(LIB_NAME).lib
LIB_COMMITTED ?= $(ROOT)/lib/$(LIB_NAME).lib
LIB_VERILOG  ?= $(ROOT)/cells/$(LIB_CELL)/$(LIB_CNAME).v
LIB_TCL      := $(ROOT)/scripts/liberty

.PHONY: liberty liberty-char liberty-indep liberty-lib liberty-commit liberty-cases

liberty-char: check-env
	@test -s $(LIB_NETLIST) || { echo "liberty: netlist $(LIB_NETLIST) is missing (make extract CELL=$(LIB_CELL))"; exit 1; }
	@rm -rf $(LIB_RUN)/char
	LIB_JOBS=$(LIB_JOBS) $(TCLSH) $(LIB_TCL)/char.tcl -cell $(LIB_CELL) -netlist $(LIB_NETLIST) -corner $(LIB_CORNER) -out $(LIB_RUN)/char

liberty-indep: check-env
	@test -s $(LIB_NETLIST) || { echo "liberty: netlist $(LIB_NETLIST) is missing (make extract CELL=$(LIB_CELL))"; exit 1; }
	@rm -rf $(LIB_RUN)/indep
	LIB_JOBS=$(LIB_JOBS) $(TCLSH) $(LIB_TCL)/indep.tcl -cell $(LIB_CELL) -netlist $(LIB_NETLIST) -corner $(LIB_CORNER) -out $(LIB_RUN)/indep

liberty-lib: liberty-char
	$(TCLSH) $(LIB_TCL)/write_lib.tcl -raw $(LIB_RUN)/char/raw.tcl -out $(LIB_FRESH)

liberty-commit: liberty-lib
	cp $(LIB_FRESH) $(LIB_COMMITTED)
	$(TCLSH) $(LIB_TCL)/specify.tcl -cell $(LIB_CELL) -lib $(LIB_COMMITTED) -verilog $(LIB_VERILOG)

liberty-cases:
	$(TCLSH) $(LIB_TCL)/make_cases.tcl -cell $(LIB_CELL) -corner $(LIB_CORNER)

# the gate: the regeneration and the separate bench run one after the other
# (each keeps LIB_JOBS ngspice runs going, also under make -j), then the checks
liberty: check-env
	@start=$$(date +%s); st=0; rm -f $(LIB_FRESH); \
	 $(MAKE) --no-print-directory liberty-lib || st=1; \
	 $(MAKE) --no-print-directory liberty-indep || st=1; \
	 $(TCLSH) $(LIB_TCL)/gate.tcl -cell $(LIB_CELL) -lib $(LIB_COMMITTED) -fresh $(LIB_FRESH) \
	   -indep $(LIB_RUN)/indep/indep.tcl -netlist $(LIB_NETLIST) -verilog $(LIB_VERILOG) \
	   -sta $(STA) -out $(LIB_RUN)/gate || st=1; \
	 echo "liberty: $$(( $$(date +%s) - start )) s"; exit $$st
