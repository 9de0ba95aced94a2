# brthold -- layout steps of a cell, from its Magic .mag (the source):
#   make gds     CELL=c   -> $(BUILD)/cells/c/<name>.gds
#   make extract CELL=c   -> $(BUILD)/cells/c/<name>.lvs.spice, <name>.rc.spice
#   make lef     CELL=c   -> $(BUILD)/cells/c/<name>.lef
#   make drc     CELL=c   -> $(BUILD)/cells/c/drc/verdict.txt (the DRC gate:
#                            Magic drc(full) and the kit's KLayout deck on three
#                            harnesses: tap, array and kit neighbours), then
#                            the rail check; and the pair gate below
#   make drc-pairs        -> $(BUILD)/pairs/drc/verdict.txt (the pair gate:
#                            both decks on one harness of the library, every
#                            cell beside every cell of $(CELLS) and CELL)
#   make rails   CELL=c   -> $(BUILD)/cells/c/rails/rails.txt
#   make lef-update CELL=c   copy the regenerated LEF to cells/c/<name>.lef
# CELL defaults to each of $(CELLS).  Magic runs as
#   magic -dnull -noconsole -rcfile $(MAGICRC) scripts/magic/STEP.tcl
# with its arguments in BR_* environment variables (see scripts/magic/lib.tcl).

CELL ?=
LAYOUT_CELLS := $(if $(CELL),$(CELL),$(CELLS))
LAYOUT_TIMEOUT ?= $(TOOL_TIMEOUT)
MAGIC_LIB := $(ROOT)/scripts/magic/lib.tcl $(ROOT)/scripts/magic/magcheck.tcl
KLAYOUT_DRC := $(ROOT)/scripts/klayout/drc_run.tcl $(ROOT)/scripts/klayout/drc_lyrdb.tcl
# the DRC harnesses of every cell (scripts/magic/drc_gate.tcl judges each
# with both decks): tap (between kit taps), array (abutment array), kit
# (beside every kit logic cell; KIT_NEIGHBOURS, a list of kit cell names,
# keeps only those, for tests)
DRC_HARNESSES := tap array kit
KIT_NEIGHBOURS ?=
KIT_HARNESS := $(ROOT)/scripts/magic/harness_kit.tcl $(ROOT)/scripts/lib/kitcells.tcl

# run a Magic batch script: $(call magic_step,cell,script,outdir,log,extra env)
magic_step = mkdir -p $(3) && cd $(3) && \
	BR_ROOT=$(ROOT) BR_CELL=$(1) BR_OUT=$(3) $(5) \
	timeout $(LAYOUT_TIMEOUT) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	$(ROOT)/scripts/magic/$(2) </dev/null >$(4) 2>&1 \
	|| { tail -n 30 $(4); echo "FAILED: magic $(2) for $(1), log $(4)"; exit 1; }

.PHONY: gds extract lef drc drc-reports drc-pairs rails lef-update

define layout_rules
$(1)_NAME := $$(call cellname,$(1))
$(1)_OUT  := $(BUILD)/cells/$(1)
$(1)_SRC  := $(ROOT)/cells/$(1)/$$($(1)_NAME).mag $(ROOT)/cells/$(1)/cell.tcl

$$($(1)_OUT)/$$($(1)_NAME).gds: $$($(1)_SRC) $(ROOT)/scripts/magic/gds.tcl $(MAGIC_LIB) | check-env
	@$$(call magic_step,$(1),gds.tcl,$$($(1)_OUT),$$($(1)_OUT)/gds.log)
	@echo "gds: $$@"

$$($(1)_OUT)/$$($(1)_NAME).lvs.spice: $$($(1)_SRC) $(ROOT)/scripts/magic/extract.tcl $(MAGIC_LIB) | check-env
	@$$(call magic_step,$(1),extract.tcl,$$($(1)_OUT),$$($(1)_OUT)/extract.log)
	@echo "extract: $$@ $$($(1)_OUT)/$$($(1)_NAME).rc.spice"

$$($(1)_OUT)/$$($(1)_NAME).rc.spice: $$($(1)_OUT)/$$($(1)_NAME).lvs.spice
	@test -s $$@ || { echo "missing $$@"; exit 1; }

