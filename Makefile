CORNER ?= typical
CONFIG := signoff/allstow.toml
PYTHON ?= python3
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

corner_name = $(or $(filter typical slow fast,$(1)),$(if $(filter tt,$(1)),typical),$(if $(filter ss,$(1)),slow),$(if $(filter ff,$(1)),fast),$(error CORNER must be typical, slow or fast (or tt, ss, ff)))
SIM = signoff sim $(CONFIG) $(1) --corner $(call corner_name,$(CORNER)) --out build/sim/$(1)-$(call corner_name,$(CORNER))

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlists cosim gates loop loop-steps crossings power logic-power standby ring blocks params test logic model flow flow-plot budget ring-layout ring-plot datasheet signoff clean

all: netlists cosim

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(SCHEMATICS) $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o ../$(@D) $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# LOGIC IN D_COSIM
include cosim/cosim.mk

# LOGIC ON KIT CELLS
gates: build/gates/allstow_ctrl.spice

build/gates/allstow_ctrl.spice: $(wildcard rtl/*.sv) synth/allstow_ctrl.tcl
	@mkdir -p $(@D)
	yosys -q -l build/gates/yosys.log -c synth/allstow_ctrl.tcl
	$(PYTHON) -m allstow.gates --trees build/gates/allstow_ctrl.mapped.spice $@.partial
	$(PYTHON) -m allstow.gates --check $@.partial
	mv $@.partial $@

# LOOP AND BENCHES
loop: netlists cosim ring-layout
	$(call SIM,loop)

# Steps of both signs from one start in lock, not run in CI: N = 6, and N = 4 as well at fast; S2=1 adds half the step.
loop-steps: netlists cosim ring-layout
	signoff sim sweeps/loop_steps.toml loop_steps --corner $(call corner_name,$(CORNER)) --out build/sim/loop_steps-n6-$(call corner_name,$(CORNER)) -D steps_options="$(if $(S2),--half)"
	$(if $(filter fast,$(call corner_name,$(CORNER))),signoff sim sweeps/loop_steps.toml loop_steps --corner fast --out build/sim/loop_steps-n4-fast -D steps_options="--ratio 4 $(if $(S2),--half)")

# The divider's benches at ss with bcs passives and ff with wcs passives, and the transistor loop at the
# first for N = 4, 5 and 6 from the band that calibration picks: about 4.5 CPU-hours, not in CI.
crossings: netlists cosim ring-layout
	signoff sim sweeps/crossings.toml divider divider_search --corner slow_bcs,fast_wcs --out build/sim/crossings
	for ratio in 4 5 6; do \
	  signoff sim sweeps/crossings.toml loop --corner slow_bcs -D ratio=$$ratio --out build/sim/crossings-loop-n$$ratio || exit 1; \
	done

# Power in lock and standby with the logic's gate-level run beside them: several CPU-hours a corner, not in CI.
power: netlists cosim ring-layout gates
	signoff sim sweeps/power.toml loop --corner $(call corner_name,$(CORNER)) --out build/sim/power-$(call corner_name,$(CORNER))

# The logic's power in lock alone, from a gate-level run that ends before sleep: about 2.8 CPU-hours, not in CI.
logic-power: gates
	$(PYTHON) -m allstow.gates --lock-only --corner $(call corner_name,$(CORNER)) --folder build/sim/logic-power-$(call corner_name,$(CORNER))

standby: netlists ring-layout gates
	signoff sim sweeps/power.toml standby --corner $(call corner_name,$(CORNER)) --out build/sim/standby-$(call corner_name,$(CORNER))

ring: netlists ring-layout
	$(call SIM,ring)

blocks: netlists ring-layout
	$(call SIM,ring)
	$(call SIM,duty)
	$(call SIM,pump)
	$(call SIM,pump_pulse)
	$(call SIM,vbp)
	$(call SIM,hold)
	$(call SIM,divider)
	$(call SIM,divider_search)
	$(call SIM,pfd)
	$(call SIM,outbuf)
	$(MAKE) params CORNER=$(CORNER)

# the block fits alone, which rewrite the model's parameters for the corner
params: netlists ring-layout
	signoff extract signoff/ring.toml vco
	$(PYTHON) -m allstow.fit --corner $(call corner_name,$(CORNER)) --write model/params/$(call corner_name,$(CORNER)).txt

# REAL-NUMBER MODEL AROUND THE LOGIC
model:
	SIGNOFF_DIR=build/model/$(call corner_name,$(CORNER)) $(PYTHON) -m allstow.model --params model/params/$(call corner_name,$(CORNER)).txt --strict

# TESTS
test: logic
	$(PYTHON) -m pytest -q tests

# LOGIC FLOW
# the stock OpenROAD flow on allstow_ctrl, at the slow and fast corners in one run
FLOW_GDS := build/flow/spec/flow/typical/results/ihp-sg13g2/allstow_ctrl/base/6_final.gds

flow:
	signoff sim $(CONFIG) flow --corner typical --out build/flow

# the routed logic's picture in the docs
flow-plot:
	@test -s $(FLOW_GDS) || { echo "no routed logic in $(FLOW_GDS): run make flow first"; exit 1; }
	$(PYTHON_EXE) -m allstow.layout_plot $(FLOW_GDS) doc/img/logic_layout.png --size 600

# RING LAYOUT
PYTHON_EXE ?= python3
export PYTHON_EXE
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

ring-layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vco.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s build/layout/vco.mag || { echo "Magic wrote no vco.mag"; tail -20 build/layout/magic.log; exit 1; }

# the layout's picture in the docs
ring-plot: ring-layout
	$(PYTHON_EXE) -m allstow.layout_plot build/layout/vco.gds doc/img/ring_layout.png

# NOISE BUDGET AT THREE CORNERS, WITH ITS PLOT
# Every corner is run even when one misses its rows; make fails if any did.
budget: netlists ring-layout
	status=0; for corner in typical slow fast; do \
	  signoff sim $(CONFIG) budget --corner $$corner --out build/sim/budget-$$corner || status=1; \
	done; \
	$(PYTHON) -m allstow.budget_plot build/sim/budget-typical doc/img/phase_noise.png || status=1; \
	exit $$status

# DATASHEET
RUN ?= build/signoff/allstow/spec
datasheet:
	$(if $(strip $(RUN_NAME)),,$(error make datasheet needs RUN_NAME, the name of the run in $(RUN), for example RUN_NAME="clean-clone CI run of 63f5f18"))
	$(PYTHON) -m allstow.datasheet --run $(RUN) --run-name "$(RUN_NAME)" --plots-run "$(or $(PLOTS_RUN_NAME),$(RUN_NAME))" --config $(CONFIG) --out doc/datasheet.rst

signoff: netlists cosim
	signoff run $(CONFIG)

clean:
	rm -rf build
