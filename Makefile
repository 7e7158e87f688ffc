# -----------------------------------------------------------------------------
# Makefile   Hoap receive channel build and test
# -----------------------------------------------------------------------------

SHELL      := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
NETLIST    := build/netlist
CELLS      := hoap_core hoap_idac hoap_comparator
SIGNOFF    := signoff/hoap.toml
JOBS       ?= $(shell nproc)

# xschem exits 1 without a netlist where HOME has no .xschem folder, and
# several instances started at once need the in-memory undo buffer.
XSCHEM     := mkdir -p $(HOME)/.xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
              --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'

# =============================================================================
# Build
# =============================================================================

.PHONY: all netlists layout rtl channel flow headroom crossings mismatch sweep plots readme-table test clean

all: netlists layout rtl

netlists: $(CELLS:%=$(NETLIST)/%.spice)

$(NETLIST)/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(NETLIST)
	$(XSCHEM) -o $(NETLIST) -N $*.spice $<
	@grep -q '^\*\*\.ends' $@ || { echo "$@: netlist is cut off"; rm -f $@; exit 1; }

# Each drawn block is one Magic script with the shared shapes, run in
# build/layout with a log of its own. Magic writes rppd without the EXTBlock
# marker that the kit's decks need, so the core's GDS gets it added.
layout: $(CELLS:%=build/layout/%.gds)

build/layout/hoap_core.gds: $(wildcard layout/hoap_core*.tcl) layout/shapes.tcl scripts/add_extblock.py
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/hoap_core.tcl \
	  < /dev/null > hoap_core.log 2>&1 || { tail -20 hoap_core.log; exit 1; }
	$(PYTHON_EXE) scripts/add_extblock.py $@

build/layout/hoap_idac.gds build/layout/hoap_comparator.gds: build/layout/%.gds: layout/%.tcl layout/shapes.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl \
	  < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }

rtl: build/rtl/hoap_sar.vvp

# The image's top is a bench-side wrapper that holds reset high for the first
# nanosecond, because d_cosim starts Icarus with every input at 0 and a reset
# low from time zero gives no edge.
build/rtl/hoap_sar.vvp: benches/hoap_sar_cosim.sv rtl/hoap_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s hoap_sar_cosim_top -o $@ $^

# =============================================================================
# Runs
# =============================================================================

channel: all
	signoff sim $(SIGNOFF) channel --corner tt_1v20_27c -j $(JOBS)

# hoap_sar through the stock OpenROAD flow into build/flow
flow:
	bash scripts/sar_flow.sh

# =============================================================================
# Records outside CI
# =============================================================================

# Each block's shortest bench at the crossings of the corners' ranges: corner,
# extra settings and the name of the run.
CROSSINGS  := benches/crossings.toml
SHORTEST   := bias_startup bias_restart tia_loop tia_ac tia_psrr tia_noise comp_offset
CROSSED    := "ss_1v08_0c temp=70 ss_1v08_70c" \
              "ff_1v32_70c vdd=1.08 ff_1v08_70c" \
              "ff_1v32_70c temp=0 ff_1v32_0c" \
              "ss_1v08_0c_passives_bcs - ss_1v08_0c_passives_bcs" \
              "ff_1v32_70c_passives_wcs - ff_1v32_70c_passives_wcs"

# margin of every bias and DAC device above V_DSAT at ss, on the schematics
headroom: netlists
	signoff sim benches/headroom.toml bias_headroom --corner ss_1v08_0c

crossings: all
	@mkdir -p build/crossings
	@for run in $(CROSSED); do \
	  set -- $$run; at=(); [ "$$2" = - ] || at=(--at "$$2"); \
	  signoff sim $(CROSSINGS) $(SHORTEST) --corner $$1 "$${at[@]}" \
	    --out build/crossings/$$3 -j $(JOBS) 2>&1 | tee build/crossings/$$3.log; \
	  signoff sim $(CROSSINGS) channel --corner $$1 "$${at[@]}" --at iamb=0,3.5e-6 \
	    --out build/crossings/$$3_channel -j $(JOBS) 2>&1 | tee build/crossings/$$3_channel.log; \
	done

# 300 fixed-seed samples of each matching bench at its own corner, on the
# extracted block alone
mismatch: all
	@mkdir -p build/mismatch
	signoff sim signoff/idac.toml dac_dnl --samples 300 --out build/mismatch/idac -j $(JOBS) 2>&1 \
	  | tee build/mismatch/idac.log
	signoff sim signoff/comparator.toml comp_offset --samples 300 --out build/mismatch/comparator -j $(JOBS) 2>&1 \
	  | tee build/mismatch/comparator.log

# the model over 0 to 3.5 uA of ambient in 1 nA steps at each corner, and over
# the two-phase pairs (A, 3.5 uA - A) of the same grid, interleaved and blocked
sweep: all
	signoff sim benches/sweep.toml model_sweep_full --out build/sweep -j 3 2>&1 | tee build/sweep.log

# Datasheet plots into doc/plots from the runs that scripts/plots.py names.
# matplotlib comes from PyPI into an environment of its own. PLOTS names some
# plots, all by default.
PLOTENV    := build/plotenv

$(PLOTENV)/installed:
	rm -rf $(PLOTENV)
	python3 -m venv $(PLOTENV)
	$(PLOTENV)/bin/pip install matplotlib
	touch $@

plots: all $(PLOTENV)/installed
	$(PLOTENV)/bin/python scripts/plots.py $(PLOTS)

# README results table from the last whole sign-off run of the channel
readme-table:
	python3 scripts/readme_table.py build/signoff/hoap/spec

# own tests first, then every configuration in signoff/ whole
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	python3 tests/test_dnl.py
	python3 tests/test_model.py
	python3 tests/test_model_cal.py
	python3 tests/test_readme_table.py
	$(PYTHON_EXE) tests/test_layout_rules.py
	@for cell in $(CELLS); do \
	  echo "layout_rules.py --check build/layout/$$cell.gds"; \
	  $(PYTHON_EXE) scripts/layout_rules.py --check build/layout/$$cell.gds || exit 1; \
	done
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
