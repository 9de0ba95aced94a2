# The study table: every cell of $(CELLS) and the kit's majority gate, one bench.
#   make study        extract each cell (layout area's `extract` and `lef`), then
#                     measure it and print the table; writes $(STUDY_OUT)/study.txt
#   make nfet-sweep   off-state leakage of nfet_01v8 against W (the width of
#                     least leakage for the leakage-downsizing variant)
# STUDY_SRC=rc (default, the main job) uses the extracted netlist with
# parasitics, BUILD/cells/<cell>/<name>.rc.spice; a missing one fails.
# STUDY_SRC=schematic uses the hand schematic (development only; the table
# says which netlist it used).
STUDY_SRC     ?= rc
STUDY_OUT     ?= $(BUILD)/study
STUDY_CORNERS ?= tt ss
STUDY_JOBS    ?= 2
SWEEP_OUT     ?= $(BUILD)/study/nfet-sweep

.PHONY: study nfet-sweep study-views

study-views: check-env
ifeq ($(STUDY_SRC),rc)
	$(MAKE) --no-print-directory extract lef
endif

study: check-env study-views
	PDK=$(PDK) $(TCLSH) $(ROOT)/scripts/study/study.tcl -src $(STUDY_SRC) -cells "$(CELLS)" \
	  -corners "$(STUDY_CORNERS)" -out $(STUDY_OUT) -build $(BUILD) -jobs $(STUDY_JOBS)

nfet-sweep: check-env
	PDK=$(PDK) $(TCLSH) $(ROOT)/scripts/study/nfet_sweep.tcl -out $(SWEEP_OUT)
