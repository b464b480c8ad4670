# Gorvane

Gorvane is one channel of a biphasic constant-current neural stimulator, built as analog IP on
IHP SG13G2. It sinks up to 252 uA in 64 steps of 4 uA through a low-headroom, high-output-resistance
sink, steers that current through the electrode in either direction with an H-bridge, and shorts
the electrodes after each pulse. A 1.2 V SystemVerilog sequencer times the phases. It runs
either phase order, a second phase of its own amplitude and width, triphasic pulses and trains,
refuses any program that would leave net charge, and reports a flag when a phase ran out of
compliance.

```
 iref 1 uA                                   vdda
    |                                          |   top_w   top_r   (PMOS)
 bias_splitter --ib_dac--> current_dac      elec_w o-----+-----o elec_r
    | ib_mirror  ib_amp       | node A         |   5 kOhm + 100 nF  |
    v            v            v                bot_w             bot_r
 output_mirror <------------- A                 \_______ sink _______/
   M1, M2 = 8 x M1 in triode                              |
   M3 input cascode, M4 output cascode <-- boost_amp (A, B -> M4 gate)
   compliance_monitor (M4 gate near its upper limit) --> comp_hit
                                      short_w, short_r to vss
 vddl_monitor: forces every level shifter off while vddl is missing
 stim_sequencer (vddl): bias_en mirror_en bridge_en dac_code[5:0] top_* bot_* short_* busy
                        param_error[1:0] compliance_flag, from comp_hit
```

The 6-bit PMOS DAC delivers one eighth of full scale (0.5 uA a unit) into node A, the drain of M1
and the source of the input cascode M3. M1 and M2 run in triode, so the sink needs little
headroom. The boost amplifier holds node B (the drain of M2) at node A by driving the gate of M4,
so M2 copies eight times the current of M1 and the output resistance is raised by the amplifier's
gain. This follows Section II.A of "Programmable High-Output-Impedance, Large-Voltage Compliance,
Microstimulator for Low-Voltage Biomedical Applications" (Farahmand, Maghami and Sodagar, IEEE EMBS
2012).

## Results

Every figure below is from one run of `bash .ci/run` on a clean clone at commit d8ac119 on
2026-12-24 from 01:30 (the CI job, which runs every configuration in `signoff/`). That run did
not pass. signoff/gorvane.toml ended SIGNOFF FAIL because the sequencer's flow stopped in its
floorplan stage: the flow's make inherited -j and -k from the make that ran the configurations
side by side. The fix (MAKEFLAGS cleared for signoff) is in a later commit. Run on the flow bench
alone under the same make, it routed with 0 violations and hold slack of 0.280 ns (slow) and
0.118 ns (fast), but it has not been through a clean-clone run. Every other row was measured, every cell
configuration ended SIGNOFF PASS, and the four planted faults were caught. Every channel bench
simulates the whole channel from stim_channel's flat extraction (capacitance only); the table
calls this "extracted channel". Each figure is the worst over the four corners, or over the 30
mismatch samples at tt where a sample count is given.

