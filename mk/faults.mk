# brthold -- faults made from each cell's own sources (scripts/faults/).
#   make faults     CELL=c   write the fault list of c (each of $(CELLS) without
#                            CELL) into $(FAULTS_DIR)/<c>/: one patch a fault
#                            (diff -u, a/... b/...) and list.tcl
#   make faults-run CELL=c   apply each fault of the list to a copy of the
#                            tree and run its gate (LVS, LEF or Liberty);
#                            prints "fault <cell> <fault>: caught by <gate>"
#                            or "missed" a line, exits 1 when a fault is
#                            missed or a twin fails
# The gates get the kit's Liberty file (LIB_KITLIB, mk/liberty.mk) and the
# python with the klayout module (PYTHON_EXE, mk/signoff.mk: python3 unless
# set) as make liberty and make lefcheck give them.
# The W/L tolerance is read from the Netgen set-up the LVS gate reads
# ($(LVS_SETUP), mk/signoff.mk). The copies are judged against the main
# tree's built views (make gds extract lef, done first) and, for the
# Liberty faults, against the outputs of the last `make liberty` (the fresh
# file and the separate bench's results), which faults-run does not remake.
FAULTS_CELLS = $(or $(CELL),$(CELLS))
FAULTS_DIR  ?= $(BUILD)/faults

.PHONY: faults faults-run
faults:
	@st=0; for c in $(FAULTS_CELLS); do \
	  $(TCLSH) $(ROOT)/scripts/faults/gen.tcl -root $(ROOT) -cell $$c -setup '$(LVS_SETUP)' \
	    -lib '$(LIB_COMMITTED)' -out $(FAULTS_DIR)/$$c || st=1; \
	done; exit $$st

faults-run: check-env faults
	@$(MAKE) --no-print-directory gds extract lef CELL=$(CELL)
	$(TCLSH) $(ROOT)/scripts/faults/run.tcl -root $(ROOT) -build $(BUILD) -cells '$(FAULTS_CELLS)' \
	  -faults $(FAULTS_DIR) -lib '$(LIB_COMMITTED)' -kitlib '$(LIB_KITLIB)' -python '$(PYTHON_EXE)'

# the files the fault list is made from (for tests/t_faults.tcl)
faults-vars:
	@echo 'setup $(LVS_SETUP)'
	@echo 'lib $(LIB_COMMITTED)'
	@echo 'kitlib $(LIB_KITLIB)'
	@echo 'python $(PYTHON_EXE)'
.PHONY: faults-vars
