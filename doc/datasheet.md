# Gorvane datasheet

Gorvane is one channel of a biphasic constant-current neural stimulator on IHP SG13G2. It sinks
up to 252 uA in 64 steps of 4 uA, steers that current through the electrode pair in either
direction with an H-bridge, and shorts the electrodes after each pulse.

A 6-bit binary-weighted PMOS current DAC delivers one eighth of the output (0.5 uA a unit) into
node A of a 1:8 NMOS output mirror. The mirror pair runs in triode, so the sink needs little
headroom. A folded-cascode boost amplifier holds the drain of the output device at the voltage
of node A by driving the gate of the output cascode, which keeps the 1:8 ratio at low headroom
and raises the output resistance. A cascoded bias splitter fed by a 1 uA reference biases every
block. Every control enters at 1.2 V logic levels and is level-shifted to the 3.3 V analog
supply, and a monitor forces every level shifter off while the logic supply is missing. A
SystemVerilog sequencer clocked at 1 MHz times the phases and wakes the DAC and mirror before
each one. It runs either phase order, a second phase of its own amplitude and width, triphasic
pulses and trains, and refuses any program whose phases would leave net charge. A compliance
monitor on the output cascode's gate tells the sequencer when a phase ran out of headroom, and
the sequencer reports it as a flag.

Every block is drawn, and the channel (stim_channel) is delivered as a macro with a LEF
abstract.

## Pins

| stim_channel pin | Direction | Level | Function |
|---|---|---|---|
| vdda, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddl | supply | 1.08 to 1.32 V | logic supply, level shifter inputs |
| iref | in | | 1 uA into the pin from a source of finite compliance, since the pin carries nothing while the bias splitter is disabled |
| bias_en | in | vddl | enables the bias splitter and the DAC's reference and gate line |
| mirror_en | in | vddl | enables the output mirror and the boost amplifier |
| bridge_en | in | vddl | enables the H-bridge drivers |
| code0 to code5 | in | vddl | DAC bits with code0 the least significant, code 63 giving 252 uA |
| top_w, top_r, bot_w, bot_r | in | vddl | bridge switches, active high |
| short_w, short_r | in | vddl | electrode shorting switches to vss, active high |
| elec_w, elec_r | inout | | working and return electrodes |
| comp_hit | out | vddl | high while the sink has lost its headroom (output cascode gate near its upper limit), low while mirror_en is low |

| stim_sequencer port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 1 MHz clock |
| rst_n | in | 1 | asynchronous reset, active low, turns every output off |
| chan_en | in | 1 | low holds STANDBY, high allows IDLE |
| trigger | in | 1 | starts one pulse or train from IDLE |
| code | in | 6 | amplitude of the first phase (and of a third) |
| cath_cycles | in | 10 | width of the first phase (and of a third) in clock cycles |
| gap_cycles | in | 10 | gap between phases, the wake included |
| anod_cycles | in | 10 | width of the second phase |
| short_cycles | in | 10 | shorting after the last phase |
| anodic_first | in | 1 | the first phase drives current into elec_w (top_w with bot_r) |
| code_b | in | 6 | amplitude of the second phase |
| triphasic | in | 1 | a third phase, equal to the first, follows the second after another gap |
| alternate | in | 1 | in a train, each pulse reverses the phase order of the one before |
| pulse_count | in | 8 | pulses in a train; 0 and 1 both give one pulse |
| period_cycles | in | 16 | start-to-start period of a train, counted from each BIAS start |
| comp_hit | in | 1 | the channel's comp_hit pin, asynchronous |
| bias_en, mirror_en, bridge_en | out | 1 each | block enables, to the channel pins of the same name |
| top_w, top_r, bot_w, bot_r, short_w, short_r | out | 1 each | bridge and shorting switches |
| dac_code | out | 6 | the code of the coming or running phase during its wake and the phase, zero otherwise |
| busy | out | 1 | high from an accepted trigger until the last pulse's shorting ends |
| param_error | out | 2 | why the last trigger was refused (0 accepted), held until the next trigger |
| compliance_flag | out | 1 | comp_hit was seen inside a phase since the last accepted trigger |

The names of the widths are those of the specification's pulse, whose first phase is cathodic.
With anodic_first the first phase, of code and cath_cycles, is anodic.

Cathodic current is drawn out of elec_w.

## Absolute maximum ratings

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Analog supply vdda | | 3.6 | V |
| Logic supply vddl | | 1.32 | V |
| Electrode above vdda at the start of the second phase, Q1/C - I2 R | | 0.19 to 0.26, by I2 (see Phase limits) | V |
| Temperature | 0 | 85 | C |

These are the limits to which the channel was simulated, not limits found by stressing it, and
nothing beyond them was simulated. The figures below come from the stress runs on the drawn
channel (`make stress` on the circuits and layout of d8ac119, every block from stim_channel's
extraction): the pulse, power-up and vddl-loss benches at fast_hot and the pulse at slow_cold with
vdda at 3.6 V. Within these limits the channel goes past the kit's own figures for the hv MOS,
which the kit's process specification rates for at most 3.3 V from gate to source at 27 C, at
gate lengths of at least 0.6 um (NMOS) and 0.5 um (PMOS), with drain breakdown above 5.3 V:
- Every gate that swings rail to rail sees vdda from gate to source, so above 3.3 V of vdda the
  channel runs beyond the kit's gate rating. 349 of the 712 hv devices saw 3.60 V for as long as
  their state held, up to the whole 160 us run. They are the level shifters' outputs and loads,
  the bridge switches and their drivers, the enable and pull-down switches, the DAC's steering and
  dump switches and the inverters of the vddl and compliance monitors.
- 266 of the 712 hv devices are shorter than the rated length (192 NMOS at 0.45 um and 74 PMOS
  at 0.4 um, in the level shifters, the bridge and the mirror's and amplifier's enable switches),
  and 181 of them are among the gates that see 3.60 V. None of them conducts steadily (more than
  1 uA for more than 10 us) with more than 1.5 V from drain to source.
