# ---------------------------------------------------------------------------------------
# Makefile  eng_afe benches, sign-off and tests
# ---------------------------------------------------------------------------------------
# signoff is the project's sign-off command (installed, not part of this tree).

SHELL       := /bin/bash
PYTHON      ?= python3
CONFIG      := signoff/eng_afe.toml
STACK       := signoff/stack.toml
BENCHES     := ac noise cmrr settle isupply tone cmwin loop_cmfb loop_gain startup ramp nef model
BLOCK_DECKS := $(sort $(filter-out benches/blocks/gain_tb_%.sp,$(wildcard benches/blocks/*.sp)))

.PHONY: all tt test pytest signoff pending blocks layout clean model model-tt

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

# ---- element order of the extracted stack ------------------------------------------
# the power-up and the isupply deck at fast_cold and slow_cold on three seeded random orders
# of the extracted stack's elements (not in CI); results in build/shuffle/results.txt
.PHONY: shuffle
shuffle: layout
	$(PYTHON) -m engafe.shuffle --corners fast_cold slow_cold --seeds 1 2 3

# ---- behavioural model ---------------------------------------------------------------
# The model bench compiles its own copy in each run folder; this one serves the records.
MODEL_OSDI := build/model/eng_afe.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/eng_afe.va
	@mkdir -p build/model
	openvaf model/eng_afe.va -o $@

# block runs, fit and model against transistors at tt; writes the card model.inc, which
# the records and the artefact comparison share (with the run's header and netlist)
MODEL_RUN   := build/signoff/eng_afe.sim.model/spec/model/tt
MODEL_CARD  := $(MODEL_RUN)/model.inc
MODEL_DEPS  := build/layout/stack_pex.spice model/eng_afe.va $(wildcard model/*.py) \
               $(wildcard spice/*.spice) $(wildcard benches/include/*.spice) \
               benches/model.sp benches/model_blocks.sp benches/noise.sp benches/powerup.sp \
               engafe/bench.py signoff/eng_afe.toml

model-tt: $(MODEL_CARD)

$(MODEL_CARD): $(MODEL_DEPS)
	signoff sim $(CONFIG) model --corner tt
	@test -s $@ || { echo "no $@"; exit 1; }

# ---- long records and the artefact comparison ----------------------------------------
.PHONY: records artefact

# seconds of nerve bursts with stimulation artefacts, both ranges, on the model with the
# tt card; writes doc/records.csv and doc/record.png
records: $(MODEL_CARD) $(MODEL_OSDI)
	$(PYTHON) -m engafe.records $(MODEL_CARD) --corner tt

# a differential artefact (low range) and a common-mode one (both ranges), 50 ms each, on
# transistors from their own power-up against the model; the transistors run on the model
# run's own header and netlist (tt, the stack extracted); writes doc/artefact.csv (not in CI)
ARTEFACT_RUN := build/records/transistor

artefact: $(MODEL_CARD) $(MODEL_OSDI)
	rm -rf $(ARTEFACT_RUN); mkdir -p $(ARTEFACT_RUN)
	SIGNOFF_HEADER=$(CURDIR)/$(MODEL_RUN)/header.spice \
	SIGNOFF_NETLIST=$(CURDIR)/$(MODEL_RUN)/cells.spice \
	SIGNOFF_DIR=$(CURDIR)/$(ARTEFACT_RUN) \
	  $(PYTHON) -m engafe.artefact $(MODEL_CARD) --corner tt

# ---- the IP in a user's own testbench ------------------------------------------------
# benches/example_user.sp instantiates eng_afe as xafe1: the benches' aids, written for
# xdut, are retargeted to it, an aided power-up gives the start values, and the deck
# prints gain_high_db. ngspice reports a failed operating point only in its log.
.PHONY: example plots
EXAMPLE     := build/example
EXAMPLE_PDK := $(or $(PDK_ROOT),/opt/pdk)

example:
	@mkdir -p $(EXAMPLE)
	sed 's/xdut\./xafe1./g' benches/include/dcaid.spice > $(EXAMPLE)/aids_xafe1.spice
	@{ echo "set num_threads=1"; echo "set ng_nomodcheck"; \
	  for m in psp103 psp103_nqs r3_cmc mosvar; do \
	    echo "osdi '$(EXAMPLE_PDK)/ihp-sg13g2/libs.tech/ngspice/osdi/$$m.osdi'"; done; \
	} > $(EXAMPLE)/.spiceinit
	cd $(EXAMPLE) && PDK_ROOT=$(EXAMPLE_PDK) ngspice -b ../../benches/example_powerup.sp > powerup.log 2>&1 \
	  || { echo "ngspice failed: see $(EXAMPLE)/powerup.log" >&2; exit 1; }
	sed -n 's/^\.ic /.nodeset /p' $(EXAMPLE)/start_xafe1.ic > $(EXAMPLE)/start_xafe1.inc
	cd $(EXAMPLE) && PDK_ROOT=$(EXAMPLE_PDK) ngspice -b ../../benches/example_user.sp > example.log 2>&1 \
	  || { grep -iE "error|transient op" example.log >&2; exit 1; }
	@! grep -iE "error|timestep too small|transient op" $(EXAMPLE)/powerup.log $(EXAMPLE)/example.log
	@grep -iE "gmin|source stepping" $(EXAMPLE)/example.log || echo "operating point: no gmin or source stepping"
	@awk '/^gain_high_db = / { print; ok = ($$3 >= 77 && $$3 <= 83) } END { exit !ok }' \
	  $(EXAMPLE)/example.log

# ---- datasheet curves and table from a finished signoff run --------------------------
# make plots RUN="CI run of <commit>, <date>"
plots:
	@test -n "$(RUN)" || { echo 'usage: make plots RUN="CI run of <commit>, <date>"' >&2; exit 1; }
	$(PYTHON) doc/plots.py --run "$(RUN)" build/signoff
