# brthold -- one Makefile that drives every step. Each area keeps its rules in
# mk/<area>.mk and its scripts in scripts/<area>/.
#   make study    build every cell from source and print the study table
#   make test     all gates, fault cases and checker tests (what CI runs)
#   make unmet    print the list of what is not built or not met
SHELL      := /bin/bash
.SHELLFLAGS := -eo pipefail -c
ROOT       := $(CURDIR)
BUILD      ?= $(ROOT)/build
CELLS      ?= th23st th23ss th23cg th23cglp th22st th12
PDK        ?= sky130A
PDKPATH     = $(PDK_ROOT)/$(PDK)
MAGICRC     = $(PDKPATH)/libs.tech/magic/sky130A.magicrc
MAGIC      ?= magic
NETGEN     ?= netgen
KLAYOUT    ?= klayout
NGSPICE    ?= ngspice
OPENROAD   ?= openroad
STA        ?= sta
TCLSH      ?= tclsh
JOBS       ?= $(shell nproc)
# The time limit of one tool run (Magic, KLayout, OpenROAD, the simulation
# gate, the flow): the whole of CI's time, spec(ci_minutes). It stops a run
# that hangs; a limit below CI's own turned a slow machine into failures (on
# 2 cores pin access ran past its 600 s while nothing hung).
ifndef TOOL_TIMEOUT
TOOL_TIMEOUT := $(shell $(TCLSH) <<<'source $(ROOT)/spec/values.tcl; puts [expr {$$spec(ci_minutes) * 60}]' 2>/dev/null || echo 3600)
endif

# a cell's name from its definition
cellname = $(shell $(TCLSH) $(ROOT)/scripts/lib/cellinfo.tcl $(ROOT)/cells/$(1)/cell.tcl name)

.PHONY: all study test unmet setup check-env clean print-cells
print-cells:
	@echo $(CELLS)
all: study

setup:
	@PDK=$(PDK) bash scripts/setup.sh

check-env:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDKPATH)" || { echo "no process kit at $(PDKPATH)"; exit 1; }

-include $(sort $(wildcard mk/*.mk))

test: setup check-env
	$(TCLSH) tests/run.tcl

unmet:
	@cat UNMET.md

clean:
	rm -rf $(BUILD)