- Drain to source, the runs held at most 3.93 V (a bridge PMOS), and 4.44 V for about 90 ns
  across the DAC's unit sources at the bias enable at slow_cold with vdda 3.6 V, both under the
  5.3 V breakdown. The vddl monitor's chain held at most 1.99 V. Its inner nodes, which fell to
  -8.1 V in the power-up of the earlier monitor, each carry a gate capacitor to vdda and stay
  within 0.4 mV of ground (`make monitor-powerup`, four corners).
- Bare solver peaks shorter than 50 ns reached 4.58 V from gate to source and 11.71 V from drain
  to source, at bias and phase edges taken in steps of 0.1 ns. They are kept apart from the
  figures above and are not ratings.
- No node other than the DAC's unit nodes passes a rail by more than 0.7 V for more than
  50 ns, apart from the logic nodes at vddl while vdda is still down (vddl first) and some
  floating M3 pieces of the DAC array, which reach no device.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Analog supply vdda | 3.0 | 3.3 | 3.6 | V |
| Logic supply vddl | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 85 | C |
| Reference current into iref | | 1 | | uA |
| Sequencer clock | | 1 | | MHz |

The load is the bench model of an electrode, 5 kOhm of access resistance in series with a 100 nF
double layer. At full scale it drops 1.26 V across the resistor and charges the double layer by
0.126 V in a 50 us phase.

The figures below were simulated at four corners.

| Corner | MOS | Resistors, capacitors, HBT | vdda | vddl | Temperature |
|---|---|---|---|---|---|
| tt | tt | typical | 3.3 V | 1.2 V | 27 C |
| slow_cold | ss | wcs | 3.0 V | 1.08 V | 0 C |
| slow_hot | ss | wcs | 3.0 V | 1.08 V | 85 C |
| fast_hot | ff | bcs | 3.6 V | 1.32 V | 85 C |

## Electrical characteristics

Every figure in this table is from the clean-clone CI run at bce005f of 2026-12-23 at 18:37, on
the drawn channel, except the rows marked ef39d34 or d8ac119 (see below). Minimum and maximum are
taken over the four corners and typical is the tt corner, unless the run is 30 fixed-seed
mismatch samples at tt, where minimum and maximum span the samples and typical is tt without
mismatch.

| Netlist | Meaning |
|---|---|
| extracted channel | the whole channel from stim_channel's flat extraction (capacitance only) |
| extracted leaves, rest schematic | the bench wires the drawn leaves from their extractions, and loads the wires between them with capacitors from stim_core's and stim_channel's extractions (`benches/core_wires.sp`) |
| schematic | the block's schematic alone |

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Bench | Netlist | Run |
|---|---|---|---|---|---|---|---|---|---|
| Full-scale current | code 63, 1.0 V headroom | 253.05 | 253.19 | 253.36 | uA | 244.44 to 259.56 | transfer | extracted channel | 4 corners |
| Full-scale current | as above, ef39d34 | 248.34 | 251.88 | 255.52 | uA | 244.44 to 259.56, and 246.96 to 257.04 | transfer | extracted channel | 30 samples |
| LSB, endpoint | (I63 - I0) / 63 | 4.002 | 4.004 | 4.007 | uA | | transfer | extracted channel | 4 corners |
| Output at code 0 | 1.0 V headroom | 0.887 | 0.940 | 0.978 | uA | | transfer | extracted channel | 4 corners |
| Output at code 0 | as above, ef39d34 | 0.618 | 0.937 | 1.161 | uA | 0.5 to 1.5 | transfer | extracted channel | 30 samples |
| Endpoint INL | magnitude, worst code | 0.0038 | 0.0054 | 0.0086 | LSB | | transfer | extracted channel | 4 corners |
| Endpoint INL | as above, ef39d34 | 0.021 | 0.0076 | 0.122 | LSB | at most 0.6 | transfer | extracted channel | 30 samples |
| DNL | magnitude, worst step | 0.0046 | 0.0050 | 0.0056 | LSB | | transfer | extracted channel | 4 corners |
| DNL | as above, ef39d34 | 0.015 | 0.0082 | 0.118 | LSB | | transfer | extracted channel | 30 samples |
| Compliance | code 63, headroom at a 1% drop from the current at 1.0 V | 0.208 | 0.208 | 0.257 | V | at most 0.40 (stretch 0.30) | core | extracted channel | 4 corners |
| Output resistance | code 63, least over 0.6 to 1.5 V headroom | 67.4 | | 217.0 | MOhm | at least 10 (stretch 50) | core | extracted channel | 4 corners, d8ac119 |
| Phase charge | code 63, 50/10/50 us, each phase | 12.649 | 12.657 | 12.667 | nC | 12.222 to 12.978 | pulse | extracted channel | 4 corners |
| Residual charge before shorting | as above, share of 12.6 nC | 0.0068 | 0.0071 | 0.0094 | % | at most 1 | pulse | extracted channel | 4 corners |
| Overhead current | code 63, vdda current less the load current |  | 54.77 |  | uA | at most 80 (tt) | supply | extracted channel | 4 corners |
| Analog standby current | STANDBY, vddl present or at 0 V | 15.5 | | 59.4 | nA | at most 200 | supply | extracted channel | 4 corners, d8ac119 |
| Logic standby current | STANDBY, with the bench's 15 control buffers | 0.28 | 3.1 | 186 | nA | reported | supply | extracted channel | 4 corners |
| Phase margin | least over the boost and input loops, codes 1, 8, 32 and 63, headroom 0.6 and 1.5 V | 67.1 | 67.8 | | deg | at least 45 | stability | extracted leaves, rest schematic | 4 corners |
| Wake to 1% | bias up, DAC and mirror enabled on the bypass path | 4.08 | | 4.41 | us | at most 5 | wake | extracted leaves, rest schematic | 4 corners, d8ac119 |
| Bias start-up to 1% | bias_en to the DAC gate line settled | 6.73 | 6.96 | 8.00 | us | at most 30 | wake | extracted leaves, rest schematic | 4 corners |
| Charge through the load at power-up | either supply first, controls held in reset | 0.0060 | 0.0068 | 0.0070 | pC | at most 12.6 | powerup | extracted channel | 4 corners |
| Level shifter input margin | below vddl, ss at 0 C, vdda 3.6 V, vddl 1.08 V | 0.344 | | | V | at least 0.2 | shifter | schematic | slow_cold at 3.6 V |