| Row | Bench | Netlist | Limit | Worst | Where | Range |
|---|---|---|---|---|---|---|
| Phase charge, tt | pulse | extracted channel | 12.222 to 12.978 nC | 12.593 nC | tt | 12.593 to 12.594 |
| Phase charge, every corner | pulse | extracted channel | 12.222 to 12.978 nC | 12.586 nC | slow_hot | 12.586 to 12.601 |
| Residual charge before shorting | pulse | extracted channel | at most 1% | 0.0094% | fast_hot | 0.0068 to 0.0094 |
| Compliance | core | extracted channel | at most 0.40 V (stretch 0.30) | 0.259 V | slow_hot | 0.211 to 0.259 |
| Rout, 0.6 to 1.5 V headroom | core | extracted channel | at least 10 MOhm (stretch 50) | 67.4 MOhm | slow_hot | 67.4 to 217.0 |
| Full-scale current | transfer | extracted channel | 244.44 to 259.56 uA | 251.74 uA | slow_hot | 251.74 to 251.98 |
| Full-scale current, 30 samples | transfer | extracted channel | 244.44 to 259.56 uA, and 2% (246.96 to 257.04 uA) | 246.99 uA | tt, sample 15 | 246.99 to 254.79 |
| Standard deviation of full scale, 30 samples | transfer | extracted channel | at most 1.9 uA | 1.95 uA (open) | tt | |
| Endpoint INL, 30 samples | transfer | extracted channel | at most 0.6 LSB | 0.195 LSB | tt, sample 4 | 0.024 to 0.195 |
| Code-0 current, 30 samples | transfer | extracted channel | 0.5 to 1.5 uA | 0.631 uA | tt, sample 30 | 0.631 to 1.333 |
| Overhead at full scale | supply | extracted channel | at most 80 uA | 54.6 uA | tt | |
| Analog standby, vddl present and at 0 V | supply | extracted channel | at most 200 nA | 59.4 nA | fast_hot | 15.5 to 59.4 |
| Logic standby, reported | supply | extracted channel | none | 186 nA | fast_hot | 0.28 to 186 |
| Phase margin, both loops, codes 1, 8, 32 and 63, 0.6 and 1.5 V | stability | extracted leaves | at least 45 deg | 68.8 deg | fast_hot | 68.8 to 90.9 |
| Wake to 1%, bias up | wake | extracted leaves | at most 5 us | 4.41 us | slow_hot | 4.08 to 4.41 |
| Bias start-up to 1% | wake | extracted leaves | at most 30 us | 8.77 us | slow_hot | 7.43 to 8.77 |
| Charge through the load at power-up | powerup | extracted channel | at most 12.6 pC | 0.0070 pC | fast_hot | 0.0057 to 0.0070 |
| Level shifter flip margin, ss 0 C, 3.6 V and 1.08 V | shifter | schematic | at least 0.2 V | 0.344 V | slow_cold at 3.6 V | |
| vddl monitor trip above the shifters' hold level | monitor_margin | extracted monitor, schematic shifter | at least 50 mV | 86.6 mV | slow_hot | 86.6 to 264.9 |
| Model against transistors, codes 8, 32 and 63 | model | model, extracted channel | at most 0.5% of 12.6 nC | 0.0064% | slow_cold | 0.0027 to 0.0064 |
| Model full scale, 30 samples | model_mismatch | model, extracted blocks | 244.44 to 259.56 uA | 255.53 uA | tt, sample 12 | 248.69 to 255.53 |
| Model INL, 30 samples | model_mismatch | model, extracted blocks | at most 0.6 LSB | 0.154 LSB | tt, sample 5 | 0.025 to 0.154 |
| Failed checks of the sequencer testbench | logic | RTL | 0 | 0 | | |
| Unknown outputs after reset | logic | RTL | 0 | 0 | | |
| Routing violations and slack of the sequencer | flow | routed | 0, and at least 0 ns | not measured (flow failed) | | |
| Residual of the asymmetric pulse | pulse_asym | extracted channel | at most 1% | 0.596% | slow_cold | 0.545 to 0.596 |
| Compliance flag, specification's pulse and asymmetric pulse | pulse, pulse_asym | extracted channel | 0 | 0 | every corner | |
| Compliance flag, cathodic phase into 10 nF | compliance_run | extracted channel | 1 | 1 | every corner | |
| Headroom at which comp_hit rises, above the compliance | core | extracted channel | 0 to 0.15 V | 6.8 mV | tt | 6.8 to 13.4 mV |
| Settling after a code change between phases | wake | extracted leaves | at most 5 us | 0.69 us | fast_hot | 0.51 to 0.69 |
| Model against transistors, asymmetric pulse's residual | model | model, extracted channel | at most 0.1% of 12.6 nC | 0.011% | fast_hot | 0.0011 to 0.011 |

The rows of code 0, full scale over samples, bias start-up, power-up, the level shifter, the
model over mismatch and the last six rows are the project's own: code 0 stays between 0.5 and
1.5 uA in every sample, so the return sink never starves M1 and code 1 is within 0.4 LSB; full
scale holds its 3% in every sample, not only at the corners; the bias and the power-up have
figures; the level shifter flips with margin at the crossing where it is weakest; and the pulse
modes and the compliance flag have rows at every corner. The logic standby figure includes the
bench's fifteen sg13g2_buf_2 control buffers. The stability and wake benches wire the leaves
themselves, so they simulate each leaf's extraction and load the wires between the leaves with
capacitors taken from stim_core's and stim_channel's extractions (`benches/core_wires.sp`).
Full scale over the 30 samples has a mean of 251.56 uA and a standard deviation of 1.95 uA
(0.775%), against 1.62 uA in the resizing's own run before the redesigned vddl monitor moved every
sample's mismatch draws. The 2% row holds with 0.03 uA to spare at sample 15, and the 0.75% target
is open (`signoff/pending`). The flag's headroom above the compliance is small (6.8 mV at tt),
because the M4 gate
climbs most of its range within the last 50 mV of headroom.

