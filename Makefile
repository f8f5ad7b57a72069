# ============================================================================
# Makefile   build, simulate and sign off the laor gain stage
# ============================================================================

CORNER  ?= tt
VIEW    ?= sch
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/laor.toml

# Drawn cells: laor_amp, and the leaves drawn by layout/<cell>.tcl, each
# signed off by signoff/<cell>.toml; those with rppd get their EXTBlock
# from layout/extblock.py.
AMP_CONFIG     := signoff/laor_amp.toml
DRAWN_LEAVES   := laor_bias laor_match
RPPD_LEAVES    := laor_bias
DRAWN_GDS      := $(DRAWN_LEAVES:%=build/layout/%.gds)
ANALOG_CONFIGS := $(AMP_CONFIG) $(DRAWN_LEAVES:%=signoff/%.toml)

# What the benches simulate from the layouts: the merged extractions of
# laor_amp and laor_bias, and laor_match's GDS, which signoff extracts itself.
MERGED_LEAVES  := laor_bias
DRAWN_VIEWS    := build/layout/laor_amp.sim.spice $(MERGED_LEAVES:%=build/layout/%.sim.spice) \
                  $(DRAWN_GDS)

export PDK := ihp-sg13g2

.PHONY: all check test signoff pending sim sparam noise twotone function core_dc \
        ds_benefit budget layout pex model datasheet clean records

all: netlist

include mk/netlist.mk

# ----------------------------------------------------------------------------
# Benches, one corner at a time
# ----------------------------------------------------------------------------
# VIEW=sch simulates the leaf schematics; VIEW=pex the drawn laor_amp,
# extracted, with the other cells on their schematics.
ifeq ($(VIEW),sch)
VIEW_FLAG := --schematic
else ifeq ($(VIEW),pex)
VIEW_FLAG :=
else
$(error VIEW must be sch or pex, not $(VIEW))
endif

sim: sparam noise twotone

# VIEW=pex simulates the drawn laor_amp from its merged extracted netlist
# and the drawn leaves from signoff's extraction of their GDS, VIEW=sch
# from the leaves joined into laor_amp's schematic.
ifeq ($(VIEW),pex)
VIEW_NEEDS := $(DRAWN_VIEWS)
else
VIEW_NEEDS := build/layout/laor_amp.spice
endif

sparam noise twotone function core_dc ds_benefit: netlist $(VIEW_NEEDS)
	@if [ "$(VIEW)" = pex ] && ! grep -q '^layout' $(CONFIG); then \
	    echo "VIEW=pex: laor_amp has no layout key in $(CONFIG)"; exit 1; fi
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) $(VIEW_FLAG) --samples 0

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# laor.toml simulates the drawn laor_amp from its merged extraction and
# the drawn leaves from their GDS.
signoff: netlist $(DRAWN_VIEWS)
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

# The budget reads the model fits that the sign-off's model bench leaves.
check: netlist test signoff pex
	$(PYTHON) -m laor.budget --fits build/signoff/laor/spec/model
	@$(MAKE) --no-print-directory pending

# ----------------------------------------------------------------------------
# Recorded runs, outside CI; each writes its section of doc/records.rst
# ----------------------------------------------------------------------------
RECORDS := pmos_sweep trim_current canceller_off stability level_sweep crossings mismatch mismatch_split mismatch_devices rfmode \
           choke ground_offset \
           ripple dibl_spread model_level model_spacing model_step model_window rf_leakage \
           im3_decomposition
.PHONY: $(RECORDS)
CORES   ?= 4

records: $(RECORDS)

$(RECORDS): netlist $(DRAWN_VIEWS)
	$(PYTHON) -m laor.records $@ --cores $(CORES)

# The enable record also draws its waveforms, from its run folders.
.PHONY: enable
records: enable
enable: netlist $(DRAWN_VIEWS)
	$(PYTHON) -m laor.records $@ --cores $(CORES)
	$(PYTHON) -m laor.enable_plot --out doc/laor_enable.png \
	    $(MODEL_CORNERS:%=build/records/enable_0/spec/function/%)

# ----------------------------------------------------------------------------
# Layouts: laor_amp, and the leaves drawn on their own
# ----------------------------------------------------------------------------
KIT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
AMP_LEAVES  := $(NETLIST_DIR)/laor_core.spice $(NETLIST_DIR)/laor_nbias.spice \
               $(NETLIST_DIR)/laor_pbias.spice

.PHONY: layout layout-png pex

layout: build/layout/laor_amp.gds build/layout/laor_amp.spice $(DRAWN_GDS)

# $(call magic_drc_clean,CELL,LOG): a drawn cell's script prints
# "CELL: Magic DRC errors N" into its Magic log; fails unless that line is
# there once and N is 0.
magic_drc_clean = \
	lines=$$(grep -c '^$(1): Magic DRC errors' $(2)); \
	count=$$(sed -n 's/^$(1): Magic DRC errors \([0-9][0-9]*\)$$/\1/p' $(2)); \
	if [ "$$lines" != 1 ] || [ -z "$$count" ]; then \
	    echo "$(1): no Magic DRC count read from $(2)"; false; \
	elif [ "$$count" != 0 ]; then \
	    echo "$(1): $$count Magic DRC errors, listed by drc listall why"; false; \
	fi