The rows marked ef39d34 are from `signoff sim signoff/gorvane.toml transfer --corner tt -j 3` at
that commit, on the extracted channel, after the splitter's diode and DAC copy and the sink's
triode units were resized for the full-scale spread. Over its 30 samples full scale has a mean
of 251.46 uA and a standard deviation of 1.62 uA (0.64%), and the worst sample (18, at 248.34
uA) is 3.66 uA from 252 uA. The specification's 3% window lies 4.3 standard deviations below
the mean and 5.0 above it. The rows that name no commit, full scale at the corners among them,
are from the channel before the resizing, whose nominal full scale at tt was 253.19 uA. The same
run gives 251.88 uA at tt without mismatch.

The rows marked d8ac119 are from the clean-clone CI run at that commit (2026-12-24 from 01:30),
whose circuits and layout are those of the channel as it stands. Only their range over the four
corners was recorded from that run, over both vddl states for the standby current, so they have
no typical figure.

The same run, with the redesigned vddl monitor in, drew every sample anew and gave full scale a
mean of 251.56 uA and a standard deviation of 1.95 uA (0.775%) over the 30 samples, with the worst
sample (15) at 246.99 uA, 0.03 uA inside the 2% row. The standard deviation is above the 0.75% (1.9
uA) that puts the 3% window four standard deviations out, and that row stands open. The budget in
the design notes predicts 0.72% from the kit's figures, so the margin found at ef39d34 came partly
from its draws. The same run gave 251.74 to 251.98 uA at the four corners without mismatch, INL at
most 0.195 LSB and code 0 from 0.631 to 1.333 uA over the samples.

The limits on the code-0 current, on the full-scale current over samples, on the bias start-up,
on the power-up charge and on the level shifter margin are the project's own, and the others are
the specification's. The INL, DNL and code-0 rows at the corners and the LSB row are figures that
the transfer bench prints beside its judged rows, and the LSB is worked from the full-scale and
code-0 currents. The supply bench runs at every corner, although its overhead row binds only at
tt. The phase margins of all 64 cases lie between 67.0 and 89.0 deg.

Each drawn cell also has a row of its own, run in the cell's configuration on its extraction
with bench stand-ins for the blocks around it, in the same CI run. The vddl_monitor rows are from
the cell's own run after the monitor's redesign (`signoff run signoff/vddl_monitor.toml`).

| Cell | Parameter | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| output_mirror | node A, 31.5 uA in | 0.146 | 0.150 | 0.168 | V | at least 0.12 |
| boost_amp | supply current | 12.93 | 12.95 | 12.96 | uA | at most 16 |
| h_bridge | top plus bottom switch drop at 252 uA | 37.2 | 39.1 | 57.6 | mV | at most 76 |
| current_dac | mid-scale step error (bit 5 against bits 0 to 4), 30 samples | 0.002 | | 0.107 | LSB | at most 0.5 |
| bias_splitter | DAC copy current | 1.0000 | 1.0003 | 1.0007 | uA | 0.985 to 1.015 |
| vddl_monitor | vddl at which ok falls, 200 us ramp | 0.740 | 0.818 | 0.821 | V | 0.70 to 0.98 |
| vddl_monitor | vddl at which ok rises again, 2 ms ramp | 0.816 | 0.887 | 0.891 | V | at most 0.98 |
| compliance_monitor | supply current enabled | 0.10 | | 0.40 | uA | at most 1 |
| compliance_monitor | comp_hit delay after the M4 gate crosses the threshold | 143 | | 347 | ns | at most 1,000 |

![Transfer bench at tt](transfer_tt.png)

Transfer bench at 1.0 V headroom, tt, extracted channel, from `make datasheet-plots` on the circuits
and layout of d8ac119.

![Output current against headroom at tt and slow_hot](headroom_tt_slow_hot.png)

Core bench at code 63, tt and slow_hot, extracted channel, from `make datasheet-plots` on the
circuits and layout of d8ac119, with the 1% compliance point marked.

The transfer curve was not simulated over mismatch at corners other than tt, and compliance and
output resistance were simulated at full scale only.

## Layout

The whole channel is drawn with the kit's device generators, one Magic Tcl script a cell under
`layout/`, and is delivered as a macro with a LEF abstract. Every drawn cell passes the kit's DRC
deck with zero errors and matches its schematic in LVS, each in its own configuration, and the
channel's abstract passes signoff's lef check. The level shifter has no configuration of its own
and is checked inside the cells that place it.

| Cell | Size | Area | Matching |
|---|---|---|---|
| level_shifter | 16.8 x 11.0 um | 185 um2 | |
| h_bridge | 124.0 x 58.4 um | 7,243 um2 | each switch in its own guard ring |
| output_mirror | 140.0 x 67.2 um | 9,408 um2 | M1 and eight M2 units in a 3 x 3 common centroid inside dummies, B sensed at the M2 drains |
| boost_amp | 130.0 x 62.5 um | 8,125 um2 | input pair in an ABBA row with end dummies |
| stim_core | 283.0 x 133.6 um | 37,809 um2 | A and B sense wires, one vss star point; the compliance monitor in free space under the amplifier |
| current_dac | 125.3 x 138.4 um | 17,337 um2 | 65 units in a common centroid, reference pair at the centre, ring of 40 dummies |
| bias_splitter | 61.7 x 130.0 um | 8,021 um2 | diode and DAC copy interdigitated, D C C D D C C D, with the other copies around them |
| vddl_monitor | 108.0 x 73.9 um | 7,976 um2 | |
| compliance_monitor | 43.0 x 42.3 um | 1,819 um2 | |
| stim_channel | 358.9 x 306.3 um | 109,935 um2 | |

stim_channel places stim_core along the bottom and the DAC above it, with the DAC output
straight over node A. That wire is 13 um of M4 between two vss shields and carries no other
net, so no bridge control runs beside it. The bias splitter and the vddl monitor sit to the right
of the DAC. vss and vdda are two 4 um rings of M5 around the channel, vss outside. Every pin is
a Metal4 rectangle on the bottom edge, so the signals pass under both rings. `doc/layout_notes.md`
describes each cell's placement and gives the resistance of the shared and sensing wires.