Each drawn cell also has a configuration of kind analog, which runs the kit's DRC deck, LVS and
extraction, and one row on that cell alone with bench stand-ins for the blocks around it. Every one
had zero DRC errors and an LVS match in the same run, and stim_channel's LEF abstract passed the
lef check. All ended SIGNOFF PASS.

| Cell | Area | Row | Limit | Worst | Where | Range |
|---|---|---|---|---|---|---|
| output_mirror | 9408 um2 | node A, 31.5 uA in | at least 0.12 V | 0.148 V | slow_cold | 0.148 to 0.171 |
| boost_amp | 8125 um2 | supply current | at most 16 uA | 12.96 uA | fast_hot | 12.93 to 12.96 |
| h_bridge | 7243 um2 | top plus bottom switch at 252 uA | at most 76 mV | 57.6 mV | slow_hot | 37.2 to 57.6 |
| stim_core | 37809 um2 | compliance | at most 0.40 V (stretch 0.30) | 0.260 V | slow_hot | 0.211 to 0.260 |
| stim_core | | Rout, 0.6 to 1.5 V | at least 10 MOhm (stretch 50) | 66.5 MOhm | slow_hot | 66.5 to 214.6 |
| stim_core | | wake to 1% | at most 5 us | 1.71 us | slow_cold | 1.44 to 1.71 |
| compliance_monitor | 1819 um2 | supply current enabled | at most 1 uA | 0.40 uA | fast_hot | 0.10 to 0.40 |
| compliance_monitor | | comp_hit delay | at most 1000 ns | 347 ns | slow_cold | 143 to 347 |
| current_dac | 17337 um2 | mid-scale step error, 30 samples | at most 0.5 LSB | 0.107 LSB | tt, sample 8 | 0.002 to 0.107 |
| bias_splitter | 8021 um2 | DAC copy current | 0.985 to 1.015 uA | 0.9950 uA | slow_cold | 0.9950 to 0.9954 |
| vddl_monitor | 7976 um2 | trip point of ok | 0.70 to 0.98 V | 0.740 V | slow_hot | 0.740 to 0.821 |
| vddl_monitor | | return of ok, 2 ms ramp | at most 0.98 V | 0.891 V | slow_cold | 0.816 to 0.891 |
| stim_channel | 109935 um2 | compliance | at most 0.40 V | 0.259 V | slow_hot | 0.211 to 0.259 |
| stim_channel | | Rout, 0.6 to 1.5 V | at least 10 MOhm | 67.4 MOhm | slow_hot | 67.4 to 217.0 |
| stim_channel | | phase charge, tt | 12.222 to 12.978 nC | 12.593 nC | tt | |

Six planted faults are caught in that run (the four of signoff/gorvane.toml among them): the boost amplifier's inputs swapped in stim_core
(schematic and layout script together) fail pulse_typical, the A and B sense wires swapped in the
layout script fail stim_core's LVS, the bias splitter's DAC copy drawn 36 um long instead of 40.2 um
fails pulse_typical (the model reads the raised DAC unit from the same splitter and still agrees,
so the agreement row cannot catch it), a DAC unit wired to the wrong group fails current_dac's
LVS, and a gap one cycle short and a charge check that compares the wrong widths in the
sequencer each fail the logic testbench.

The model's phase charges are compared with the whole channel on transistors at each corner. Its
parameters come from the model bench's own block runs at that corner (DAC groups, mirror gain and
offset from three codes, the full-scale output curve, the shorting path and a .noise run whose
figures are labelled estimates). `make long-train` runs 10,000 pulses at codes 63 and 32 from the
tt parameters. The sequencer's figures come from `flow/run.sh`, which runs the kit's stock
OpenROAD flow to detailed routing at the slow and fast corners with a 5% derate (2,421 cells,
27,387 um2 of cells on a 51,710 um2 core). The datasheet, `doc/datasheet.md`, gives every figure
with its source and run, with plots of the transfer curve and INL, the output current against
headroom, the pulse, the long-train drift and the core layout.

![Pulse bench at tt](doc/pulse_tt.png)

The plot is from `make pulse` (pulse bench, tt, extracted channel, circuits and layout of d8ac119).
The bypass wakes before each phase show as short spikes on the load current, and the floating elec_r rises above vdda during the gap.
Both are small against the residual-charge limit.

The corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C), slow_hot (ss, 3.0 V, 85 C) and
fast_hot (ff, 3.6 V, 85 C), with vddl at 1.2, 1.08, 1.08 and 1.32 V. Rows that are not met, and
parts that are not built yet, are listed in `signoff/pending`.

The recorded runs outside CI (crossings, fast and slow losses of vddl, a long pulse, a short gap,
the long-phase limits, device stress and the vddl monitor's power-up) are make targets on `runs/recorded.toml`; their figures are in
`doc/design_notes.md`. A pulse must keep Q1/C - I2 R at or below 0.19 to 0.26 V, depending on the
second phase's current (the datasheet's table), where Q1 is the first phase's charge, I2 the
second phase's current, C the double layer and R the access resistance, besides the limit of
134 nC a phase (532 us at 252 uA) that the 0.40 V compliance limit sets at full scale and 3.0 V.

## Running

Set-up on a machine with the tools below:

```
python3 -m pip install -r requirements.txt
```

The main job, a full-scale pulse (code 63, 50/10/50 us, then shorting) at the typical corner,
with a plot of the electrode current and voltage in `doc/pulse_tt.png`:

```
make pulse
```

The tests (measurement tests, then the layout and its rule check, then every configuration in
`signoff/`, the configurations side by side, each printing its report when it ends):

```
make test
```

Other targets: `make layout` draws every cell into `build/gds` and the channel's abstract into
`build/lef`, `make rules` measures LU.b, M1.e and Mn.e on those cells (below), `make layout-plot`
renders `doc/stim_core_layout.png` and `doc/stim_channel_layout.png`, `make datasheet-plots` renders `doc/transfer_tt.png` and
`doc/headroom_tt_slow_hot.png`, `make long-train` runs the model's long train and renders
`doc/long_train_tt.png`, `make model-spread` prints the model's spread over the mismatch samples
beside the transfer bench's from a sign-off run, and `make recorded` runs the long recorded runs
(`make crossings`, `vddl-loss`, `vddl-slow-loss`, `monitor-powerup`, `long-pulse`, `short-gap`,
`long-phase`, `long-phase-asym`, `transfer-reference`, `stress`).

## Tools

The project needs `signoff`, the sign-off command of this machine, which judges every row of
`signoff/gorvane.limits.toml` over the corners, and the drawn cells' DRC, LVS and extraction.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

signoff's DRC runs the kit's KLayout deck, which reads two layout rules more loosely than the
kit's layout rules write them: the latch-up tie distance (LU.b) and the space beside wide metal
lines (M1.e, Mn.e). It passes layouts that break them. `make rules` (`gorvane/rule_check.py`,
run by `make test`) measures those two rules as written on every drawn cell and fails on any
finding, which it names CELL:drc:CELL/RULE. `doc/layout_notes.md` (Checks) says what it measures.

