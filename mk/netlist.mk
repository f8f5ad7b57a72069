# ============================================================================
# netlist.mk   xschem leaf cells to SPICE subcircuits
# ============================================================================
#
#   make -f mk/netlist.mk netlist      build/netlist/<cell>.spice
#   make -f mk/netlist.mk cell-check   bias chain decks in design/check

NETLIST_MK                 := $(lastword $(MAKEFILE_LIST))
NETLIST_ROOT               := $(abspath $(dir $(NETLIST_MK))..)
NETLIST_DIR                := $(NETLIST_ROOT)/build/netlist
CELL_CHECK_DIR             := $(NETLIST_ROOT)/build/check

PDK_ROOT                   ?= /opt/pdk
NETLIST_KIT                := $(PDK_ROOT)/ihp-sg13g2
NETLIST_RC                 := $(NETLIST_KIT)/libs.tech/xschem/xschemrc

# The machine's PDK variable may name another kit; every tool call here
# sets it for this kit alone.
NETLIST_ENV                := PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2

# ----------------------------------------------------------------------------
# Cells and their ports, in subcircuit order
# ----------------------------------------------------------------------------
NETLIST_CELLS              := laor_core laor_nbias laor_pbias laor_bias laor_match

NETLIST_PORTS_laor_core    := G PG OUT VC VDD VSS
NETLIST_PORTS_laor_nbias   := NREF G VC ENB VDD VSS
NETLIST_PORTS_laor_pbias   := PREF OUT PG TRIM2 TRIM1 TRIM0 ENB CANCELB VDD VSS
NETLIST_PORTS_laor_bias    := IREF EN CANCEL NREF PREF ENB CANCELB VDD VSS
NETLIST_PORTS_laor_match   := RFIN INPUT OUT RFOUT

NETLIST_FILES              := $(NETLIST_CELLS:%=$(NETLIST_DIR)/%.spice)

.PHONY: netlist cell-check

netlist: $(NETLIST_FILES)

# ----------------------------------------------------------------------------
# One xschem run a cell
# ----------------------------------------------------------------------------
# xschem needs ~/.xschem and exits 0 on most faults (a missing symbol
# only leaves a comment), so the result is written to a scratch folder and
# kept only if its port line is right and no symbol is missing.
$(NETLIST_DIR)/%.spice: $(NETLIST_ROOT)/design/%.sch $(NETLIST_MK)
	@mkdir -p "$$HOME/.xschem" $(NETLIST_DIR)/$*.tmp
	@rm -f $(NETLIST_DIR)/$*.tmp/$*.spice
	$(NETLIST_ENV) xschem -n -s -q -x --rcfile $(NETLIST_RC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(NETLIST_DIR)/$*.tmp $<
	@f=$(NETLIST_DIR)/$*.tmp/$*.spice; \
	 grep -qx '\.subckt $* $(NETLIST_PORTS_$*)' $$f || \
	   { echo "$*: port line is not '.subckt $* $(NETLIST_PORTS_$*)'"; exit 1; }; \
	 grep -qx '\.ends' $$f || { echo "$*: no .ends"; exit 1; }; \
	 ! grep -n 'IS MISSING' $$f || { echo "$*: symbol not found"; exit 1; }; \
	 mv $$f $@ && rmdir $(NETLIST_DIR)/$*.tmp

# ----------------------------------------------------------------------------
# Cell checks: ngspice decks run beside a copy of the kit's .spiceinit
# ----------------------------------------------------------------------------
CELL_CHECKS                := bias_tt bias_ss bias_ff enable_tt

cell-check: netlist
	@mkdir -p $(CELL_CHECK_DIR)
	@cp $(NETLIST_KIT)/libs.tech/ngspice/.spiceinit $(CELL_CHECK_DIR)/
	@cd $(CELL_CHECK_DIR) && for deck in $(CELL_CHECKS); do \
	    echo "---- $$deck ----"; \
	    $(NETLIST_ENV) ngspice -b $(NETLIST_ROOT)/design/check/$$deck.cir \
	        > $$deck.log 2>&1 || { cat $$deck.log; echo "$$deck: ngspice failed"; exit 1; }; \
	    if grep -E -i '^error|fatal|failed|no such vector|not found' $$deck.log; then \
	        echo "$$deck: see $(CELL_CHECK_DIR)/$$deck.log"; exit 1; fi; \
	    grep -E '^  |^[01]{3} |^trim  |^EN = ' $$deck.log; \
	    grep -q '^  ' $$deck.log || { echo "$$deck: no results"; exit 1; }; \
	done