| Pin | Metal | Centre from the left edge | Width | Note |
|---|---|---|---|---|
| elec_w | Metal4 | 11.8 um | 1.2 um | 252 uA |
| elec_r | Metal4 | 13.9 um | 1.2 um | 252 uA |
| short_r | Metal4 | 15.7 um | 0.4 um | |
| bot_r | Metal4 | 16.7 um | 0.4 um | |
| top_r | Metal4 | 17.7 um | 0.4 um | |
| short_w | Metal4 | 18.7 um | 0.4 um | |
| bot_w | Metal4 | 19.7 um | 0.4 um | |
| top_w | Metal4 | 20.7 um | 0.4 um | |
| bridge_en | Metal4 | 21.7 um | 0.4 um | |
| mirror_en | Metal4 | 22.7 um | 0.4 um | |
| vddl | Metal4 | 23.7 um | 0.4 um | |
| iref | Metal4 | 28.7 um | 0.4 um | |
| bias_en | Metal4 | 29.7 um | 0.4 um | |
| code5 to code0 | Metal4 | 30.7 to 35.7 um, 1 um apart | 0.4 um | |
| vss | Metal4 | 69.8 um | 3.0 um | joins the outer M5 ring |
| vdda | Metal4 | 74.8 um | 3.0 um | joins the inner M5 ring |
| comp_hit | Metal4 | 214.3 um | 0.4 um | |

Each pin runs from the bottom edge 0.6 um into the cell (vss 4 um and vdda 9 um, under their
rings). The abstract is written by `make layout` into `build/lef/stim_channel.lef`, with every
pin as drawn and every other shape an obstruction.

![stim_channel layout](stim_channel_layout.png)

The drawn channel from `layout/stim_channel.tcl`, rendered by `make layout-plot`.

## Pulse timing

A trigger in IDLE captures the code and the four widths and starts the sequence below. Widths
are in cycles of the 1 MHz clock.

| State | Cycles | Switches closed | Sink (DAC bits, mirror, amplifier) | Bias and DAC gate line |
|---|---|---|---|---|
| STANDBY | while chan_en is low | none, electrodes float | off | off |
| IDLE | until a trigger | short_w, short_r | off | off |
| BIAS | 32 | none | off | on |
| WAKE_C | 5 | top_w, bot_w (bypass) | on | on |
| CATHODIC | cath_cycles | top_r, bot_w | on | on |
| GAP | gap_cycles less 5 | none | off | on |
| WAKE_A | 5 | top_r, bot_r (bypass) | on | on |
| ANODIC | anod_cycles | top_w, bot_r | on | on |
| DEAD | 1 | none | off | off |
| SHORT | short_cycles | short_w, short_r | off | off |

After SHORT the sequencer returns to IDLE, which keeps the electrodes shorted until the next
trigger. bridge_en is high in every state but STANDBY, and busy is high in every state but
STANDBY and IDLE. Outputs are registered, so every control changes on a clock edge.

In a wake the sink current flows from vdda through the top and bottom switch of the electrode
that the coming phase sinks from, so no charge passes through the load while the mirror settles.
The phase then starts by moving only the top switch. The 32 BIAS cycles separate shorting from
the first top switch, and the DEAD cycle separates the last phase from shorting. No top switch is
ever closed with the shorting switch of the same electrode.

Special cases:
- A gap of fewer than 5 cycles is spent wholly in WAKE_A, with the sink awake and the bypass
  closed, because the sink must never be awake with the bridge open.
- A width of zero skips its state.
- Code 0 runs the timing with the bridge switches open and the sink asleep.
- A trigger while busy is ignored.
- A gap of zero leaves out WAKE_A as well, so the anodic phase follows the cathodic on the next
  clock edge with the sink awake, and the top and bottom switches move together on that edge.
- Reset puts the sequencer in STANDBY at once.

![Pulse bench at tt](pulse_tt.png)

Pulse bench at code 63, 50/10/50 us, tt, extracted channel, from `make pulse` on the circuits and
layout of d8ac119. The whole channel runs with the sequencer RTL in co-simulation.

## Pulse modes

Each phase is a code on the DAC and a pair of bridge switches, so the modes need nothing new in
the analog channel. The first phase has amplitude code and width cath_cycles, the second code_b
and anod_cycles, and a triphasic pulse repeats the first phase after a second gap. A phase that
sinks from elec_w (cathodic) closes top_r and bot_w after a wake on top_w and bot_w, and a phase
that sinks from elec_r (anodic) closes top_w and bot_r after a wake on top_r and bot_r. Every
wake loads the coming phase's code, so the mirror settles at the new current on the bypass
before the phase starts by moving its top switch. The states are those of the pulse timing
above, with a wake and a gap before each later phase.

| Shape | BIAS | Wake 1 | Phase 1 | Gap 1 | Wake 2 | Phase 2 | Gap 2 | Wake 3 | Phase 3 | DEAD | SHORT | Cycles |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| code 63, 50/10/50, 20 of shorting | 32 | 5 | 50 | 5 | 5 | 50 | | | | 1 | 20 | 168 |
| anodic first, 63 x 50, gap 10, 25 x 126 | 32 | 5 | 50 | 5 | 5 | 126 | | | | 1 | 20 | 244 |
| triphasic, code 63, 25/10/50 | 32 | 5 | 25 | 5 | 5 | 50 | 5 | 5 | 25 | 1 | 20 | 178 |
| gap of 3 | 32 | 5 | 50 | | 3 | 50 | | | | 1 | 20 | 161 |
| gap of 0 | 32 | 5 | 50 | | | 50 | | | | 1 | 20 | 158 |

A trigger is refused when the program would leave net charge or could not be delivered as
asked. The rules are checked on the inputs at the trigger, and param_error gives the first that
applies. A refused trigger leaves every output as in IDLE (electrodes shorted, busy low), and
param_error holds its value until the next trigger.

