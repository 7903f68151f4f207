# ---------------------------------------------------------------------------------------
# Makefile  eng_afe benches, sign-off and tests
# ---------------------------------------------------------------------------------------
# signoff is the project's sign-off command (installed, not part of this tree).

SHELL       := /bin/bash
PYTHON      ?= python3
CONFIG      := signoff/eng_afe.toml
STACK       := signoff/stack.toml
BENCHES     := ac noise cmrr settle isupply tone cmwin loop_cmfb loop_gain startup nef
BLOCK_DECKS := $(sort $(filter-out benches/blocks/gain_tb_%.sp,$(wildcard benches/blocks/*.sp)))

.PHONY: all tt test pytest signoff pending blocks layout clean

all: tt

# every whole-circuit bench at tt
tt: layout
	@set -e; for b in $(BENCHES); do \
	  echo "==== $$b at tt"; signoff sim $(CONFIG) $$b --corner tt; done

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(STACK)
	signoff run $(CONFIG)

pending:
	@echo "==== signoff/pending: rows and parts not met or not built yet"; cat signoff/pending

# CI: the tests, then the whole sign-off runs of the drawn stack and of the whole
# circuit (which simulates the stack extracted); the pending list is printed whatever the
# verdict, and the target fails if either the tests or the sign-off run fail
test: layout
	@rc=0; $(PYTHON) -m pytest -q tests || rc=1; \
	signoff run $(STACK) || rc=1; \
	signoff run $(CONFIG) || rc=1; \
	echo "==== signoff/pending: rows and parts not met or not built yet"; cat signoff/pending; \
	exit $$rc

# design-aid block decks at tt; gain_settle.sp writes the start values that gain_ac.sp reads
BLOCK_FIRST := benches/blocks/gain_settle.sp
blocks:
	@mkdir -p build/blocks; cp benches/blocks/.spiceinit build/blocks/; rc=0; \
	for d in $(BLOCK_FIRST) $(filter-out $(BLOCK_FIRST),$(BLOCK_DECKS)); do \
	  echo "==== $$d"; log=build/blocks/$$(basename $$d .sp).log; \
	  (cd build/blocks && ngspice -b ../../$$d > ../../$$log 2>&1) || { echo "FAILED: $$d (see $$log)"; rc=1; }; \
	  grep -E '^[A-Za-z0-9_]+ = ' $$log || true; done; exit $$rc

clean:
	rm -rf build

# ---- drawn input stage -------------------------------------------------------------
# Magic draws the stack from the kit's generators; the resistors then get the implant
# layers that Magic leaves out of its GDS; Magic extracts it (capacitance only) and
# layout/pex.py gives the netlist that the whole-circuit benches simulate
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/stack.gds build/layout/stack_pex.spice

build/layout/stack.gds: layout/stack.tcl layout/resistor_layers.py
	@mkdir -p build/layout; rm -f build/layout/stack_magic.gds
	$(MAGIC) layout/stack.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/stack_magic.gds || { tail -5 build/layout/magic.log; exit 1; }
	$${PYTHON_EXE:-python3} layout/resistor_layers.py build/layout/stack_magic.gds $@

build/layout/stack_pex.spice: build/layout/stack.gds layout/extract.tcl layout/pex.py spice/stack.spice
	rm -f build/layout/stack_magic.spice
	$(MAGIC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1
	@test -s build/layout/stack_magic.spice || { tail -5 build/layout/extract.log; exit 1; }
	$(PYTHON) layout/pex.py build/layout/stack_magic.spice spice/stack.spice $@
