#------------------------------------------------------------------------------
# Makefile - murex-vref simulation, trim and sign-off targets
#------------------------------------------------------------------------------
#   make netlist                  xschem leaf schematics -> cells/NAME.spice (generated)
#   make sim CORNER=typ TEMP=27   the whole macro at one corner: VREF, supply current, nodes
#   make trim CORNER=typ          the production trim in simulation: nodes through the mux,
#                                 code, fuse word, VREF after trim
#   make check                    every sign-off configuration, then the pending list
#
# Not built yet, so absent (each is on signoff/pending): layout, drc, lvs, pex
# (the drawn core), model-check (the Verilog-A model), testport (its OpenROAD flow).

CORNER ?= typ
TEMP   ?= 27
CORNERS := typ slow_cold fast_hot
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: netlist sim trim check corner-ok

netlist:
	sh scripts/netlist.sh

corner-ok:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

sim: corner-ok
	$(SIGNOFF) sim signoff/murex-vref.toml sim --corner $(CORNER) --at temp=$(TEMP)

trim: corner-ok
	$(SIGNOFF) sim signoff/murex-vref.toml trim --corner $(CORNER) --samples 0

check:
	sh scripts/netlist.sh build/cells
	@rc=0; for c in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$c"; \
	  $(SIGNOFF) run $$c || rc=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$rc
