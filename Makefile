# Tanlock: clock recovery macro, 9.799 Gb/s NRZ -> 4.8995 GHz, IHP SG13G2.
#   make netlist   leaf cells (xschem) -> build/netlist/CELL.spice
#   make patterns  test patterns (Tcl) -> tests/cases/
#   make demo      the whole chain locking at tt (bench lock, 40 mVpp and 1 Vpp)
#   make test      what .ci/run calls: netlists, signoff run, pending list
SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist patterns demo test clean
all: netlist

SIGNOFF := signoff
CONFIG  := signoff/tanlock.toml

# Test patterns: committed in tests/cases/, rebuilt into build/cases/ for the check.
patterns:
	tclsh scripts/patterns.tcl

build/cases: scripts/patterns.tcl
	tclsh scripts/patterns.tcl build/cases

# The main job: the whole chain locking to PRBS7 at tt, 40 mVpp and 1 Vpp, with the code
# that the trim search reaches (mismatch samples left out).
demo: netlist
	$(SIGNOFF) sim $(CONFIG) lock --corner tt --samples 0

# What .ci/run calls: netlists, the sign-off run (every corner and sample), the pending list.
# The pending list is printed whatever the verdict; the target fails when signoff does
# (SIGNOFF FAIL or ERROR), not on SIGNOFF OPEN.
test: netlist build/cases
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "== signoff/pending: what is not met or not built yet"; \
	cat signoff/pending; \
	exit $$status

netlist: $(NETLISTS)

# Each leaf is netlisted as a .subckt of its own; HOME/.xschem must exist for xschem.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "netlist $@ has no .subckt $*"; rm -f $@; exit 1; }

clean:
	rm -rf build