It also needs ngspice 45 with d_cosim and Icarus Verilog 13 (the pulse bench runs the sequencer
RTL inside ngspice, and the logic bench runs its testbench in Icarus), Magic with the kit's device
generators, Netgen and KLayout (for DRC, LVS and the layout plot), OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME` (the flow bench), the IHP SG13G2 kit under `$PDK_ROOT`, and
Python 3.11 with numpy, scipy, spicelib, matplotlib, pytest and cocotb. ngspice raw files are read
with spicelib's `RawRead`. The flow's own `make lvs` fails as installed, so `flow/run.sh` stops
after routing.

## Blocks

| Cell | Contents | Standby | Drawn |
|---|---|---|---|
| bias_splitter | cascoded NMOS input diode for the 1 uA reference, cascoded sinks of 1, 2 and 2 uA | input opened, gate lines at their off rails | yes |
| dac_unit | 0.5 uA PMOS source (1/10 um) with its cascode | | yes, as a subcell |
| current_dac | 63 units in binary groups and 2 reference units in a common-centroid array inside a ring of 40 dummies, each group steered to node A or to a dump load | gate line at vdda | yes |
| output_mirror | M1 and eight M2 units (10/6 um, triode), M3, M4, Ib of 2 uA, replica bias, return sink of 1.89 uA from 4/10 um units | gate node, M4 gate, nodes A and B and the output low | yes |
| boost_amp | folded cascode with a 60/1.6 um PMOS pair, 1.5 pF MIM to ground at its output | tail and folding currents cut, output low | yes |
| level_shifter | cross-coupled 1.2 V to 3.3 V shifter with buffered complementary outputs | forced off while vddl is missing | yes, as a subcell |
| vddl_monitor | 0.3/45 um HV NMOS gated by vddl, a weak copy of a shifter's pull-down, against 10 to 24 nA mirrored from an always-on reference chain | | yes |
| h_bridge | 60/0.4 um PMOS top switches, 20/0.45 um bottom and 16/0.45 um shorting NMOS switches, drivers and shifters | every switch off | yes |
| compliance_monitor | 0.3/2 um PMOS on the M4 gate against a 0.3/20 um current limit, comp_hit from an inverter on vddl | sensing path open, comp_hit low | yes |
| stim_core | output_mirror, boost_amp, compliance_monitor and h_bridge; fb and gate are joined here | | yes |
| stim_channel | vddl_monitor, bias_splitter, current_dac and stim_core, with M5 supply rings and every pin on M4 at the bottom edge | | yes, with a LEF abstract |

Every enable and switch control enters a block at vddl levels and is level-shifted inside it.
The sequencer's state table (STANDBY, IDLE with the electrodes shorted, 32 BIAS cycles, a 5-cycle
bypass wake before each phase, GAP, DEAD and SHORT) is in `rtl/stim_sequencer.sv`. Cathodic current
is drawn out of elec_w.

The whole channel is drawn, one Magic Tcl script a cell under `layout/` with the drawing helpers
in `layout/helpers.tcl`, and `make layout` writes every cell's GDS into `build/gds` and the
channel's LEF abstract into `build/lef`. `doc/layout_notes.md` describes each cell's matching,
with the hand-worked resistance of the star and sense wires and the DAC array's gradient errors.
The datasheet gives the channel's size and its pins.

![stim_channel layout](doc/stim_channel_layout.png)

The block testbenches in `benches/blocks` are not part of the sign-off, except the level shifter's
(row shifter_flip). `make crossings` runs each of them, and the wake bench, once at each crossing
of the ranges.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a block, and the two levels above (stim_core, stim_channel) |
| layout | one Magic Tcl script a drawn cell, the shared drawing helpers and the driver that writes the GDS and the channel's abstract |
| rtl | stim_sequencer.sv |
| flow | the stock OpenROAD flow's configuration, constraints and timing script for the sequencer |
| benches | sign-off decks, benches/model with the model bench's decks, benches/logic with the sequencer's cocotb testbench and reset test, benches/cells with the drawn cells' own decks, benches/blocks with each block's testbench, benches/runs with the generator of the recorded pulse runs |
| gorvane | measurement code run after the benches, the model and its bench, and the plots (Python) |
| signoff | configurations, locked limits, open items; signoff/common holds the corners, ngspice options and channel blocks (with the drawn cells' layouts) that several configurations share |
| runs | the configuration of the recorded runs, kept out of `signoff/` so that CI does not run it |
| tests | pytest tests; tests/cases holds inputs written by the project, tests/faults the planted faults |
| doc | datasheet, design review record, design notes, layout notes |

## Run times

The CI run above (d8ac119) took 74 minutes on 8 cores, from 01:30 to 02:44, against the
30-minute aim, which was not met. It is not a clean measure: for about 50 of those minutes the
recorded runs of the vddl monitor's power-up, the slow loss of vddl and the stress runs took two to
three more cores beside it, and the flow, which takes about 500 s, failed after a few seconds.
The earlier run at bce005f took 64 minutes, and the core bench of an earlier commit ran about 2.4
times slower on this machine than in its own CI run, so most of the time is the machine's speed.
Two changes in this commit shorten the run: the configurations now run side by side, so the cell
runs fill the cores that the channel's last benches leave idle, and the pulse, pulse_asym,
compliance_run, supply, powerup and stability decks and the model's phase decks use KLU, which
took about a tenth off each (design notes, solver options). The spec check of signoff/gorvane.toml
took 4,108 s and its four planted faults 288 s in that run.

The whole channel drawn did not slow the channel benches: its extraction adds 4.3 pF of wiring
to a channel whose devices already carry far more.

The transfer bench still dominates. It was a DC sweep whose 64 operating points each needed gmin
stepping (6,978 s for the 34 runs in the first cut's CI run); it is now one transient through the
codes in Gray order, which takes 70% of that time. Half was the aim. Nearly all of a run is device
evaluation at the 63 code edges, where each level shifter flips (about 7,700 time points and
29,000 iterations at tt), so neither the edge time nor the maximum step shortens it.
