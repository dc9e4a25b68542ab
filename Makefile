PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

CELLS := bias_core ref_ota vcm_ota control ina_ota ina_cascodes ina_mirror ina_res lead_bias \
         gain_ota gain_caps gain_switch gain_track fb_pseudo buffer_ota servo_int servo_out
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MODEL_OSDI := build/model/kapcuffamp.osdi

.PHONY: netlists core layout typ blocks corners crossings recovery mismatch model model-osdi record datasheet test pytest signoff clean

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

# make corners: the crossings with the saturation margin, then the recovery benches
corners: crossings recovery

# the channel benches and the saturation margin at the corners and crossings; the record is
# rewritten even when a figure fails, and the target then fails
crossings: core
	python3 tools/corners.py -j $(JOBS)

# parallel ngspice runs of the record targets
JOBS ?= 4

# power-up, electrode steps, input range and lead_bias sweeps, then doc/records/recovery.md;
# a failed run is still written into the record, and make fails after it
RECOVERY_CORNERS := tt,slow_cold,fast_hot
RECOVERY_TRANSIENT := signoff sim benches/recovery/recovery.toml power steps --corner $(RECOVERY_CORNERS) -j $(JOBS) --out build/recovery/transient
RECOVERY_DC := signoff sim benches/recovery/recovery.toml range pseudo --corner $(RECOVERY_CORNERS) -j $(JOBS) --out build/recovery/dc
# the ac run's status also counts rows that the record does not use (f_hp_gmin is unmeasured
# at slow_cold), so the record checks f_hp at every corner itself
RECOVERY_AC := signoff sim signoff/kapcuffamp.toml ac --corner $(RECOVERY_CORNERS) -j $(JOBS) --out build/recovery/ac
# the tails through the model, with its parameters from the model bench at each corner
RECOVERY_MODEL := signoff sim signoff/kapcuffamp.toml model --corner $(RECOVERY_CORNERS) -j $(JOBS) --out build/recovery/model
RECOVERY_TAILS := python3 -m measure.tails build/recovery/model build/recovery/dc build/recovery/tails $(RECOVERY_CORNERS)

# the tails read the range run's figures, so no folder of an earlier run may survive
recovery: core $(MODEL_OSDI)
	@rm -rf build/recovery; \
	status=0; \
	$(RECOVERY_TRANSIENT) || status=1; \
	$(RECOVERY_DC) || status=1; \
	$(RECOVERY_AC) || true; \
	$(RECOVERY_MODEL) || status=1; \
	$(RECOVERY_TAILS) || status=1; \
	python3 -m measure.records recovery doc/records/recovery.md \
	    --transient build/recovery/transient --transient-corners $(RECOVERY_CORNERS) \
	    --dc build/recovery/dc --ac build/recovery/ac --tails build/recovery/tails \
	    --command "$(RECOVERY_TRANSIENT)" --command "$(RECOVERY_DC)" --command "$(RECOVERY_AC)" \
	    --command "$(RECOVERY_MODEL)" --command "$(RECOVERY_TAILS)" || status=1; \
	exit $$status

# fixed-seed mismatch samples, then doc/records/mismatch.md
MISMATCH_CONFIG := signoff/kapcuffamp.toml

mismatch: core
	@status=0; \
	signoff sim $(MISMATCH_CONFIG) cmrr --corner tt --samples 300 -j $(JOBS) --out build/mismatch/cmrr || status=1; \
	signoff sim $(MISMATCH_CONFIG) tran thd --corner slow_cold --samples 30 -j $(JOBS) --out build/mismatch/slow_cold || status=1; \
	signoff sim $(MISMATCH_CONFIG) tran thd --corner fast_hot --samples 30 -j $(JOBS) --out build/mismatch/fast_hot || status=1; \
	python3 -m measure.records mismatch doc/records/mismatch.md --config $(MISMATCH_CONFIG) --jobs $(JOBS) \
	    --run build/mismatch/cmrr cmrr tt 300 \
	    --run build/mismatch/slow_cold tran,thd slow_cold 30 \
	    --run build/mismatch/fast_hot tran,thd fast_hot 30 || status=1; \
	exit $$status

# the Verilog-A model, compiled for ngspice's OSDI, and its bench at tt

model-osdi: $(MODEL_OSDI)

$(MODEL_OSDI): model/kapcuffamp.va
	@mkdir -p build/model
	openvaf model/kapcuffamp.va -o $@

model: core $(MODEL_OSDI)
	signoff sim signoff/kapcuffamp.toml model --corner tt --out build/model/run

# the spike-train record on the behavioural model at tt; the record is written even when a class
# of events is missed, and make then fails
MODEL_PARAMETERS := build/model/run/spec/model/tt/parameters.json

$(MODEL_PARAMETERS):
	$(MAKE) model

record: $(MODEL_OSDI) $(MODEL_PARAMETERS)
	python3 -m measure.record --parameters $(MODEL_PARAMETERS) --osdi $(MODEL_OSDI)

# the datasheet and its plots, from the last signoff runs and the committed records; no simulation
datasheet:
	python3 tools/datasheet.py

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: core $(MODEL_OSDI)
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
