CONFIG  := signoff/gorvane.toml
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
BUILD   := build

.PHONY: all rtl test pytest signoff pulse layout clean

all: rtl

# RTL
rtl: $(BUILD)/rtl/stim_sequencer

$(BUILD)/rtl/stim_sequencer: rtl/stim_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# TESTS
test: pytest rules signoff

pytest:
	python3 -m pytest -q tests

# Every configuration runs, so that one failure does not hide the verdicts of the others. They run
# side by side, each printing its report when it ends, so the short cell runs fill the cores that
# the channel's last benches leave idle. MAKEFLAGS is cleared for signoff, because the flow's own
# make inherited -j and -k from it and failed its floorplan stage.
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)

signoff: rtl layout
	$(MAKE) --no-print-directory -k -O -j $(words $(CONFIGS)) $(SIGNOFF_RUNS)

.PHONY: $(SIGNOFF_RUNS)
$(SIGNOFF_RUNS): signoff-%:
	env -u MAKEFLAGS -u MFLAGS signoff run signoff/$*.toml

# MAIN JOB
pulse: rtl layout
	signoff sim $(CONFIG) pulse --corner tt
	python3 -m gorvane.plot $(BUILD)/signoff/gorvane.sim.pulse/spec/pulse/tt/pulse.raw doc/pulse_tt.png

# LAYOUT
# one script a cell under layout/, drawn in the order of layout/build.tcl
LAYOUT_CELLS := level_shifter h_bridge current_dac boost_amp output_mirror vddl_monitor compliance_monitor stim_core bias_splitter stim_channel
# Magic must start from an empty folder: a stale .mag that names a generated device breaks the next read.
# Magic leaves the resistor markers out of its GDS, so they are added afterwards.
layout:
	rm -rf $(BUILD)/gds $(BUILD)/lef
	mkdir -p $(BUILD)/gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/build.tcl < /dev/null > $(BUILD)/gds/magic.log
	for cell in $(LAYOUT_CELLS); do test -s $(BUILD)/gds/$$cell.gds || exit 1; done
	test -s $(BUILD)/lef/stim_channel.lef
	python3 -m gorvane.resistor_marks $(BUILD)/gds/current_dac.gds $(BUILD)/gds/stim_channel.gds

# LAYOUT RULES
# LU.b, M1.e and Mn.e measured as the kit's layout rules write them, since the kit's deck, which
# signoff runs, implements both more loosely (gorvane/rule_check.py)
.PHONY: rules
rules: layout
	python3 -m gorvane.rule_check $(LAYOUT_CELLS:%=$(BUILD)/gds/%.gds)

# PYTHON_EXE is the Python that has the klayout module.
.PHONY: layout-plot
layout-plot: layout
	$(PYTHON_EXE) -m gorvane.layout_plot $(BUILD)/gds/stim_core.gds doc/stim_core_layout.png \
		"drawn layout from layout/stim_core.tcl"
	$(PYTHON_EXE) -m gorvane.layout_plot $(BUILD)/gds/stim_channel.gds doc/stim_channel_layout.png \
		"drawn layout from layout/stim_channel.tcl"

# LONG TRAIN
# parameters from the model bench at tt, then 10,000 pulses at codes 63 and 32
.PHONY: long-train
long-train: rtl layout
	signoff sim $(CONFIG) model --corner tt --out $(BUILD)/long_train
	python3 -m gorvane.model train $(BUILD)/long_train/spec/model/tt/model_parameters.json doc/long_train_tt.png

# MODEL OVER MISMATCH
# the model's spread over the mismatch samples beside the transfer bench's, from a sign-off run
VALUES ?= $(BUILD)/signoff/gorvane/spec/values.csv
.PHONY: model-spread
model-spread:
	python3 -m gorvane.spread $(VALUES)

# DATASHEET PLOTS
# --samples 0 keeps the transfer bench to its one tt run, since its mismatch rows would add 30 samples.
.PHONY: datasheet-plots
datasheet-plots: rtl layout
	signoff sim $(CONFIG) transfer --corner tt --samples 0 --out $(BUILD)/datasheet/transfer
	signoff sim $(CONFIG) core --corner tt,slow_hot -j 2 --out $(BUILD)/datasheet/core
	python3 -m gorvane.datasheet_plots transfer $(BUILD)/datasheet/transfer/spec/transfer/tt/transfer.raw doc/transfer_tt.png
	python3 -m gorvane.datasheet_plots headroom doc/headroom_tt_slow_hot.png \
		tt=$(BUILD)/datasheet/core/spec/core/tt/core.raw slow_hot=$(BUILD)/datasheet/core/spec/core/slow_hot/core.raw

clean:
	rm -rf $(BUILD)

