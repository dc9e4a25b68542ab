PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

CELLS := bias_core ref_ota ina_ota ina_cascodes ina_mirror ina_res lead_bias \
         gain_ota gain_caps fb_pseudo buffer_ota
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: netlists typ blocks crossings test pytest signoff clean

netlists: $(NETLISTS)

# xschem can leave no netlist and still exit 0, so the subcircuit line is checked
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

typ: netlists
	signoff sim signoff/kapcuffamp.toml tran --corner tt

BLOCK_BENCHES := bias_block bias_ref ina_block ina_stab gain_block gain_stab buffer_block buffer_stab

blocks: netlists
	@for bench in $(BLOCK_BENCHES); do \
	    signoff sim benches/blocks/blocks.toml $$bench --corner tt || exit 1; \
	done

# the channel benches and the saturation margin at the corners and crossings; the record is
# rewritten even when a figure fails, and the target then fails
crossings: netlists
	python3 tools/corners.py

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
