PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

CELLS := bias_core ref_ota ina_ota ina_cascodes ina_mirror ina_res lead_bias \
         gain_ota gain_caps fb_pseudo buffer_ota
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: netlists core layout typ blocks crossings test pytest signoff clean

netlists: $(NETLISTS)

# xschem can leave no netlist and still exit 0, so the subcircuit line is checked
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ina_open with its leaves, the schematic side of the drawn core's LVS
INA_LEAVES := ina_ota ina_cascodes ina_mirror ina_res lead_bias
build/netlist/ina_open.spice: $(INA_LEAVES:%=build/netlist/%.spice) spice/ina.spice
	cat $(INA_LEAVES:%=build/netlist/%.spice) > $@.tmp
	sed -n '/^\.subckt ina_open /,/^\.ends/p' spice/ina.spice >> $@.tmp
	@grep -q '^\.subckt ina_open ' $@.tmp || { echo "no subcircuit ina_open in spice/ina.spice"; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# the drawn INA core: GDS from the Magic script, then the match against ina_open
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

core: netlists build/netlist/ina_open.spice build/layout/ina_open.gds

build/layout/ina_open.gds: layout/ina_open.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ina_open.tcl > build/layout/ina_open.log 2>&1 || { tail -20 build/layout/ina_open.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

doc/images/ina_layout.png: build/layout/ina_open.gds tools/layout_png.py
	@mkdir -p doc/images
	$(KLAYOUT_PYTHON) tools/layout_png.py $< $@

layout: core doc/images/ina_layout.png
	signoff extract signoff/ina.toml

typ: netlists
	signoff sim signoff/kapcuffamp.toml tran --corner tt

BLOCK_BENCHES := bias_block bias_ref ina_block ina_stab gain_block gain_stab buffer_block buffer_stab

blocks: netlists
	@for bench in $(BLOCK_BENCHES); do \
	    signoff sim benches/blocks/blocks.toml $$bench --corner tt || exit 1; \
	done

# the channel benches and the saturation margin at the corners and crossings; the record is
# rewritten even when a figure fails, and the target then fails
crossings: core
	python3 tools/corners.py

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: core
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