# Magic exits 0 after most script errors, so the GDS is written only at the
# script's end and checked for here; a GDS with Magic DRC errors is removed.
build/layout/laor_amp.gds: layout/laor_amp.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $@ build/layout/*.mag
	cd build/layout && PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(KIT_MAGICRC) \
	    ../../layout/laor_amp.tcl > magic.log 2>&1 < /dev/null || true
	@grep -E '^laor_amp: ' build/layout/magic.log || true
	@test -s $@ || { tail -20 build/layout/magic.log; echo "layout: no GDS written"; exit 1; }
	@$(call magic_drc_clean,laor_amp,build/layout/magic.log) || { rm -f $@; exit 1; }
	$(PYTHON_KLAYOUT) layout/extblock.py $@

build/layout/laor_amp.spice: $(AMP_LEAVES) design/laor_amp.spice
	@mkdir -p build/layout
	cat $(AMP_LEAVES) design/laor_amp.spice > $@

layout-png: doc/laor_amp_layout.png $(DRAWN_LEAVES:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

# Each drawn leaf in a folder of its own, so that laor_amp's rule, which
# clears build/layout/*.mag, leaves it alone. The GDS stands only with
# Magic's DRC count printed and zero.
$(DRAWN_GDS): build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@rm -rf build/layout/$* $@
	@mkdir -p build/layout/$*
	cd build/layout/$* && PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(KIT_MAGICRC) \
	    ../../../layout/$*.tcl > magic.log 2>&1 < /dev/null || true
	@grep -E '^$*: ' build/layout/$*/magic.log || true
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; echo "$*: no GDS written"; exit 1; }
	@$(call magic_drc_clean,$*,build/layout/$*/magic.log)
	$(if $(filter $*,$(RPPD_LEAVES)),$(PYTHON_KLAYOUT) layout/extblock.py build/layout/$*/$*.gds)
	cp build/layout/$*/$*.gds $@

# Every analog configuration: laor_amp and each drawn leaf
pex: netlist $(DRAWN_VIEWS)
	@for config in $(ANALOG_CONFIGS); do \
	    echo "$(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# Magic's own extraction (merged= takes the extracted key away), then the
# fingers merged into the netlist that the benches simulate.
build/layout/laor_amp.sim.spice: build/layout/laor_amp.gds build/layout/laor_amp.spice laor/extracted.py
	$(SIGNOFF) extract $(AMP_CONFIG) -D merged=
	$(PYTHON) -m laor.extracted build/extracted/laor_amp.spice $@

# laor_bias likewise: its 98 extracted fingers tripled a two-tone's time.
$(MERGED_LEAVES:%=build/layout/%.sim.spice): build/layout/%.sim.spice: build/layout/%.gds \
        $(NETLIST_DIR)/%.spice laor/extracted.py
	$(SIGNOFF) extract signoff/$*.toml -D merged=
	$(PYTHON) -m laor.extracted build/extracted/$*.spice $@

# ----------------------------------------------------------------------------
# Verilog-A model: block runs, fit and check at the five corners
# ----------------------------------------------------------------------------
# Each corner's fit, card and compiled model stay in build/model/spec/model.
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
MODEL_FITS    := $(foreach corner,$(MODEL_CORNERS),build/model/spec/model/$(corner)/fit.json)
comma         := ,
empty         :=
space         := $(empty) $(empty)

model: netlist $(DRAWN_VIEWS)
	$(SIGNOFF) sim $(CONFIG) model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) \
	    --samples 0 --out build/model

$(MODEL_FITS) &:
	$(MAKE) model

# ----------------------------------------------------------------------------
# Receiver budget: NF and IIP3 allotment, cubic ratio at five corners
# ----------------------------------------------------------------------------
BUDGET_VALUES := build/signoff/laor/spec/values.csv

budget: $(BUDGET_VALUES) $(MODEL_FITS)
	$(PYTHON) -m laor.budget

$(BUDGET_VALUES):
	$(MAKE) signoff

# ----------------------------------------------------------------------------
# Datasheet: plot runs of the extracted stage at tt, then the document
# ----------------------------------------------------------------------------
DATASHEET_SIM := build/datasheet/sim

datasheet: netlist build/signoff/laor/spec/values.csv build/signoff/laor_amp/report.json \
           $(DRAWN_VIEWS)
	$(SIGNOFF) sim $(CONFIG) sparam noise --corner tt --samples 0 -j 2 --out $(DATASHEET_SIM)
	$(PYTHON) -m laor.datasheet --plots $(DATASHEET_SIM)

# Made when missing; laor.datasheet stops on a sign-off run older than the sources.
build/signoff/laor_amp/report.json:
	$(MAKE) pex

clean:
	rm -rf build
