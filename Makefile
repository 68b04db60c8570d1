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

.SECONDEXPANSION:
.PHONY: all netlists layout lef layout-png straps wide-metal model records codes datasheet sim test pytest signoff clean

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

# Drawn blocks. Each layout/BLOCK.tcl writes build/layout/BLOCK_magic.gds (a block reads the GDS of
# the blocks it places), and KLayout adds EXTBlock over the rppd and rhigh that Magic writes bare.
# FIX_BLOCK names the resistor kinds that gds_fix.py must find in that block.
LEAF_LAYOUTS  := gm_cell res_caps cap_bank
FIX_rfcore    := rppd rhigh
FIX_gm_cell   := rhigh
FIX_res_caps  := rppd
FIX_resonator := rppd rhigh
FIX_bias      := rppd
FIX_twinband  := rppd rhigh

DRAWN := rfcore resonator bias twinband
layout: $(DRAWN:%=build/layout/%_fingers.spice) lef

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/gds_fix.py
	@mkdir -p $(@D)
	rm -f build/layout/$*_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	@test -s build/layout/$*_magic.gds || { echo "magic wrote no build/layout/$*_magic.gds"; exit 1; }
	klayout -zz -r layout/gds_fix.py -rd src=build/layout/$*_magic.gds -rd dst=$@ -rd kinds="$(FIX_$*)"
	@if [ -f build/layout/$*_wires.txt ]; then grep -v '^#' build/layout/$*_wires.txt; fi

build/layout/resonator.gds: $(LEAF_LAYOUTS:%=build/layout/%.gds)
TOP_BLOCKS    := rfcore resonator dc_block bias
build/layout/twinband.gds: $(TOP_BLOCKS:%=build/layout/%.gds)

# LVS netlists: the leaf cells as xschem writes them, under a hand-written level where the block has one
LEAVES_rfcore    := switch_bank phase_gen lo_driver gate_bias
LEAVES_resonator := gm_cell res_caps cap_bank
LEAVES_twinband  := dc_block $(LEAVES_rfcore) $(LEAVES_resonator) bias
LEVELS_twinband  := rfcore resonator twinband

build/layout/rfcore.spice build/layout/resonator.spice: build/layout/%.spice: spice/%.spice $$(addprefix build/xschem/,$$(addsuffix .spice,$$(LEAVES_$$*)))
	@mkdir -p $(@D)
	cat $(LEAVES_$*:%=build/xschem/%.spice) spice/$*.spice > $@

build/layout/twinband.spice: $(LEAVES_twinband:%=build/xschem/%.spice) $(LEVELS_twinband:%=spice/%.spice)
	@mkdir -p $(@D)
	cat $^ > $@

build/layout/bias.spice: build/layout/%.spice: build/xschem/%.spice
	@mkdir -p $(@D)
	cp $< $@

# extracted blocks, capacitance only, with each transistor's fingers joined as in the schematic;
# Magic's finger-by-finger netlist makes the filter transient about seven times slower
build/layout/%_fingers.spice: build/layout/%.gds build/layout/%.spice nampath/fingers.py
	signoff extract signoff/$(CONFIG_$*).toml $*
	$(PYTHON) -m nampath.fingers build/extracted/$*.spice $@
CONFIG_rfcore    := rfcore
CONFIG_resonator := resonator
CONFIG_bias      := bias
CONFIG_twinband  := top

# the top's abstract, which layout/twinband.tcl writes from Magic beside its GDS, held to the port table
lef: build/layout/twinband.gds
	@test -s build/lef/twinband.lef || { echo "magic wrote no build/lef/twinband.lef"; exit 1; }
	$(PYTHON) -m nampath.lef build/lef/twinband.lef

# the committed pictures of the whole IP and of the core
layout-png: build/layout/twinband.gds build/layout/rfcore.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=build/layout/twinband.gds -rd png=doc/twinband_layout.png \
		-rd named="rfcore resonator dc_block bias"
	klayout -zz -r layout/png.py -rd gds=build/layout/rfcore.gds -rd png=doc/rfcore_layout.png \
		-rd named="switch_bank phase_gen gate_bias"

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
		{ echo "# generated by make records (benches/records.py) on the model at $$corner"; \
		  grep ' = ' $$folder/command.log; } > doc/records/figures_$$corner.txt || exit 1; \
	done

# production codes and temperature offsets from trim runs of the drawn resonator, for dies of each
# corner and the passive crossings at every 5 C; the record in doc/records keeps the misses too
CODE_DIES  := die_tt die_ss die_ff die_ss_bcs die_ff_wcs
CODE_TEMPS := -30,-25,-20,-15,-10,-5,0,5,10,15,20,25,27,30,35,40,45,50,55,60,65,70,75,80,85
codes: netlists build/layout/resonator_fingers.spice build/layout/bias_fingers.spice
	signoff sim records/codes.toml codes --corner $(subst $(eval) ,$(comma),$(CODE_DIES)) \
		--at temp=$(CODE_TEMPS) -j 8 --out build/codes > build/codes.log
	$(PYTHON) -m nampath.trimcodes build/codes/spec/codes --record doc/records/trim_temperature.csv

# datasheet from a signoff run's output, e.g. RUN=/tmp/clone/build/signoff NAME="CI run of ..."
datasheet:
	@test -n "$(RUN)" -a -n "$(NAME)" || { echo "make datasheet needs RUN and NAME"; exit 1; }
	$(PYTHON) -m nampath.datasheet --run $(RUN) --name "$(NAME)"

# whole filter at typical
sim: netlists layout model
	signoff sim $(CONFIG) filter --corner tt

pytest: model
	$(PYTHON) -m pytest -q tests

# the wires' metal resistance and the rf line's capacitance, which C-only extraction leaves out of the
# simulations and signoff cannot judge, against their budgets
straps: build/layout/twinband.gds
	$(PYTHON) -m nampath.wires

# TopMetal2 beside wide lines (TM2.bR), which the kit's deck finds nothing of in these layouts;
# bias has no TopMetal2 of its own
WIDE_METAL := rfcore resonator dc_block twinband
wide-metal: build/layout/twinband.gds
	$(PYTHON) -m nampath.wide_metal $(foreach cell,$(WIDE_METAL),build/layout/$(cell).gds:$(cell))

# every configuration side by side, each into its own log, printed whole once all have ended
SIGNOFF_LOGS := $(CONFIGS:signoff/%.toml=build/signoff-logs/%.log)
signoff: netlists layout model
	@rm -rf build/signoff-logs
	@status=0; $(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) $(SIGNOFF_LOGS) || status=$$?; \
	for log in $(SIGNOFF_LOGS); do echo "== $$log"; cat $$log; done; exit $$status

# twinband's benches take every core; the block and top configurations' DRC, LVS and short rows run
# beside them on one core each, so that no whole-filter run is starved past its time limit
CORES_twinband := $(shell nproc)
build/signoff-logs/%.log:
	@mkdir -p $(@D)
	@echo "signoff run -j $(or $(CORES_$*),1) signoff/$*.toml"
	@signoff run -j $(or $(CORES_$*),1) signoff/$*.toml > $@ 2>&1 || { echo "signoff run signoff/$*.toml exited $$?" >> $@; exit 1; }

test: netlists pytest straps wide-metal signoff

clean:
	rm -rf build
