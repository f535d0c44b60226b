# Yamtick build, benches and sign-off

BUILD := $(CURDIR)/build
CONFIG := signoff/yamtick.toml

.PHONY: all tools cosim model layout layout-image flow flow-image loop bias-sweep pushing counter power-blocks test tool-tests model-tests bench-tests flow-tests signoff clean plots sweep-fit sweep sweep-lock sweep-window sweep-table dac-mismatch ring-steps crossings crossings-slow-cold crossings-fast-hot crossings-ss-rc-low crossings-ff-rc-high schematic-wires schematic-runs schematic-loop schematic-short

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

# the datasheet's tuning, settling and phase-noise plots, from the run folders that make test
# leaves: the ring bench at the CI corners and both crossings, the loop bench at tt and the pn
# bench at ff. Debian's python3 runs it, since python3-matplotlib installs there.
PLOT_PYTHON ?= /usr/bin/python3
PLOTS_FROM ?= $(BUILD)/signoff/yamtick/spec
PLOTS_OUT ?= doc/img
# signoff run names a crossing's folder ss_temp_-40, signoff sim --at ss_temp_-40.0
PLOT_RING_COLD = $(or $(firstword $(wildcard $(PLOTS_FROM)/ring/ss_temp_-40*)),$(PLOTS_FROM)/ring/ss_temp_-40)
PLOT_RING_HOT = $(or $(firstword $(wildcard $(PLOTS_FROM)/ring/ff_temp_85*_vdd_1.71)),$(PLOTS_FROM)/ring/ff_temp_85_vdd_1.71)
plots:
	@for input in $(PLOTS_FROM)/ring/tt/bands.txt $(PLOTS_FROM)/ring/ss/bands.txt $(PLOTS_FROM)/ring/ff/bands.txt \
		$(PLOT_RING_COLD)/bands.txt $(PLOT_RING_HOT)/bands.txt $(PLOTS_FROM)/loop/tt/settling/settling.wave \
		$(PLOTS_FROM)/pn/ff/pn_parts.txt $(PLOTS_FROM)/pn/ff/isf.txt; do \
		test -f $$input || { echo "$$input is missing; make plots reads the run folders of make test" >&2; exit 1; }; \
	done
	$(PLOT_PYTHON) doc/plots.py --out $(PLOTS_OUT) \
		--ring tt $(PLOTS_FROM)/ring/tt --ring ss $(PLOTS_FROM)/ring/ss --ring ff $(PLOTS_FROM)/ring/ff \
		--ring "ss -40 C" $(PLOT_RING_COLD) --ring "ff 85 C 1.71 V" $(PLOT_RING_HOT) \
		--loop $(PLOTS_FROM)/loop/tt --pn ff $(PLOTS_FROM)/pn/ff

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

# analog power by block at tt, the loop bench's tracking run with every block's supply read apart,
# outside CI (doc/notes/power-by-block.md)
POWER_OUT ?= $(BUILD)/power-blocks
power-blocks: tools layout
	signoff sim signoff/studies/power.toml power_blocks --corner tt --out $(POWER_OUT)

# Long sweeps of the loop model outside CI (doc/notes/long-sweeps.md). sweep-fit runs the model bench at
# each condition into SWEEP_FITS/fit_NAME; sweep reruns SWEEP_MODEL on those fitted tables, one run per
# ratio and seed, into SWEEP_RESULTS/NAME/{lock,window} and the table SWEEP_RESULTS/summary.txt.
SWEEP_OUT ?= $(BUILD)/sweep
SWEEP_FITS ?= $(SWEEP_OUT)
SWEEP_RESULTS ?= $(SWEEP_OUT)/results
SWEEP_MODEL ?= $(BUILD)/model/yt_model
SWEEP_JOBS ?= 3
SWEEP_CONDITIONS ?= tt ss ff ss_cold ff_hot
SWEEP_RATIOS ?= $(shell seq -s, 5504 16 6144)
SWEEP_WINDOW_RATIOS ?= $(SWEEP_RATIOS)
SWEEP_LOCK_SEEDS ?= $(shell seq -s, 101 108)
SWEEP_WINDOW_SEEDS ?= $(shell seq -s, 201 260)
SWEEP_KINDS ?= lock window
SWEEP_AT_tt := --corner tt
SWEEP_AT_ss := --corner ss
SWEEP_AT_ff := --corner ff
SWEEP_AT_ss_cold := --corner ss --at temp=-40
SWEEP_AT_ff_hot := --corner ff --at temp=85 --at vdd=1.71

