CONFIG := signoff/gorvane.toml
BUILD  := build

.PHONY: all rtl test pytest signoff pulse clean

all: rtl

# RTL
rtl: $(BUILD)/rtl/stim_sequencer

$(BUILD)/rtl/stim_sequencer: rtl/stim_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# TESTS
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

# MAIN JOB
pulse: rtl
	signoff sim $(CONFIG) pulse --corner tt
	python3 -m gorvane.plot $(BUILD)/signoff/gorvane.sim.pulse/spec/pulse/tt/pulse.raw doc/pulse_tt.png

clean:
	rm -rf $(BUILD)
