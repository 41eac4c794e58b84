# ----------------------------------------------------------------------------
# Makefile   characterisation, tests and sign-off of spindle-bias
# ----------------------------------------------------------------------------

SHELL         := /bin/bash
CONFIGS       := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_CONFIG   := signoff/spindle_bias.toml
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
MAIN_CORES    := 6
BENCHES       := iout line tc compliance mismatch iq startup loop
TYPICAL       := build/typical
PDK_ROOT      ?= /opt/pdk
PYTHON_EXE    ?= python3
MAGIC         := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS       := sb_core sb_startup sb_bank

.PHONY: characterise test unit layout layout-check pictures signoff pending clean crossings mismatch-300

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
# Records outside CI
# ----------------------------------------------------------------------------

# shortest benches at the crossings of the process, passive, supply and
# temperature ranges that the locked corners leave out
crossings:
	signoff run crossings/crossings.toml

mismatch-300:
	signoff sim signoff/spindle_bias.toml mismatch --corner tt --samples 300 --out build/mismatch-300

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit layout-check signoff pending

unit:
	python3 -m pytest -q tests

# The drawn blocks' configurations take a core each beside the whole
# circuit's, and every configuration prints its time.
signoff:
	@mkdir -p build/ci
	@pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$SECONDS; signoff run -j 1 $$config >build/ci/$$name.log 2>&1; status=$$?; \
	    echo "$$config took $$((SECONDS - start)) s" >>build/ci/$$name.log; exit $$status ) & \
	  pids="$$pids $$!"; \
	done; \
	start=$$SECONDS; signoff run -j $(MAIN_CORES) $(MAIN_CONFIG); main=$$?; \
	echo "$(MAIN_CONFIG) took $$((SECONDS - start)) s"; \
	blocks=0; for pid in $$pids; do wait $$pid || blocks=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/ci/$$(basename $$config .toml).log; done; \
	test $$main -eq 0 && test $$blocks -eq 0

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
define magic_build
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< </dev/null >$(@:.gds=.magic.log) 2>&1 || true
	@test -s $@ || { tail -20 $(@:.gds=.magic.log); echo "no layout written: $@" >&2; exit 1; }
endef

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	$(magic_build)

# Magic writes rppd and rhigh without the layers that mark them.
build/layout/sb_core.gds: layout/sb_core.tcl layout/common.tcl layout/resistor_layers.py
	$(magic_build)
	$(PYTHON_EXE) layout/resistor_layers.py $@

# Matching is checked on Magic's extraction of the built layouts. It runs
# apart from the build, so a planted circuit fault that also breaks the
# matching still reaches its row.
layout-check: layout
	python3 layout/core_check.py build/layout/sb_core_flat.ext
	python3 layout/bank_centroid.py build/layout/sb_bank.ext

pictures: layout
	for cell in $(LAYOUTS); do python3 layout/picture.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; done