sweep-fit: tools cosim model layout
	@mkdir -p $(SWEEP_FITS); status=0; \
	$(foreach c,$(SWEEP_CONDITIONS),echo "fit $(c)"; YT_JOBS=$(SWEEP_JOBS) signoff sim $(CONFIG) model $(SWEEP_AT_$(c)) \
		--out $(SWEEP_FITS)/fit_$(c) > $(SWEEP_FITS)/fit_$(c).log 2>&1 || { echo "fit $(c) failed"; status=1; };) \
	exit $$status

# each condition's sweep goes on after another's failure, which its log and the table record
sweep-lock sweep-window: sweep-%: tools
	@status=0; for c in $(SWEEP_CONDITIONS); do \
		mkdir -p $(SWEEP_RESULTS)/$$c; echo "$* $$c"; \
		benches/sweep.sh $* $(SWEEP_FITS)/fit_$$c $(SWEEP_RESULTS)/$$c/$* $(SWEEP_MODEL) $(SWEEP_JOBS) \
			$(if $(filter lock,$*),$(SWEEP_RATIOS) $(SWEEP_LOCK_SEEDS),$(SWEEP_WINDOW_RATIOS) $(SWEEP_WINDOW_SEEDS)) > $(SWEEP_RESULTS)/$$c/$*.log 2>&1 || \
			{ echo "$* $$c failed: $$(tail -n 1 $(SWEEP_RESULTS)/$$c/$*.log)"; status=1; }; \
	done; exit $$status

sweep-table:
	benches/sweep_table.sh $(SWEEP_RESULTS) "$(SWEEP_KINDS)" $(SWEEP_CONDITIONS)

sweep:
	@status=0; $(MAKE) --no-print-directory sweep-lock || status=1; \
	$(MAKE) --no-print-directory sweep-window || status=1; \
	$(MAKE) --no-print-directory sweep-table || status=1; exit $$status

# the dac bench with 300 mismatch samples at tt
DAC_MISMATCH_OUT ?= $(BUILD)/dac-mismatch
dac-mismatch: tools
	signoff sim $(CONFIG) dac --corner tt --samples 300 -j $(SWEEP_JOBS) --out $(DAC_MISMATCH_OUT)

# The logic bench's ring-step cases over seeds, corners, ratios and step sizes (180 cases, written
# by tests/cases/logic/ring_steps.sh), outside CI: every step must be called as a slip by the
# integer check in Track and lock again (doc/notes/track-check-slide.md)
RING_STEPS_OUT ?= $(BUILD)/ring-steps
ring-steps: model
	@mkdir -p $(RING_STEPS_OUT)
	bash -c 'source benches/lib.sh && build/model/yt_logic_bench tests/cases/logic/ring_steps.txt \
		"$${YT_LOGIC_OPTIONS[@]}"' > $(RING_STEPS_OUT)/logic.out
	@grep -E '^(cases|failures|listed_misses) = ' $(RING_STEPS_OUT)/logic.out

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

# the bench library's shared runs, ngspice slots, memory wait and run statuses, on small RC decks
bench-tests:
	benches/tests/run.sh $(BUILD)/bench-tests

# the replay testbench of the flow bench, on the RTL
flow-tests: model
	flow/tests/replay_test.sh $(BUILD)/flow-tests

# the tool tests, then every sign-off configuration; the pending list is printed whatever the verdict.
# The other configurations run beside $(CONFIG), whose fault runs leave most cores idle, each into
# its log, which is printed when $(CONFIG) has ended. When a sign-off fails, the lines of its failed
# checks and items are printed again last, so that the end of the output names the cause.
test: tools cosim model layout tool-tests model-tests bench-tests flow-tests
	@mkdir -p $(BUILD)/test; others=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$' | grep -vx '$(CONFIG)'); \
	for config in $$others; do \
		log=$(BUILD)/test/$$(basename $$config .toml); \
		{ signoff run $$config > $$log.log 2>&1; echo $$? > $$log.status; } & \
	done; \
	main=$(BUILD)/test/$$(basename $(CONFIG) .toml); \
	{ signoff run $(CONFIG) 2>&1; echo $$? > $$main.status; } | tee $$main.log; wait; \
	status=$$(cat $$main.status 2> /dev/null || echo 1); \
	for config in $$others; do \
		log=$(BUILD)/test/$$(basename $$config .toml); cat $$log.log; \
		code=$$(cat $$log.status 2> /dev/null || echo 1); [ "$$code" = 0 ] || status=$$code; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	if [ "$$status" != 0 ]; then \
		echo; echo "failed checks and items, again:"; \
		grep -h -E '^(FAIL|ERROR) |^SIGNOFF (FAIL|ERROR)|^ +(fail|error) ' $(BUILD)/test/*.log | cut -c 1-400; \
	fi; exit $$status

clean:
	rm -rf $(BUILD)
