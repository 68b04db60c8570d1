# nampath-twinband build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/twinband.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists sim test pytest signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, and cuts hierarchical
# netlists short when many runs start in one second, hence the folder and undo_type.
# top_is_subckt must be set before the schematic loads (--preinit), or the .subckt line comes out
# commented.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' \
		--tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@grep -q "^\.subckt $* " $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

# whole filter at typical
sim: netlists
	signoff sim $(CONFIG) filter --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: netlists pytest signoff

clean:
	rm -rf build