# RECORDED RUNS
# too long for CI; their figures go into doc/design_notes.md
RECORDED := runs/recorded.toml
CROSSINGS := ss_cold_high,sf_cold_high,ff_hot_low,wcs_on_ff,bcs_on_ss
BLOCK_BENCHES := bias_splitter current_dac output_mirror boost_amp h_bridge level_shifter
RUN_CORES ?= 2

.PHONY: run-decks crossings monitor-margin vddl-loss vddl-slow-loss monitor-powerup long-pulse short-gap long-phase long-phase-asym transfer-reference stress recorded

run-decks: rtl
	test -s $(BUILD)/gds/stim_core.gds || $(MAKE) layout
	python3 -m benches.runs.variants decks $(BUILD)/runs/decks

crossings: run-decks
	signoff sim $(RECORDED) $(BLOCK_BENCHES) wake --corner $(CROSSINGS) -j $(RUN_CORES) --out $(BUILD)/runs/crossings

monitor-margin:
	test -s $(BUILD)/gds/vddl_monitor.gds || $(MAKE) layout
	signoff sim $(RECORDED) monitor_margin --corner ss_cold_high,sf_cold_high -j $(RUN_CORES) --out $(BUILD)/runs/monitor_margin

vddl-loss: run-decks
	signoff sim $(RECORDED) vddl_loss --corner slow_cold --out $(BUILD)/runs/vddl_loss

# vddl falling over 200 us from 25 us into the cathodic phase
vddl-slow-loss: run-decks
	signoff sim $(RECORDED) vddl_slow_loss --corner slow_cold,fast_hot -j $(RUN_CORES) --out $(BUILD)/runs/vddl_slow_loss

# the vddl monitor's pull chain through the power-up, on the schematic
monitor-powerup:
	signoff sim $(RECORDED) monitor_powerup --corner tt,slow_cold,slow_hot,fast_hot --schematic -j $(RUN_CORES) \
		--out $(BUILD)/runs/monitor_powerup

long-pulse: run-decks
	signoff sim $(RECORDED) long_pulse --corner slow_hot --out $(BUILD)/runs/long_pulse

short-gap: run-decks
	signoff sim $(RECORDED) short_gap --corner slow_cold --out $(BUILD)/runs/short_gap

long-phase: run-decks
	signoff sim $(RECORDED) h_bridge --corner fast_hot --out $(BUILD)/runs/long_phase_bridge
	python3 -m benches.runs.variants long-phase $(BUILD)/runs/decks $(BUILD)/runs/long_phase_bridge/spec/values.csv
	signoff sim $(RECORDED) long_phase --corner fast_hot --out $(BUILD)/runs/long_phase

# reverse current of the off top switch at several phase currents, then an asymmetric pulse at the code-56 limit
long-phase-asym: run-decks
	signoff sim $(RECORDED) bridge_reverse --corner fast_hot --out $(BUILD)/runs/bridge_reverse
	python3 -m benches.runs.variants long-phase-asym $(BUILD)/runs/decks $(BUILD)/runs/bridge_reverse/spec/values.csv
	signoff sim $(RECORDED) long_phase_asym --corner fast_hot --out $(BUILD)/runs/long_phase_asym

# the transfer bench beside its reference at 3 us a code, both at tt without mismatch
transfer-reference: rtl layout
	signoff sim $(CONFIG) transfer --corner tt --samples 0 --out $(BUILD)/runs/transfer_bench
	signoff sim $(RECORDED) transfer_reference --corner tt --out $(BUILD)/runs/transfer_reference
	python3 -m benches.runs.transfer_slots compare $(BUILD)/runs/transfer_bench/spec/transfer/tt \
		$(BUILD)/runs/transfer_reference/spec/transfer_reference/tt

# device voltages at fast_hot, and the pulse at slow_cold with vdda at 3.6 V
STRESS := $(BUILD)/runs/stress
stress: run-decks
	signoff sim $(RECORDED) stress_listing --corner fast_hot --out $(STRESS)/listing
	python3 -m benches.runs.stress decks $(BUILD)/runs/decks $(STRESS)/listing/spec/stress_listing/fast_hot/listing.txt
	signoff sim $(RECORDED) stress_pulse stress_powerup stress_vddl_loss --corner fast_hot -j $(RUN_CORES) \
		--out $(STRESS)/fast_hot
	signoff sim $(RECORDED) stress_pulse --corner slow_cold --at vdd=3.6 --out $(STRESS)/slow_cold_high
	python3 -m benches.runs.stress table $(STRESS)/fast_hot/spec/stress_*/fast_hot $(STRESS)/slow_cold_high/spec/stress_pulse/*

recorded: crossings monitor-margin vddl-loss vddl-slow-loss monitor-powerup long-pulse short-gap long-phase long-phase-asym transfer-reference stress
