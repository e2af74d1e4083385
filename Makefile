# lskrect: regulating LSK rectifier, SKY130
SIGNOFF ?= signoff
CONFIG := signoff/lskrect.toml
# Parallel simulations: the container's CPU quota where one is set, else every core.
JOBS ?= $(shell set -- $$(cat /sys/fs/cgroup/cpu.max 2>/dev/null); \
	if [ -n "$$1" ] && [ "$$1" != max ]; then echo $$(( ($$1 + $$2 - 1) / $$2 )); else nproc; fi)

.PHONY: all regulate test side-checks routed-checks short-tests signoff layout layout-png drive drive-check presets presets-check presets-samples flow ctrl-logic \
	flow-check ctrl-gates gates-check logic logic-gates review review-loopsign review-vgs-phase \
	review-startup-codes review-startup-wrong review-cmp-offset review-crossings review-large-signal review-ripple-beat \
	review-startup-mismatch review-startup-constant review-ctrl-routed review-iq-blocks datasheet-runs datasheet-plots datasheet-rows clean

all: regulate

# MAIN JOB
regulate: layout
	$(SIGNOFF) sim $(CONFIG) regulate --corner tt

# CI
# lskrect keeps JOBS simulations running from the start. The short tests and the block
# configurations are mostly single runs of one core each, so they run one at a time beside it and
# fill the gaps that its extraction, its last runs and its planted faults leave. The flow runs
# once, in the flow bench of lskrect, and the committed views of the routed logic are compared
# with that run's netlist once lskrect has ended. Each target's output is kept together.
BLOCK_SIGNOFFS = $(patsubst signoff/%.toml,signoff-%,$(filter-out signoff/lskrect.toml,$(CONFIGS)))
SIGNOFF_ROUTED := build/signoff/lskrect/spec/flow/tt/orfs/results/sky130hd/lskrect_ctrl/base/6_final.v

# The layouts are drawn once, before any run reads them.
test: layout
	$(MAKE) -k -O -j 2 -o layout signoff-lskrect side-checks routed-checks

side-checks:
	$(MAKE) -k -O -o layout short-tests $(BLOCK_SIGNOFFS)

# flow-check and gates-check on the routed netlist of the flow bench, with no flow of their own
# (netlist.tcl fails when that netlist is missing)
routed-checks: signoff-lskrect
	$(MAKE) -k -o flow flow-check gates-check ROUTED=$(SIGNOFF_ROUTED)

signoff-%: layout
	$(SIGNOFF) run -j $(JOBS) signoff/$*.toml

# The preset point of the short tests simulates the extracted bridge and gmux.
short-tests: layout
	tclsh tests/run.tcl

# Every configuration in signoff/, the locked limits being included, not run.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config || status=1; done; exit $$status

# LAYOUT
# Batch Magic with the kit's magicrc; GDS and .mag go to build/layout.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	$(MAGIC) layout/bridge.tcl < /dev/null
	$(MAGIC) layout/gmux.tcl < /dev/null

layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/bridge.gds doc/bridge_layout.png 500
	$(PYTHON_EXE) layout/render.py build/layout/gmux.gds doc/gmux_layout.png 900

# GENERATED DRIVE
drive:
	tclsh bench/drive.tcl

drive-check:
	tclsh bench/drive.tcl --check 2.85

# GENERATED PRESETS
# Settled vout and vea of every preset start, at three corners (bench/settle.tcl through signoff sim).
presets: layout
	tclsh bench/presets.tcl

presets-check: layout
	tclsh bench/presets.tcl --check

# The mismatch samples of the trim bench alone, the corner points kept
presets-samples: layout
	tclsh bench/presets.tcl --samples

# CONTROLLER LOGIC
# The stock OpenROAD flow on rtl/lskrect_ctrl.sv in build/flow, and the SPICE of its routed logic
FLOW_WORK := build/flow
ROUTED := $(FLOW_WORK)/results/sky130hd/lskrect_ctrl/base/6_final.v

flow:
	bash flow/run.sh $(FLOW_WORK)

ctrl-logic: flow
	tclsh flow/netlist.tcl $(ROUTED) ip/ctrl_logic.spice

flow-check: flow
	tclsh flow/netlist.tcl --check $(ROUTED) ip/ctrl_logic.spice

# The same cells as XSPICE digital models for the whole-circuit benches, delays from the tt Liberty
ctrl-gates: flow
	tclsh flow/netlist.tcl --gates $(ROUTED) ip/ctrl_gates.spice

gates-check: flow
	tclsh flow/netlist.tcl --check --gates $(ROUTED) ip/ctrl_gates.spice

logic:
	tclsh bench/logic.tcl

# Every logic testbench on the routed netlist and the kit's cell models
logic-gates: flow
	tclsh bench/logic.tcl --gates $(ROUTED)

# DESIGN REVIEW RUNS
# Outside CI; their results are kept in doc/design_notes.rst.
CORNERS := tt ss_cold ff_hot

review: review-loopsign review-vgs-phase review-startup-codes review-startup-wrong review-cmp-offset review-crossings \
	review-large-signal review-ripple-beat review-startup-mismatch review-startup-constant review-ctrl-routed \
	review-iq-blocks

# Every review run simulates the extracted bridge and gmux, so each needs the layouts.
review-loopsign: layout
	$(SIGNOFF) sim $(CONFIG) loopsign --corner tt