$$($(1)_OUT)/$$($(1)_NAME).lef: $$($(1)_SRC) $(ROOT)/scripts/magic/lef.tcl $(MAGIC_LIB) | check-env
	@$$(call magic_step,$(1),lef.tcl,$$($(1)_OUT),$$($(1)_OUT)/lef.log)
	@echo "lef: $$@"

# DRC harnesses: the cell between kit taps, an abutment array, and the cell
# beside every kit logic cell (scripts/magic/harness_kit.tcl)
$$($(1)_OUT)/drc/harness_tap.gds: $$($(1)_SRC) $(ROOT)/scripts/magic/harness.tcl $(MAGIC_LIB) | check-env
	@$$(call magic_step,$(1),harness.tcl,$$($(1)_OUT)/drc,$$($(1)_OUT)/drc/harness.log)
$$($(1)_OUT)/drc/harness_array.gds: $$($(1)_OUT)/drc/harness_tap.gds
	@test -s $$@ || { echo "missing $$@"; exit 1; }
$$($(1)_OUT)/drc/harness_kit.gds: $$($(1)_SRC) $(KIT_HARNESS) $(MAGIC_LIB) | check-env
	@$$(call magic_step,$(1),harness_kit.tcl,$$($(1)_OUT)/drc,$$($(1)_OUT)/drc/harness_kit.log,BR_KIT_ONLY='$(KIT_NEIGHBOURS)')

# Magic drc(full) of each harness
$$($(1)_OUT)/drc/%.magic.rpt: $$($(1)_OUT)/drc/harness_%.gds $(ROOT)/scripts/magic/drc.tcl
	@$$(call magic_step,$(1),drc.tcl,$$($(1)_OUT)/drc,$$($(1)_OUT)/drc/$$*.magic.log,BR_DRC_TARGET=$$($(1)_OUT)/drc/harness_$$*.mag BR_DRC_REPORT=$$@)
	@echo "magic drc: $$@"

# the kit's KLayout deck on each harness
$$($(1)_OUT)/drc/%.lyrdb: $$($(1)_OUT)/drc/harness_%.gds $(KLAYOUT_DRC) | check-env
	@KLAYOUT=$(KLAYOUT) BR_DRC_TIMEOUT=$(LAYOUT_TIMEOUT) $(TCLSH) $(ROOT)/scripts/klayout/drc_run.tcl \
	  $$< harness_$$* $$@ $$($(1)_OUT)/drc/$$*.klayout.sum

drc-$(1): $$(foreach h,$(DRC_HARNESSES),$$($(1)_OUT)/drc/$$(h).magic.rpt $$($(1)_OUT)/drc/$$(h).lyrdb)
	@st=0; $(TCLSH) $(ROOT)/scripts/magic/drc_gate.tcl $$($(1)_OUT)/drc $$($(1)_NAME) || st=1; \
	 $(MAKE) --no-print-directory rails-$(1) || st=1; exit $$$$st

rails-$(1): | check-env
	@rm -rf $$($(1)_OUT)/rails
	@$$(call magic_step,$(1),rails.tcl,$$($(1)_OUT)/rails,$$($(1)_OUT)/rails/rails.log)
	@cat $$($(1)_OUT)/rails/rails.txt

gds-$(1): $$($(1)_OUT)/$$($(1)_NAME).gds
extract-$(1): $$($(1)_OUT)/$$($(1)_NAME).lvs.spice $$($(1)_OUT)/$$($(1)_NAME).rc.spice
lef-$(1): $$($(1)_OUT)/$$($(1)_NAME).lef
lef-update-$(1): $$($(1)_OUT)/$$($(1)_NAME).lef
	cp $$< $(ROOT)/cells/$(1)/$$($(1)_NAME).lef

.PHONY: gds-$(1) extract-$(1) lef-$(1) drc-$(1) rails-$(1) lef-update-$(1)
endef

$(foreach c,$(sort $(CELLS) $(CELL)),$(eval $(call layout_rules,$(c))))

