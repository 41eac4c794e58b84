# ----------------------------------------------------------------------------
# Makefile   characterisation, tests and sign-off of spindle-bias
# ----------------------------------------------------------------------------

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := iout line tc compliance mismatch iq startup loop
TYPICAL  := build/typical
PDK_ROOT ?= /opt/pdk
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS  := sb_core sb_startup
PYTHON_EXE ?= python3

.PHONY: characterise test unit layout signoff pending clean

# ----------------------------------------------------------------------------
# Typical corner
# ----------------------------------------------------------------------------

# Every bench once at tt; the startup bench at both ends of the range and
# both ramps, as its row asks.
characterise:
	@mkdir -p $(TYPICAL)
	@for bench in $(BENCHES); do \
	  signoff sim signoff/spindle_bias.toml $$bench --corner tt \
	    | tee $(TYPICAL)/$$bench.log | grep -v '^Not a sign-off' ; \
	done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit layout signoff pending

unit:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Generated netlists
# ----------------------------------------------------------------------------

spice/sb_bank.spice: spice/sb_bank_netlist.py
	python3 $< $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# Magic in batch mode exits 0 after a Tcl error, so each rule checks that the
# script wrote its GDS.
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< </dev/null >build/layout/$*.magic.log 2>&1 || true
	@test -s $@ || { tail -20 build/layout/$*.magic.log; echo "no layout written: $@" >&2; exit 1; }

# The resistors get the layers that Magic leaves out, and the matching of the
# mirror row and the resistor is checked on the extracted layout.
build/layout/sb_core.gds: layout/sb_core.tcl layout/resistor_layers.py layout/core_check.py
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< </dev/null >build/layout/sb_core.magic.log 2>&1 || true
	@test -s $@ || { tail -20 build/layout/sb_core.magic.log; echo "no layout written: $@" >&2; exit 1; }
	$(PYTHON_EXE) layout/resistor_layers.py $@
	python3 layout/core_check.py build/layout/sb_core_flat.ext