| param_error | Refused when | Reason |
|---|---|---|
| 1 | code x cath_cycles differs from code_b x anod_cycles (twice the first for a triphasic pulse) | a stimulator must never be the source of net charge |
| 2 | the widths differ by more than 84 cycles (the second phase against the sum of the other two for a triphasic pulse) | every phase carries the keep-alive of up to 1.5 uA beside its code, so 84 us of difference is 1% of 12.6 nC |
| 2 | code and code_b differ and the gap is under 5 cycles | the sink would enter the second phase unsettled at the new code |
| 3 | a train (pulse_count of 2 or more) has period_cycles shorter than its pulse, from the first BIAS cycle to the last SHORT cycle | the pulses would overlap |

A train runs pulse_count pulses, each started period_cycles after the previous pulse's first
BIAS cycle. Between pulses the channel rests as in IDLE, shorted with the bias and sink off,
while busy stays high. With alternate, each pulse reverses the phase order of the one before, so
the keep-alive's residual of a pulse with unequal widths cancels over pairs of pulses. A trigger
while busy is ignored, and every parameter is captured at the trigger.

When chan_en falls during a pulse, the pulse finishes with its remaining phases, DEAD and SHORT,
a train ends after that pulse, and the sequencer then enters STANDBY. Ending a pulse early would
leave its charge floating, because SHORT discharges the pair with a time constant of about
0.5 ms. Between pulses, in IDLE or in a train's rest, chan_en low enters STANDBY at once. Reset
still turns every output off at once, and the electrodes then hold whatever charge the pulse had
placed until the next IDLE shorts them.

Pulse bench and pulse_asym bench, whole channel with the sequencer in co-simulation, extracted
channel, every corner, from the clean-clone CI run at bce005f:

| Pulse | Residual before shorting, share of 12.6 nC | compliance_flag |
|---|---|---|
| code 63, 50/10/50 us | 0.0071% at tt | 0 |
| anodic first, 63 x 50 us, gap 10, 25 x 126 us | 0.549 to 0.598% (0.575% at tt) | 0 |

The asymmetric pulse's residual is the keep-alive (0.93 uA at tt) over the 76 us by which its
second phase is longer, and its sign is that of the longer phase at every corner. The model
predicts it (see Model). A smaller keep-alive would reduce it.

The wake bench steps the code between phases as the sequencer does with a gap of exactly
5 cycles (the sink stays awake and the bypass moves to the other electrode on the same edge). The
current settles to within 1% in 0.42 to 0.54 us over the four corners, the step from 25 to 63
being the slower (extracted leaves, rest schematic, the same CI run), well inside the 5-cycle
wake.

## Compliance flag

When the headroom falls below compliance, the current falls, and the boost amplifier drives the
gate of the output cascode M4 toward its upper limit. The compliance monitor in stim_core watches
that gate and raises comp_hit while it is within about 0.85 to 0.93 V of vdda. The threshold
tracks vdda, as does the amplifier's upper limit, and lies far above the gate's level in normal
operation (1.11 to 1.24 V at full scale and 1.0 V of headroom), in the stretch where the gate
climbs most of its range within the last 50 mV of headroom. The monitor is enabled with
mirror_en, draws only leakage in standby, and drives comp_hit at vddl levels.

| Parameter | tt | slow_cold | slow_hot | fast_hot | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Threshold on the M4 gate | 2.40 | 2.13 | 2.17 | 2.67 | V | | block testbench, schematic |
| comp_hit delay after the gate crosses the threshold | 92 | 137 | 128 | 77 | ns | under 1,000 | block testbench, schematic |
| Supply current, enabled | 0.229 | 0.105 | 0.127 | 0.398 | uA | at most 1 | block testbench, schematic |
| Compliance, code 63 | 0.208 | 0.212 | 0.257 | 0.222 | V | at most 0.40 | core bench, extracted channel |
| Headroom at which comp_hit rises | 0.218 | 0.223 | 0.268 | 0.228 | V | | core bench, extracted channel |
| Flag headroom above the compliance | 9.1 | 10.1 | 10.7 | 5.8 | mV | 0 to 150 | core bench, extracted channel |

On the monitor's own extraction, in its cell configuration, the delay is 143 to 347 ns and the
enabled current 0.10 to 0.40 uA over the corners. The core bench sweeps the headroom in 5 mV
steps, so the flag headroom is resolved to about 2.5 mV. The flag rises within about 11 mV above
the compliance at every corner, so it is up wherever the current is 1% low.

The sequencer synchronises comp_hit with two flip-flops. The phase qualifier passes through the
same two, and a hit counts from the fifth cycle of a phase, because the wake and the top switch's
edge move the M4 gate in the first cycle and the synchroniser and the monitor delay it by up to
three more. compliance_flag is cleared by an accepted trigger and by reset. A hit in the last two
cycles of a phase can be missed, which is under 2 us of current, and an accepted trigger's clear
wins over a hit that arrives on the same edge.

The compliance_run bench drives a code-63 cathodic phase of 100 us into 5 kOhm and 10 nF, whose
double layer would reach 2.5 V, and stops at the end of that phase. It delivered 22.4 to 24.8 nC
against the 25.2 nC programmed and set compliance_flag at every corner (extracted channel, the
same CI run).
The specification's pulse and the asymmetric pulse leave the flag clear at every corner.

## Sequencer

The sequencer (`rtl/stim_sequencer.sv`) was taken through the kit's stock OpenROAD flow on the
ihp-sg13g2 platform by `flow/run.sh`, to detailed routing, with the slow and fast stdcell corners
(1.08 V at 125 C and 1.32 V at -40 C), a 5% derate and the 1 MHz clock. Synthesis maps for area,
because the refusal checks hold two 6 x 10-bit products and the pulse length's sum. Sign-off
timing loads one corner's Liberty at a time, with the routed wires extracted by OpenRCX. The
figures are from the flow bench at tt (`signoff sim`, the final RTL).

| Parameter | Slow | Fast | Unit | Limit |
|---|---|---|---|---|
| Setup slack | 792.604 | 796.901 | ns | at least 0 |
| Hold slack | 0.280 | 0.118 | ns | at least 0 |
| Routing violations | 0 | | | 0 |

| Parameter | Value |
|---|---|
| Cells after routing, fill excluded | 2,421 |
| Flip-flops after synthesis | 135 |
| Cell area | 27,387 um2 |
| Core area | 51,710 um2 |
| Die area | 69,443 um2 |

