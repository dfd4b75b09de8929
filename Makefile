#------------------------------------------------------------------------------
# Makefile - murex-vref simulation, trim and sign-off targets
#------------------------------------------------------------------------------
#   make netlist                  xschem leaf schematics -> cells/NAME.spice (generated)
#   make sim CORNER=typ TEMP=27   the whole macro at one corner: VREF, supply current, nodes
#   make trim CORNER=typ          the production trim in simulation: nodes through the mux,
#                                 code, fuse word, VREF after trim
#   make layout                   the drawn PTAT core: layout/ptat.tcl -> build/layout/ptat.gds
#   make drc, make lvs            the kit's DRC deck, and LVS against cells/ptat.spice
#   make pex                      its extraction, as the macro's benches simulate it
#   make rules                    LU.b tie distance and wide-metal spaces of the drawn core
#   make rules-test               the same script on layouts of known figures (tests/cases)
#   make check                    every sign-off configuration, then the pending list
#
#   make model-check CORNER=typ   the Verilog-A model against the transistors (bench model)
#   make testport                 the test port's logic bench, then its OpenROAD flow (flow/)

CORNER ?= typ
TEMP   ?= 27
CORNERS := typ slow_cold fast_hot
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: netlist sim trim check corner-ok layout drc lvs pex rules rules-test model-check testport

netlist:
	sh scripts/netlist.sh

corner-ok:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

sim: corner-ok pex
	$(SIGNOFF) sim signoff/murex-vref.toml sim --corner $(CORNER) --at temp=$(TEMP)

trim: corner-ok pex
	$(SIGNOFF) sim signoff/murex-vref.toml trim --corner $(CORNER) --samples 0

model-check: corner-ok pex
	$(SIGNOFF) sim signoff/murex-vref.toml model --corner $(CORNER) --samples 0

testport:
	sh benches/testport.sh
	sh flow/run.sh

layout:
	mkdir -p build/layout
	rm -f build/layout/ptat.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ptat.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/ptat.gds || { echo "make: magic wrote no build/layout/ptat.gds" >&2; exit 1; }
	@grep 'ptat:' build/layout/magic.log

drc: layout
	$(SIGNOFF) run signoff/ptat.toml --only drc

lvs: layout
	$(SIGNOFF) run signoff/ptat.toml --only lvs

pex: layout
	tclsh scripts/pex.tcl

rules: layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) scripts/rules.tcl build/layout/ptat.gds ptat \
	  > build/layout/rules.log 2>&1 || { cat build/layout/rules.log; exit 1; }
	@grep -E '^(LU|M[0-9]|TM)' build/layout/rules.log

rules-test:
	sh tests/rules_test.sh

check: pex rules rules-test
	sh scripts/netlist.sh build/cells
	@rc=0; for c in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$c"; \
	  $(SIGNOFF) run $$c || rc=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$rc