review-vgs-phase: layout
	status=0; for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) vgs --corner $$corner --at carrier_deg=0,90,180,270 || status=1; done; exit $$status

review-startup-codes: layout
	status=0; for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) startup --corner $$corner --at code=0,15 || status=1; done; exit $$status

review-cmp-offset: layout
	$(SIGNOFF) sim $(CONFIG) cmp_offset --corner tt --samples 8

review-startup-wrong: layout
	status=0; for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) startup_wrong --corner $$corner || status=1; done; exit $$status

# Start-up from 0 V into a heavy load, both amplitude ends
review-large-signal: layout
	status=0; for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) startup_load --corner $$corner --at amp=2.4,3.3 || status=1; \
		$(SIGNOFF) sim $(CONFIG) startup_sink --corner $$corner --at amp=2.4,3.3 || status=1; done; exit $$status

# Start-up from 0 V into a constant sink that is on from the start, both amplitude ends
CONSTANT_LOADS := 1.5,2.5,3.5,5

review-startup-constant: layout
	status=0; for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) startup_constant --corner $$corner --at amp=2.4,3.3 --at sink_ma=$(CONSTANT_LOADS) \
		--out build/review/startup_constant_$$corner || status=1; done; exit $$status

# A copy of the sources in build/ctrl_routed with ip/ctrl_cells.spice renamed to ctrl, and left out
# of the cells so that its logic is defined once, so that regulate simulates the routed cells at
# transistor level. startup does so in CI.
review-ctrl-routed: layout
	rm -rf build/ctrl_routed && mkdir -p build/ctrl_routed
	rsync -a --exclude build --exclude .git ./ build/ctrl_routed/
	sed -e 's/^\.subckt ctrl_cells /.subckt ctrl /' -e 's/^\.ends ctrl_cells$$/.ends ctrl/' ip/ctrl_cells.spice \
		> build/ctrl_routed/ip/ctrl.spice
	grep -q '^\.subckt ctrl ' build/ctrl_routed/ip/ctrl.spice
	sed -i 's/, "ctrl_cells"//g' build/ctrl_routed/signoff/lskrect.toml
	mkdir -p build/ctrl_routed/build && cp -r build/layout build/ctrl_routed/build/
	cd build/ctrl_routed && $(SIGNOFF) sim $(CONFIG) regulate --corner tt,ss_cold,ff_hot --out ../review/ctrl_routed

# Ripple at 5 mA with the PWM clock pulled to the seventh subharmonic of the carrier
review-ripple-beat: layout
	$(SIGNOFF) sim $(CONFIG) ripple_beat --corner tt --at amp=3.3,2.4

# Start-up at 3.3 V, 2 mA and code 3 on mismatch samples
review-startup-mismatch: layout
	$(SIGNOFF) sim $(CONFIG) startup_mismatch --corner tt --samples 8

# Quiescent current of every block in the operating point of iq, at tt
review-iq-blocks: layout
	$(SIGNOFF) sim $(CONFIG) iq_blocks --corner tt --out build/review/iq_blocks

# The shortest bench of each block at each crossing of the ranges
CROSSINGS := slow_cold_low fast_hot_low fast_rc_high slow_rc_low
CROSSING_BENCHES := ea_follower bias_loop bias_saw_start bias_supply ndrv deadtime hold_por

review-crossings: layout
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim bench/review/crossings.toml $$bench --corner $$corner || status=1; done; done; exit $$status

clean:
	rm -rf build

# MODEL RECORDS
# Long runs of the real-number model at tt, outside CI. The model_table bench simulates the
# blocks once (bridge at 2.4, 2.85 and 3.3 V) and each record writes a CSV to build/model.
MODEL_FIGURES := build/model/table/spec/model_table/tt/model_figures.txt

.PHONY: model-records model-startup model-ripple model-load

$(MODEL_FIGURES): bench/model.tcl $(wildcard ip/*.spice) | layout
	$(SIGNOFF) sim $(CONFIG) model_table --corner tt --out build/model/table
	test -s $@

model-records: model-startup model-ripple model-load

model-startup: $(MODEL_FIGURES)
	tclsh model/records.tcl startup $(MODEL_FIGURES)

model-ripple: $(MODEL_FIGURES)
	tclsh model/records.tcl ripple $(MODEL_FIGURES)

model-load: $(MODEL_FIGURES)
	tclsh model/records.tcl load $(MODEL_FIGURES)

# DATASHEET
# The plots read a signoff sim of startup and loadstep at tt and the model's load record; the rows
# read the reports of a whole run. RUNS_LABEL, SWEEP_LABEL and LABEL name those runs.
PLOT_PYTHON := build/plotenv/bin/python

$(PLOT_PYTHON):
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install -q matplotlib

datasheet-runs: layout
	$(SIGNOFF) sim $(CONFIG) startup loadstep --corner tt --out build/datasheet

datasheet-plots: $(PLOT_PYTHON)
	$(PLOT_PYTHON) doc/plots.py --runs build/datasheet --runs-label "$(RUNS_LABEL)" \
		--sweep build/model/load.csv --sweep-label "$(SWEEP_LABEL)"

datasheet-rows:
	python3 doc/datasheet.py --runs build/signoff --label "$(LABEL)"