The input and output budgets are a fifth of the period each, so setup never binds at 1 MHz and
hold is the figure to watch. The fast and slow figures share one set of wire parasitics, because
the platform's extraction rules have a single corner.

The sequencer's cocotb testbench (`benches/logic`, Icarus) holds a Python state table that gives
each program's schedule, refusal and compliance qualifier, and checks every output against it on
every cycle, and the net charge (code times cycles, cathodic against anodic, wakes excluded) of
every pulse that finishes. It ran 16 cases with 857 pulses, 136,111 clock cycles and 820,886
checks, and none failed (logic bench at tt, final RTL).

| Case | What it runs |
|---|---|
| reset_and_idle, nominal_pulses, zero_widths, code_zero | the specification's pulse, each width at zero, code 0 |
| short_gaps, longest_widths, trigger_while_busy | gaps of 0 to 6 cycles, widths of 1023, triggers while busy |
| chan_en_dropped, reset_mid_pulse | chan_en low and reset in each state of 53 pulse and train programs |
| refusals, code_steps | every refusal and its priority, code changes with gaps of 0 to 7 cycles |
| phase_orders, triphasic_pulses, trains | both phase orders, triphasic pulses, trains with and without alternation |
| compliance_hits | one cycle of comp_hit at every cycle of a pulse, comp_hit held through the blanking and one cycle more in each phase, hits in a train and at random moments |
| random_pulses | 300 random programs of every mode from a fixed seed, some stopped by chan_en or reset |

The reset test drives a two-pulse triphasic, anodic-first, alternating train with comp_hit high,
and found no unknown bit on any of the 19 outputs in reset before the first clock edge, nor in
the clocks after reset is released.

## Model

The Python model (`gorvane/model.py`) predicts the charge of each phase and the drift of the
double layer over long trains. It takes its parameters from block runs of the model bench at the
same corner, on the same netlists as the channel benches (extracted core, rest schematic):
- the current of each DAC bit group, from operating points of the splitter and DAC into node A
  held at 0.15 V;
- the mirror gain and offset, from a straight line through the channel's output against its DAC
  current at codes 0, 8 and 63, at 1.0 V headroom;
- the full-scale output current against headroom, normalised at 1.0 V and applied to every code;
- the resistance of the shorting path with both shorting switches closed;
- the output current noise density at full scale, from a .noise run. ngspice's devices are
  silent in transient and it has no periodic noise analysis, so every noise figure is an estimate.

It integrates each phase into the 5 kOhm and 100 nF load, solving the current against the
headroom that the growing double-layer voltage leaves, floats the electrodes through the wakes,
the gap and the dead cycle, and discharges the double layer through the shorting path in SHORT
and IDLE. It flags a phase whose headroom falls below compliance, or that starts with the far
electrode beyond the long-phase limit at its current (the table of Phase limits, rounded down to
10 mV). It does not model the charge that the switch edges inject.

For a pulse whose phases differ, the model splits the net charge into the keep-alive (the output
at code 0 over the width difference), the DAC's own error between the two codes (from its group
currents and the mirror ratio, with code times width balanced) and the load's response (what the
output curve takes from either phase against the double layer). The model bench compares it with
a short transistor run of its own, anodic first, 63 x 25 us then 25 x 63 us after a 5-cycle wake:

| Corner | Residual, transistors | Residual, model | Keep-alive part | Error | Limit |
|---|---|---|---|---|---|
| tt | -0.2892% | -0.2827% | -0.2818% | 0.0066% | 0.1% of 12.6 nC |
| slow_cold | -0.3010% | -0.2939% | -0.2938% | 0.0071% | 0.1% of 12.6 nC |
| slow_hot | -0.2766% | -0.2686% | -0.2684% | 0.0081% | 0.1% of 12.6 nC |
| fast_hot | -0.2845% | -0.2697% | -0.2641% | 0.0148% | 0.1% of 12.6 nC |

These are from the model bench at each corner with `signoff sim` at a885497. The DAC part is under 0.0003% at every corner. The transistors
carry 0.007 to 0.015% more cathodic charge than the model, about the charge that the switch edges
inject.

The model bench compares the model with the whole channel on transistors, run from the bias
already up through one wake and one 50 us cathodic phase. The figures are from the model bench
at each corner with `signoff sim` at a885497.

| Code | Transistors, tt | Model, tt | Error, tt | Worst error over the four corners | Limit |
|---|---|---|---|---|---|
| 8 | 1.6479 nC | 1.6483 nC | 0.0033% | 0.0053% (slow_hot) | 0.5% of 12.6 nC |
| 32 | 6.4523 nC | 6.4531 nC | 0.0069% | 0.0091% (slow_hot) | 0.5% of 12.6 nC |
| 63 | 12.658 nC | 12.659 nC | 0.012% | 0.015% (slow_hot) | 0.5% of 12.6 nC |

| Model parameter | tt | slow_cold | slow_hot | fast_hot | Unit |
|---|---|---|---|---|---|
| DAC unit (group of 1) | 0.5003 | 0.5001 | 0.5002 | 0.5006 | uA |
| Mirror gain | 8.0027 | 8.0011 | 8.0016 | 8.0054 | |
| Output at code 0 (offset) | 0.934 | 0.974 | 0.890 | 0.876 | uA |
| Full scale at 1.0 V headroom | 253.19 | 253.08 | 253.04 | 253.36 | uA |
| Shorting path | 178 | 180 | 242 | 191 | Ohm |
| Output noise at 1 kHz, estimate | 292 | 289 | 303 | 297 | pA/rtHz |
| Charge noise of a 50 us phase, estimate | 1.80 | 1.78 | 1.87 | 1.83 | pC rms |

The long train (`make long-train`) takes the parameters of the model bench at tt and runs
10,000 pulses of 50/10/50 us every 1 ms, shorted for the rest of each period. At code 63 each
phase delivers 12.660 nC and a pulse leaves 0.049 pC (0.0004% of 12.6 nC) on the double layer.
Shorting holds the drift at the trigger to 0.12 uV, reached within five pulses. At code 32 the
figures are 6.453 nC, 0.002 pC and 0.005 uV. With the noise estimate drawn for each phase from a
fixed seed, the drift at the trigger is 4.9 uV rms and at most 20 uV over the 10,000 pulses, at
either code. No phase came near compliance or the long-phase limit. The pulse bench's residual at
tt (0.0067% of 12.6 nC) is about 17 times the model's, because the model leaves out the charge of
the switch edges.

