# Yamtick build, benches and sign-off

BUILD := $(CURDIR)/build
CONFIG := signoff/yamtick.toml

.PHONY: all tools cosim model layout layout-image flow flow-image loop bias-sweep pushing counter schematic-wires schematic-runs schematic-loop schematic-short test tool-tests model-tests flow-tests signoff clean

all: loop

tools:
	$(MAKE) -C tools BUILD=$(BUILD)/tools

cosim:
	benches/cosim/build.sh $(BUILD)/cosim

model:
	$(MAKE) -C model BUILD=$(BUILD)/model

# drawn oscillator core, from the kit's Magic device generators
layout:
	rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/layout/yt_osc.tcl < /dev/null > magic.log 2>&1
	@test -s $(BUILD)/layout/yt_osc.gds || { tail -n 20 $(BUILD)/layout/magic.log; exit 1; }

# the layout picture in the documentation
layout-image: layout
	$(PYTHON_EXE) layout/image.py osc $(BUILD)/layout/yt_osc.gds doc/img/yt_osc_layout.png

# the logic through the kit's stock OpenROAD flow, with slack, routing, power and area (build/flow)
flow: model
	flow/run.sh

# the picture of the routed logic in the documentation, from the GDS of the last make flow
flow-image:
	@test -f $(BUILD)/flow/orfs/results/sky130hd/yt_logic/base/6_final.gds || { echo "run make flow first" >&2; exit 1; }
	$(PYTHON_EXE) layout/image.py logic $(BUILD)/flow/orfs/results/sky130hd/yt_logic/base/6_final.gds doc/img/yt_logic_layout.png

# closed loop at the typical corner
loop: tools cosim model layout
	signoff sim $(CONFIG) loop --corner tt

# DC sweep of bias and DAC over corners, temperatures and both supplies, with the scale ratio
BIAS_SWEEP_OUT ?= $(BUILD)/bias-sweep
bias-sweep: tools
	signoff sim $(CONFIG) bias_sweep --corner tt,ss,ff --at temp=-40,27,85 --at vdd=1.71,1.89 -j 3 \
		--out $(BIAS_SWEEP_OUT)
	benches/bias_sweep_table.sh $(BIAS_SWEEP_OUT)

# the ring's supply pushing at tt, ss and ff, split between the bias and the DAC's cell groups
PUSHING_OUT ?= $(BUILD)/pushing
pushing: tools layout
	signoff sim signoff/studies/pushing.toml pushing --corner tt,ss,ff -j 3 --out $(PUSHING_OUT)

# the counter bench on the whole IP at tt, ss and ff, outside CI (doc/notes/counter-ripple-window.md)
COUNTER_OUT ?= $(BUILD)/counter
counter: tools layout
	signoff sim signoff/studies/counter.toml counter --corner tt,ss,ff -j 3 --out $(COUNTER_OUT)

# yt_osc's estimated wire loads (ip/yt_osc_wires.spice) from the drawn metal of each net, named by
# the LVS match of an extracted run
SCHEMATIC_OUT ?= $(BUILD)/schematic
SCHEMATIC_JOBS ?= 2
schematic-wires: tools layout
	signoff sim signoff/yt_osc.toml osc --corner tt -j 1 --out $(SCHEMATIC_OUT)/extracted_osc_tt
	$(PYTHON_EXE) layout/wire_estimate.py $(SCHEMATIC_OUT)/extracted_osc_tt/cells/yt_osc/flat.ext \
		$(SCHEMATIC_OUT)/extracted_osc_tt/cells/yt_osc/flat.spice \
		$(SCHEMATIC_OUT)/extracted_osc_tt/netlists/yt_osc.spice ip/yt_osc.spice > ip/yt_osc_wires.spice

# Every bench that includes yt_osc, on its schematic with the estimated wire loads, at tt, ss and ff
# (doc/notes/schematic-wire-loads.md). The loop bench takes 3 cores a corner, one corner at a time;
# the short benches run one at a time beside it on SCHEMATIC_JOBS cores. Run with make -j2.
schematic-runs: schematic-loop schematic-short

schematic-loop: tools cosim model
	for corner in tt ss ff; do \
		YT_JOBS=3 signoff sim $(CONFIG) loop --corner $$corner --schematic -j 1 --out $(SCHEMATIC_OUT)/loop_$$corner \
			> $(SCHEMATIC_OUT)/loop_$$corner.log 2>&1 || { tail -n 5 $(SCHEMATIC_OUT)/loop_$$corner.log; exit 1; }; \
	done

schematic-short: tools cosim model
	mkdir -p $(SCHEMATIC_OUT)
	status=0; for bench in ring dac_step pn cycles model osc; do for corner in tt ss ff; do \
		config=$(CONFIG); [ $$bench = osc ] && config=signoff/yt_osc.toml; \
		YT_JOBS=$(SCHEMATIC_JOBS) signoff sim $$config $$bench --corner $$corner --schematic -j 1 \
			--out $(SCHEMATIC_OUT)/$${bench}_$$corner > $(SCHEMATIC_OUT)/$${bench}_$$corner.log 2>&1 || \
			{ status=1; tail -n 5 $(SCHEMATIC_OUT)/$${bench}_$$corner.log; }; \
	done; done; exit $$status

tool-tests:
	$(MAKE) -C tools BUILD=$(BUILD)/tools test

model-tests:
	$(MAKE) -C model BUILD=$(BUILD)/model test

# the replay testbench of the flow bench, on the RTL
flow-tests: model
	flow/tests/replay_test.sh $(BUILD)/flow-tests

# the tool tests, then every sign-off configuration; the pending list is printed whatever the verdict
test: tools cosim model layout tool-tests model-tests flow-tests
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || status=$$?; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
