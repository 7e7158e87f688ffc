# -----------------------------------------------------------------------------
# Makefile   Hoap receive channel build and test
# -----------------------------------------------------------------------------

SHELL      := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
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

.PHONY: all netlists rtl channel test clean

all: netlists rtl

netlists: $(CELLS:%=$(NETLIST)/%.spice)

$(NETLIST)/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(NETLIST)
	$(XSCHEM) -o $(NETLIST) -N $*.spice $<
	@grep -q '^\*\*\.ends' $@ || { echo "$@: netlist is cut off"; rm -f $@; exit 1; }

rtl: build/rtl/hoap_sar.vvp

# HOAP_COSIM holds reset high for the first nanosecond, because d_cosim starts
# Icarus with every input at 0 and a reset low from time zero gives no edge.
build/rtl/hoap_sar.vvp: rtl/hoap_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -DHOAP_COSIM -s hoap_sar -o $@ $<

build/rtl/sar_tb.vvp: tests/sar_tb.sv rtl/hoap_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# =============================================================================
# Runs
# =============================================================================

channel: all
	signoff sim $(SIGNOFF) channel --corner tt_1v20_27c -j $(JOBS)

# own tests first, then every configuration in signoff/ whole
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all build/rtl/sar_tb.vvp
	python3 tests/test_dnl.py
	vvp -n build/rtl/sar_tb.vvp | tee build/rtl/sar_tb.log
	@grep -qx 'failures = 0' build/rtl/sar_tb.log || { echo "sar_tb: logic test failed"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