![Long-train drift from the model at tt](long_train_tt.png)

Model, 10,000 pulses at codes 63 and 32, parameters from the model bench at tt, from
`make long-train`.

## Model over mismatch

The model also takes unit mismatch. For each of the 30 fixed-seed mismatch samples at tt, the
model_mismatch bench runs two blocks of that sample: the DAC, with each bit group alone into
node A held at 0.15 V, and the sink, the channel on the cathodic path at 1.0 V headroom with its
output read against a current swept into node A at code 0. The model then gives the sample's
output at every code as

    I_out(c) = O_0 + G(I_dac(c)) x (I_dac(c) - I_z)

where I_dac(c) is the sum of the DAC's groups set in code c, I_z the DAC's current at code 0,
O_0 the output at code 0, and G the sink's ratio of output to input above code 0, taken at the
input current of that code. M1 leaves triode below about code 14, so G moves with the code (7.57
to 8.33 at code 1 and 7.92 to 8.08 at full scale over the samples), and a single ratio would act
as a gain error that the endpoint line removes. Full scale, code 0 and the endpoint INL of the
sample follow from the 64 outputs.

Both of the model's decks wire each block from its own extraction, with the bench's control
buffers ahead of them.

| Figure | Source | Samples | Mean | Std. dev. | Worst | Sample | Limit |
|---|---|---|---|---|---|---|---|
| Full-scale current (uA) | model | 30 | 253.1 | 2.59 | 257.94 | 3 | 244.44 to 259.56 |
| Full-scale current (uA) | transfer bench | 30 | 252.7 | 2.12 | 256.15 | 20 | 244.44 to 259.56 |
| Output at code 0 (uA) | model | 30 | 0.938 | 0.117 | 0.584 | 5 | 0.5 to 1.5 |
| Output at code 0 (uA) | transfer bench | 30 | 0.937 | 0.106 | 0.755 | 12 | 0.5 to 1.5 |
| Endpoint INL (LSB) | model | 30 | 0.105 | 0.062 | 0.333 | 28 | at most 0.6 |
| Endpoint INL (LSB) | transfer bench | 30 | 0.101 | 0.050 | 0.225 | 12 | at most 0.6 |

The worst sample is the one farthest from 252 uA, from 1.0 uA and from zero. Both halves are
from the clean-clone CI run at bce005f of 2026-12-23 at 18:37 (model:
model_mismatch bench, each block from its own extraction; transfer bench: extracted channel),
and `make model-spread` prints the same table from a sign-off run's values.csv.

The spreads agree within 0.4 uA in mean and 0.5 uA in standard deviation for full scale, within
0.02 uA for code 0 and within 0.02 LSB for INL. The samples themselves do not correspond: the
channel benches simulate stim_channel's flat extraction, whose devices come in the extraction's
order, while the model's decks wire the extracted blocks themselves, so a seed draws other
values in the two (the worst samples are different ones). The comparison is therefore one of
spreads. Before the channel was drawn (extracted core, rest schematic, circuits of 512c411),
the same decks drew the same values per seed, and the model met the transfer bench sample by
sample within 0.007 uA of full scale, 2 pA of code 0 and 0.0024 LSB of INL. Full scale is the
tightest case now: sample 28 of the transfer bench sits 0.5 uA inside its limit.

The two differ where the blocks' runs leave something out:
- The model is static. The transfer bench reads each code after its slot, so whatever settling is
  left in a slot shows in its INL and DNL and not in the model's.
- The DAC groups are read with node A held at 0.15 V, while in the channel node A sits at 0.146
  to 0.150 V from code 0 to full scale, so the groups' output resistance moves the channel's
  codes slightly.
- The sink's ratio is read with a bench current into node A rather than through the DAC's own
  switches, which add only their leakage and capacitance at DC.

### Full scale after the resizing

The table above is from the channel before the splitter's diode and DAC copy and the sink's
triode units were resized. On the circuits and layout of ef39d34 the two benches give:

| Figure | Source | Samples | Mean | Std. dev. | Worst | Sample | Limits |
|---|---|---|---|---|---|---|---|
| Full-scale current (uA) | transfer bench, extracted channel | 30 | 251.46 | 1.62 | 248.34 | 18 | 244.44 to 259.56, and 246.96 to 257.04 |
| Full-scale current (uA) | model, each block from its own extraction | 30 | 251.47 | 1.70 | 248.44 | 4 | 244.44 to 259.56 |
| Output at code 0 (uA) | transfer bench, extracted channel | 30 | 0.922 | 0.137 | 0.618 | 26 | 0.5 to 1.5 |
| Endpoint INL (LSB) | transfer bench, extracted channel | 30 | 0.063 | 0.027 | 0.122 | 13 | at most 0.6 |

The transfer bench's rows are from `signoff sim signoff/gorvane.toml transfer --corner tt -j 3`
and the model's from `signoff sim signoff/gorvane.toml model_mismatch --corner tt -j 2`, both at
ef39d34. `python3 -m gorvane.spread --shares VALUES_CSV` splits the model's spread into the
splitter's copy, the DAC's gain, the sink's ratio and the amplifier's offset.

## Phase limits

Two limits bound the width of a phase at a given current. The recorded runs quoted here used the
circuits and layout of commit a14f58e.

Compliance bounds the charge at full scale. The electrode reaches I x R plus the double-layer
voltage, and the headroom must stay above the compliance. At vdda of 3.0 V, with 0.40 V of
compliance and 1.26 V across the access resistance, the double layer can take 1.34 V, so a
full-scale phase may carry at most 134 nC (532 us at 252 uA). This uses the specification's
limit for the compliance. The worst compliance simulated, 0.257 V at slow_hot, would allow
148 nC. The recorded long-pulse run (`make long-pulse`, code 63, 470/10/470 us, slow_hot,
extracted core, rest schematic) carried 118.9 nC in each phase and left 0.0047% of the phase
charge before shorting.