# ---- the pair harness of the library (scripts/magic/harness_pairs.tcl):
# every ordered pair of PAIR_CELLS side by side in eight orientations, one
# harness for the library (not one a cell), judged by both decks and by
# scripts/magic/drc_pairs.tcl, which names the pair, orientation and side
# of each error.  PAIR_CELLS: $(CELLS), and CELL when it is not one of them.
# pairs.cells holds the list the harness was made for; it changes (and the
# harness is made again) when the list does.
PAIR_CELLS := $(strip $(CELLS) $(filter-out $(CELLS),$(CELL)))
PAIR_OUT   := $(BUILD)/pairs/drc
PAIR_NAMES  = $(foreach c,$(PAIR_CELLS),$($(c)_NAME))

$(PAIR_OUT)/pairs.cells: FORCE
	@mkdir -p $(@D)
	@echo '$(PAIR_CELLS)' | cmp -s - $@ || echo '$(PAIR_CELLS)' > $@
$(PAIR_OUT)/harness_pairs.gds: $(PAIR_OUT)/pairs.cells $(foreach c,$(PAIR_CELLS),$($(c)_SRC)) \
		$(ROOT)/scripts/magic/harness_pairs.tcl $(MAGIC_LIB) | check-env
	@rm -f $(PAIR_OUT)/harness_pairs.map
	@$(call magic_step,,harness_pairs.tcl,$(PAIR_OUT),$(PAIR_OUT)/harness_pairs.log,BR_PAIR_CELLS='$(PAIR_CELLS)')
$(PAIR_OUT)/harness_pairs.map: $(PAIR_OUT)/harness_pairs.gds
	@test -s $@ || { echo "missing $@"; exit 1; }
$(PAIR_OUT)/pairs.magic.rpt: $(PAIR_OUT)/harness_pairs.gds $(ROOT)/scripts/magic/drc.tcl
	@$(call magic_step,,drc.tcl,$(PAIR_OUT),$(PAIR_OUT)/pairs.magic.log,BR_DRC_TARGET=$(PAIR_OUT)/harness_pairs.mag BR_DRC_REPORT=$@ BR_DRC_CONTROLS='$(PAIR_CELLS)')
	@echo "magic drc: $@"
$(PAIR_OUT)/pairs.lyrdb: $(PAIR_OUT)/harness_pairs.gds $(KLAYOUT_DRC) | check-env
	@KLAYOUT=$(KLAYOUT) BR_DRC_TIMEOUT=$(LAYOUT_TIMEOUT) $(TCLSH) $(ROOT)/scripts/klayout/drc_run.tcl \
	  $< harness_pairs $@ $(PAIR_OUT)/pairs.klayout.sum
PAIR_REPORTS := $(PAIR_OUT)/harness_pairs.map $(PAIR_OUT)/pairs.magic.rpt $(PAIR_OUT)/pairs.lyrdb
drc-pairs: $(PAIR_REPORTS)
	@$(TCLSH) $(ROOT)/scripts/magic/drc_pairs.tcl $(PAIR_OUT) $(PAIR_NAMES)
.PHONY: FORCE
FORCE:

# every DRC report of every harness (both decks), the pair harness's too,
# without the verdicts: the test run builds them at once with make -j before
# the gates judge
drc-reports: $(foreach c,$(LAYOUT_CELLS),$(foreach h,$(DRC_HARNESSES),$($(c)_OUT)/drc/$(h).magic.rpt $($(c)_OUT)/drc/$(h).lyrdb)) \
	$(PAIR_REPORTS)
gds:        $(foreach c,$(LAYOUT_CELLS),gds-$(c))
extract:    $(foreach c,$(LAYOUT_CELLS),extract-$(c))
lef:        $(foreach c,$(LAYOUT_CELLS),lef-$(c))
# the DRC gate: every cell's own verdict (its three harnesses and the rail
# check) and the pair gate's verdict on the library; make drc passes only
# when all of them pass (with CELL=c: c's verdict and the pair gate, whose
# harness holds c beside every cell)
drc:        $(foreach c,$(LAYOUT_CELLS),drc-$(c)) drc-pairs
rails:      $(foreach c,$(LAYOUT_CELLS),rails-$(c))
lef-update: $(foreach c,$(LAYOUT_CELLS),lef-update-$(c))
