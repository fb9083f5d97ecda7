# Dael: build, lane and sign-off
CORNER ?= tt
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

# PYTHON PACKAGES
# Pinned in requirements.txt and installed before anything Python runs, so that a fresh clone works.
PACKAGES := build/.packages
$(PACKAGES): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

packages: $(PACKAGES)

CELLS := $(notdir $(basename $(wildcard xschem/cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all packages netlists channel blocks lane budget test pytest signoff clean FORCE

all: netlists channel

# XSCHEM NETLISTS
# xschem exits 0 and writes nothing where HOME has no .xschem, so the folder is made first.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/cells/%.sch $(wildcard xschem/devices/*.sym) xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# LANE
# The transistor lane at one corner, outside sign-off: the same script that the bench 'lane' runs.
lane: netlists channel $(PACKAGES)
	$(PYTHON) -m dael.lane --corner $(CORNER) --plot build/lane/eye_$(CORNER).png

# EYE BUDGET
# The transistor lane with one impairment at a time: the far end alone, the own echo alone, the
# neighbours alone. Each run's figures land in build/budget/CORNER_NAME.txt.
BUDGET_RUNS := far echo neighbours
BUDGET_BITS ?= 130
QUIET_far := own neighbours
QUIET_echo := far neighbours
QUIET_neighbours := own far

budget: netlists channel $(PACKAGES)
	$(MAKE) -j3 $(BUDGET_RUNS:%=build/budget/$(CORNER)_%.txt)
	@for run in $(BUDGET_RUNS); do echo "== $$run alone"; cat build/budget/$(CORNER)_$$run.txt; done

build/budget/$(CORNER)_%.txt: FORCE
	@mkdir -p build/budget
	$(PYTHON) -m dael.lane --corner $(CORNER) --bits $(BUDGET_BITS) --quiet $(QUIET_$*) --out build/budget/$(CORNER)_$* > $@.part
	mv $@.part $@

FORCE:

# BLOCK DECKS
# The design decks of each block, at one corner, outside sign-off; each bench's figures land in
# build/blocks/CORNER/BENCH.txt.
BLOCKS := txedge txz reptau ofsdac hybdc slicer ckdly ckofs ckterm

blocks: netlists channel $(PACKAGES)
	@mkdir -p build/blocks/$(CORNER)
	@for bench in $(BLOCKS); do \
	  signoff sim benches/blocks.toml $$bench --corner $(CORNER) > build/blocks/$(CORNER)/$$bench.txt || exit 1; \
	  head -n 1 build/blocks/$(CORNER)/$$bench.txt; \
	done

# TESTS AND SIGN-OFF
pytest: netlists channel $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: netlists channel
	signoff run signoff/dael.toml

test: pytest signoff

# PACKAGE CHANNEL
channel: build/channel/package.spice

build/channel/package.spice: channel/package.toml dael/channel.py $(PACKAGES)
	$(PYTHON) -m dael.channel ladder

# BLOCKS OWNED ELSEWHERE
-include mk/*.mk

clean:
	rm -rf build spec
