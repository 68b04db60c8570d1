# nampath-twinband build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/twinband.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

comma    := ,
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists layout layout-png straps model records sim test pytest signoff clean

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

# drawn core: Magic writes the GDS and the strap figures, KLayout adds EXTBlock over the rppd
layout: build/layout/rfcore.gds build/layout/rfcore.spice build/layout/rfcore_fingers.spice

build/layout/rfcore.gds: layout/rfcore.tcl layout/gds_fix.py
	@mkdir -p $(@D)
	rm -f build/layout/rfcore_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rfcore.tcl < /dev/null
	@test -s build/layout/rfcore_magic.gds || { echo "magic wrote no build/layout/rfcore_magic.gds"; exit 1; }
	klayout -zz -r layout/gds_fix.py -rd src=build/layout/rfcore_magic.gds -rd dst=$@
	@grep -v '^#' build/layout/rfcore_straps.txt

# LVS netlist: the leaf cells as xschem writes them, under the hand-written rfcore
RFCORE_LEAVES := $(addprefix build/xschem/,switch_bank.spice phase_gen.spice lo_driver.spice gate_bias.spice)
build/layout/rfcore.spice: spice/rfcore.spice $(RFCORE_LEAVES)
	@mkdir -p $(@D)
	cat $(RFCORE_LEAVES) spice/rfcore.spice > $@

# extracted core, capacitance only, with each transistor's fingers joined as in the schematic;
# Magic's finger-by-finger netlist makes the filter transient about seven times slower
build/layout/rfcore_fingers.spice: build/layout/rfcore.gds build/layout/rfcore.spice nampath/fingers.py
	signoff extract signoff/rfcore.toml rfcore
	$(PYTHON) -m nampath.fingers build/extracted/rfcore.spice $@

# the committed picture of the layout
layout-png: build/layout/rfcore.gds layout/rfcore_png.py
	klayout -zz -r layout/rfcore_png.py -rd gds=build/layout/rfcore.gds -rd png=doc/rfcore_layout.png

# the real-number model, built once for every bench and test that runs it
model: build/model/twinband_model

build/model/twinband_model: model/twinband_model.sv nampath/model.py
	$(PYTHON) -m nampath.model build

# records too long for CI, on the model at the four corners; doc/records keeps them, failures too
RECORD_CORNERS := tt ss_hot ss_cold ff_cold
RECORDS := suppression compression tuning
records: netlists layout model
	signoff sim records/records.toml records --corner $(subst $(eval) ,$(comma),$(RECORD_CORNERS)) \
		-j 4 --out build/records | tee build/records.log
	@mkdir -p doc/records
	for corner in $(RECORD_CORNERS); do \
		folder=build/records/spec/records/$$corner; \
		for record in $(RECORDS); do cp $$folder/$$record.csv doc/records/$${record}_$$corner.csv || exit 1; done; \
		grep ' = ' $$folder/command.log > doc/records/figures_$$corner.txt || exit 1; \
	done

# whole filter at typical
sim: netlists layout model
	signoff sim $(CONFIG) filter --corner tt

pytest: model
	$(PYTHON) -m pytest -q tests

# the straps' metal resistance, which C-only extraction leaves out and signoff cannot judge
straps: build/layout/rfcore.gds
	$(PYTHON) -m nampath.straps build/layout/rfcore_straps.txt

signoff: netlists layout model
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: netlists pytest straps signoff

clean:
	rm -rf build
