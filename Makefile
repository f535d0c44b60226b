# Yamtick build, benches and sign-off

BUILD := $(CURDIR)/build
CONFIG := signoff/yamtick.toml

.PHONY: all tools cosim model layout layout-image flow flow-image loop bias-sweep pushing counter crossings
.PHONY: crossings-slow-cold crossings-fast-hot crossings-ss-rc-low crossings-ff-rc-high test tool-tests model-tests flow-tests signoff clean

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

# Each block's shortest bench once at the crossings that the specification's ranges allow, outside
# CI: slow process at -40 C, fast process at 85 C and 1.71 V, and each passive corner against the
# opposite transistor corner (signoff/studies/crossings.toml). Each run writes its own folder and
# log under CROSSINGS_OUT, and make -j 2 crossings runs two groups side by side (doc/notes/crossings.md).
CROSSINGS_OUT ?= build/crossings
CROSSINGS_BENCHES ?= dac dac_step pn cycles model osc bias_sweep
crossings: crossings-slow-cold crossings-fast-hot crossings-ss-rc-low crossings-ff-rc-high

# every bench of the list, nominal only: sign-off configuration, the oscillator's, corner options,
# folder suffix
crossings_run = status=0; mkdir -p $(CROSSINGS_OUT); for bench in $(CROSSINGS_BENCHES); do \
		config=$(1); [ $$bench = osc ] && config=$(2); \
		echo "signoff sim $$config $$bench $(3) --samples 0 --out $(CROSSINGS_OUT)/$${bench}_$(4)"; \
		signoff sim $$config $$bench $(3) --samples 0 --out $(CROSSINGS_OUT)/$${bench}_$(4) \
			> $(CROSSINGS_OUT)/$${bench}_$(4).log 2>&1 || { status=1; tail -n 5 $(CROSSINGS_OUT)/$${bench}_$(4).log; }; \
	done; exit $$status

crossings-slow-cold: tools cosim model layout
	@$(call crossings_run,$(CONFIG),signoff/yt_osc.toml,--corner ss --at temp=-40,ss_cold)

crossings-fast-hot: tools cosim model layout
	@$(call crossings_run,$(CONFIG),signoff/yt_osc.toml,--corner ff --at temp=85 --at vdd=1.71,ff_hot)

crossings-ss-rc-low: tools cosim model layout
	@$(call crossings_run,signoff/studies/crossings.toml,signoff/studies/crossings_osc.toml,--corner ss_rc_low,ss_rc_low)

crossings-ff-rc-high: tools cosim model layout
	@$(call crossings_run,signoff/studies/crossings.toml,signoff/studies/crossings_osc.toml,--corner ff_rc_high,ff_rc_high)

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