At middle codes a second limit binds first. When the second phase starts, its top switch ties
one electrode to vdda, and the other starts Q1/C - I2 R above vdda, where Q1 is the first phase's
charge, I2 the second phase's current, C the double layer and R the access resistance. For equal
phases this is I x (t/C - R), with t the first phase's width. Above vdda the off top switch of
that electrode conducts into vdda, and the charge that it passes is left on the double layer. A
pulse must therefore keep Q1/C - I2 R at or below the excess in the table below at its second
phase's current, which is where the off top switch's reverse current reaches 1% of that current.

| Code of the second phase | I2 | 1% of I2 | Excess over vdda |
|---|---|---|---|
| 8 | 32 uA | 0.32 uA | 0.193 V |
| 25 | 100 uA | 1.00 uA | 0.229 V |
| 32 | 128 uA | 1.28 uA | 0.237 V |
| 56 | 224 uA | 2.24 uA | 0.256 V |
| 63 | 252 uA | 2.52 uA | 0.260 V |

The excesses come from the bridge_reverse run of `make long-phase-asym` (fast_hot, schematic
bridge, each electrode held above vdda with every switch off; elec_w and elec_r agree within
0.1 mV). The code-32 figure agrees with the h_bridge block testbench's 0.237 V of `make long-phase`.
A code-32 pulse of 685/10/685 us at fast_hot (extracted core, rest schematic), which puts
I x (t/C - R) at 0.237 V, left 0.044% of the phase charge before shorting. An asymmetric pulse
at the code-56 limit (anodic first, 63 x 552 us then 56 x 621 us, fast_hot, extracted channel,
`make long-phase-asym`) put the far electrode 0.248 V above vdda and left 0.083% of its
139.8 nC phase charge. The far electrode falls at I2/C once the phase starts, so the reverse
current dies away within about 15 us. With the sequencer's 84-cycle limit on the width
difference, a balanced pulse after a code-63 first phase reaches this limit only with code_b of
about 53 or more. At the crossings the bridge bench gave the code-32 excess of 0.237 V at
ff_hot_low and wcs_on_ff, and needed more at the cold ones (0.345 V at sf_cold_high, 0.406 V at
ss_cold_high and bcs_on_ss), so fast_hot binds.

For equal phases the two limits give these longest widths:

| Code | Current | Longest phase width | Set by |
|---|---|---|---|
| 8 | 32 uA | 1023 us | 10-bit width counter (the long-phase limit allows 1103 us) |
| 25 | 100 uA | 729 us | Q1/C - I2 R |
| 32 | 128 uA | 685 us | Q1/C - I2 R |
| 56 | 224 uA | 614 us | Q1/C - I2 R |
| 63 | 252 uA | 532 us | compliance |

The widths are worked from the two limits with the full-scale compliance limit taken at every
code. The counter alone limits codes 9 and below, and compliance limits codes 59 and above.

## Loss of the logic supply

The vddl monitor holds ok low, which forces every level shifter off, while the logic supply is
missing. Its detector is a weak copy of a level shifter's pull-down, an hv NMOS with its gate on
vddl, against a few nA copied from an always-on reference chain. Its trip therefore follows the
level at which the shifters stop following their inputs, and sits above it, so ok falls while
every shifter can still turn its switch off. A storage node dumps onto the detector when vddl
falls fast, and with vddl gone the copied current holds ok low until vddl returns.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Bench |
|---|---|---|---|---|---|---|---|
| Trip | vddl at which ok falls, 200 us ramp to 0 V | 0.740 | 0.818 | 0.821 | V | 0.70 to 0.98 | monitor |
| Return | vddl at which ok rises, 2 ms ramp from 0 V | 0.816 | 0.887 | 0.891 | V | at most 0.98 | monitor |
| Margin over the shifters | trip less the last vddl at which a shifter with the bridge's load follows its input | 0.087 | 0.188 | 0.265 | V | at least 0.05 | monitor_margin |
| Fall of ok on a fast loss | from the start of a 1 us fall of vddl | 353 | 353 | 408 | ns | | monitor |
| Fall of ok on a fast loss | from the start of a 100 ns fall of vddl | 72 | 72 | 85 | ns | | monitor |
| Rise of ok | from the start of a 1 us return of vddl | 2.3 | 2.9 | 4.5 | us | | monitor |
| Monitor current | vddl present | 19.1 | 32.6 | 46.5 | nA | | monitor |
| Monitor current | vddl at 0 V | 9.7 | 16.5 | 23.4 | nA | | monitor |

The monitor figures are from the monitor's own extraction at the four corners, and the margin
from the monitor's extraction beside a schematic level shifter. The channel's analog standby
current, the monitor's included, is in Electrical characteristics. At the cold crossings with
vdda at 3.6 V (`make monitor-margin`) the trip is 0.914 V (ss) and 0.927 V (sf), 185 and 241 mV
above the shifter's hold level. The margin is least at the slow corners with vdda at 3.0 V,
because the copied current, and with it the trip, rises with vdda while the shifters' hold level
does not.

In the recorded run of `make vddl-loss` (code 63, 50/10/50 us, slow_cold, extracted channel),
vddl fell to 0 V in 1 us, 25 us into the cathodic phase, with the sequencer's reset falling with
it. The load passed 88.3 pC after the fall began, 0.70% of the full-scale phase charge, and the
load current was below 1% of full scale 0.36 us after the fall began. Almost all of that charge
flows while vddl ramps down to the monitor's trip.

In the recorded run of `make vddl-slow-loss` (the same pulse on the extracted channel, vddl
falling to 0 V over 200 us from 25 us into the cathodic phase, circuits of d8ac119), the load
current stopped at 0.821 V of vddl at slow_cold and at 0.773 V at fast_hot, above the 0.65 V
required, and no phase ran longer than its programmed 50 us (at most 49.995 us). At slow_cold the
anodic phase was cut 12.7 us after it began and 9.3 nC stayed on the electrodes, because a
channel without its logic supply cannot short them. A host that sees vddl sag should stop
pulsing before it reaches 1.08 V.
