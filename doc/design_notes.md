# Design notes

Failures met while designing, each with its cause and fix.

## Boost loop polarity

The plan fed node B to the amplifier's non-inverting input, with the M4 gate rising when B rose
above A. M4 follows its gate onto B like a source follower, so that sense is positive feedback.
Node A now goes to the non-inverting input and node B to the inverting one (stim_core, and the
benches that wire the blocks themselves).

## Boost amplifier offset

A 40/1.5 um input pair (60 um2) gave 1.03 mV of offset at one sigma over 30 samples, above the
1 mV that the INL budget assumes. The pair is now 60/1.6 um (96 um2), which gave 0.87 mV
(boost_amp block bench, tt, 30 samples).

## vddl monitor too slow

The first monitor used a plain 10 nA pull-up chain gated by vddl. ok fell 0.3 to 0.4 us after vddl
was lost, about 100 pC at full scale, and the chain's channel charge refilled from vdda for about
100 us after each loss, drawing 30 to 90 nA. The chain is now gated from a small storage node that
dumps its charge onto the detector when vddl falls, so ok falls within 25 ns, and a weak PMOS
latches the detector high while vddl is missing.

## vddl monitor trip point

The monitor's detector (1.2/0.6 um, gate on vddl) runs in weak inversion against a few nA, so ok
falls at 0.35 to 0.55 V of vddl, below the 0.70 to 0.98 V that the trip row asks for. Three
attempts were made, all on the monitor bench:

1. A single narrow, long detector (0.3/10 um, then 0.3/60 um). ok stuck low: the weak detector
   could no longer overturn the hold PMOS when vddl returned, so the hold would need a matching
   cut. The figures of these runs were not kept.
2. Two threshold drops in series (a diode-connected device under the detector). The trip rose,
   but its spread across corners doubled and passed 1.08 V at slow_cold. The figures of these
   runs were not kept.
3. Two 0.3/60 um detectors in series with the hold removed, described below.

In the third attempt the pair runs at 5 to 10 nA in moderate inversion, with its trip near
0.8 V, and the chain's current rises at fast_hot, where the detector's threshold falls, so the
two corner shifts partly cancel. The weak detector cannot overturn the 0.3/20 um hold PMOS when
vddl returns, so the hold was removed, and the first inverter's PMOS became 0.3/20 um to bound
its current while sense is between the rails.

| Run | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Trip, monitor bench, extracted | 0.856 V | 0.831 V | 0.781 V | 0.849 V |
| Monitor current with vddl present, same run | 4.7 nA | 2.2 nA | 2.8 nA | 7.9 nA |

These come from `signoff run signoff/vddl_monitor.toml`, which also gave zero DRC errors and an
LVS match. The attempt was reverted because of two channel runs, both with the monitor from its
extraction:

- Standby with vddl at 0 V reached 275 nA at fast_hot (supply bench), against 200 nA, while
  standby with vddl present stayed at 19.7 nA. Without the latch, sense rises on the chain
  alone. The chain's gates sit on the reservoir, so its current fades as sense approaches vdda,
  and 25 to 35 us after the loss sense is still far enough below vdda to turn on the first
  inverter's PMOS.
- The vddl-loss run (`make vddl-loss`, slow_cold) passed 125.6 pC, or 0.997% of the phase
  charge, against 0.84% with the latched monitor. The load current fell below 1% of full scale
  0.50 us after the fall began.

A transient of the monitor's schematic alone (vdda first, then vddl, at the four corners) also
showed that ok rises 14 to 38 us after vddl arrives, because the detector must discharge the
reservoir, whose node carries the gates of the whole chain. Keeping the high trip point needs a
latch whose current is limited to about that of the chain, so that the detector can still
overturn it at 0.98 V of vddl.

## Clock edges counted twice in co-simulation

With the XSPICE adc_bridge given separate low and high thresholds, each clock edge passed through
x, and Icarus took 0 to x and x to 1 as two rising edges, so the 32 BIAS cycles lasted 16 us. The
bridge now has a single threshold at half of vddl.

## Transfer sweep

The first transfer bench stepped the code through 64 separate operating points. Each needed gmin
stepping and the point at code 32 failed outright. A transient that counted through the codes
(0.6 to 2 us a code) then ran at some corners, but stopped with "timestep too small" at a code
edge in most mismatch samples at tt, whatever the edge time (3, 10 or 40 ns), the maximum step
(10 to 100 ns) or the bench reference. The bench is now one DC sweep of a code source that sets
the six bit drivers, with the level shifters and the shunts of every node in place. Every code
converges (after dynamic gmin stepping), code 32 included, and each point's bit shifters are
checked at their rails. A run takes about 5 minutes.

## Bench reference

A reference current written with max() had a kinked derivative at zero headroom, and the solver
stalled on the iref node (timestep too small at 120 us in the transfer bench). A smooth tanh
version with 0.5 pF on the pin still stalled there at the wake event (wake bench, slow_hot). The
pin is high-impedance while the splitter's input is open. The reference is now the smooth tanh
with 5 pF of output capacitance.

## Level shifter and bridge benches

The level shifter bench stopped with "timestep too small" when vddl rose again at slow_cold and
fast_hot, so it now uses a 5 ns maximum step. The bridge bench failed at the slow corners while
both electrodes floated with 100 nF between them. It now starts with the electrodes shorted and
takes its standby figures from operating points afterwards.

## DAC gate line kicked by the bits

The idle bit groups were first dumped straight to vss, so a group's drains stepped by 0.18 V when
it was steered to node A. The cascode's gate-drain capacitance coupled that step into the cascode
line and, through the reference, into the gate line (1.1 mV, about 0.45% of the unit current). The
idle groups now dump into a 4.8 kOhm rppd load that holds their drains near the 150 mV of node A,
and the cascodes are 1 um wide. The gate line now moves 0.13 mV on a 0 to 63 toggle (current_dac
block bench, tt).

## DAC settling tail in the drawn array

With the DAC drawn (layout of c734288), the transfer bench read its settling as nonlinearity,
with 0.092 LSB of INL and 0.071 LSB of DNL at tt on the extracted channel, against 0.0042 and 0.0025 LSB with the whole channel simulated from its
schematics. After the bit 5 step at 34 us the load current was still 0.31 uA above the value of
its slot 1 us later, and it decayed with a time constant of about 1.9 us.

A dumped group's drains sit on the dump node, which the 4.8 kOhm rppd holds at the dumped current
times 4.8 kOhm, so a step of bit 5 moves every dumped drain by 77 mV. In the extraction the group
drains coupled to the gate line (22 fF in all) and to the cascode line, the DAC's ib node (74 fF),
against almost nothing through the devices. The M4 columns that joined the row lines into a grid
crossed every group track, the cascode line ran 0.48 um from the first track of each band, and
the reference drains ran along the bands among the group tracks. Charge put on ib returns to the
gate line through the 400 kOhm rhigh, so both couplings kick the gate line, which recovers through
the gm of the reference pair.

We checked this on a copy of the tt deck run by hand, with the gate line and ib saved, at the
first step of the fix below (gate spine, band shield and dummies on vdda, with 8.3 fF to the gate
line and 11 fF to ib left). The step kicked the gate line by 2.8 mV and ib by 15 mV, and the tail
1 us after the step was 0.097 uA. With the group couplings to the gate line deleted from the
extracted netlist the tail was 0.062 uA, with those to ib deleted 0.051 uA, and with both deleted
0.016 uA.

The array was redrawn so that no group drain runs beside or across either line:
- The gate lines are joined by one M4 spine in the first active column, left of every group
  track, and the reference drains rise straight to the gate line of their row.
- The cascode line is gone. Each unit's cascode gate has a short M3 piece, taken up to an M5
  spine over its column.
- Each band of group tracks has a vdda shield on M3 above, the vdda tap track below, an M2 vdda
  plate underneath and M4 vdda covers over it, open only where the drains drop through.
- Over each group unit's cascode the gate line is lifted by 0.45 um, with a vdda stub between it
  and the drain's via stack.
- The 40 dummies have their gates on vdda in the schematic and the layout, which takes about
  1.3 pF off the gate line and shortens its recovery.

| Layout | Gate line to groups | ib to groups |
|---|---|---|
| grid of M4 columns, cascode line | 22.0 fF | 74.0 fF |
| redrawn | 1.5 fF | 5.0 fF |

The couplings are from `signoff extract` of current_dac. The currents below are from the transfer
bench at tt on the extracted channel, each the mean over 0.1 us around its time, because the
trapezoidal integration alternates by up to 0.04 uA from one 50 ns step to the next. The settled
value is the mean over the slot's last fifth, as the post takes it.

| Time after the bit 5 step | Before | Redrawn | Whole channel from schematics |
|---|---|---|---|
| 0.5 us | 193.981 uA | 193.610 uA | 193.772 uA |
| 1 us | 193.530 uA | 193.164 uA | 193.303 uA |
| 2 us | 193.354 uA | 193.137 uA | 193.181 uA |
| 3 us | 193.251 uA | 193.128 uA | 193.148 uA |
| 3.95 us | 193.198 uA | 193.130 uA | 193.140 uA |
| settled | 193.215 uA | 193.127 uA | 193.142 uA |
| INL | 0.092 LSB | 0.0054 LSB | 0.0042 LSB |
| DNL | 0.071 LSB | 0.0050 LSB | 0.0025 LSB |

The wake bench at slow_hot (extracted leaves) gave 2.70 us of wake settling, against 3.49 us
before, and 8.02 us of bias start-up, against 9.06 us. The mid-scale step of current_dac alone
stayed within 0.107 LSB over 30 samples at tt (limit 0.5 LSB).

The tail 1 us after the step is now 0.037 uA, and its time constant about 0.9 us, against the
0.02 uA we aimed at. The 0.016 uA left with every group coupling deleted is the floor for this
array. Much of the ib coupling left lies inside the unit, where the cascode's gate contact sits
beside its drain (0.04 fF a unit in a Magic extraction of one unit alone).

## DAC reference headroom

A stacked-diode reference left the ib pin at 0.44 V at slow_cold, too little for the splitter's
cascoded sink. The reference is now a wide-swing pair with a 400 kOhm rhigh level shift between the
gate line and the ib pin, which keeps ib at 1.1 V or more.

## Full-scale spread from the splitter

With 20 um2 splitter sinks, the DAC's reference copy gave a full-scale sigma of 1.4% over 30
samples. The sinks are now 80 um2 (4/20 um), which gave 0.80% (current_dac block bench, tt).

## Floating nodes in standby

In STANDBY the sink's nodes A and B and the drain of M4 had no path to any rail, only the leakage
of off devices, and the same holds for the electrodes and for internal nodes of the boost
amplifier. At slow_cold the operating point of the whole channel did not converge, and the
transient operating point ended in NaN. The mirror now ties its three nodes low while it is
disabled. Ramping the supplies from zero instead made the operating point trivial but stalled
the transient during the ramp at tt and fast_hot. Every simulation now runs with rshunt=1e12
(1 TOhm from each node to ground), with which the standby operating point at slow_cold converges
in 5 s without gmin stepping. The shunts add at most a few pA a node to the supply currents.

## Load charged at the start of the pulse bench

With the shunts in place, the standby operating point left the floating electrodes at different
voltages, so the 100 nF double layer started the pulse bench charged to 0.78 V. The 2 us of
shorting in IDLE cannot clear it (500 us time constant), and the cathodic phase at tt came out
2.2% short of the anodic one. The pulse bench now starts the load discharged.

## Switch guard rings

The kit's MOS generator, asked for a guard ring and gate contacts on top only, put the ring's tap
within 0.43 um of the gates at the bottom, and Magic flagged every bridge switch (pSD.j1). The
switches are now generated with set_y_to_guard 0.6, which moves the ring out on both sides. The
gate metal2 that the generator joins with conn_gates also leaves 0.11 um notches between its via
pads, so the driver's landing covers all of it with metal2.

## Coinciding control edges in the pulse post

A gap shorter than the wake keeps the WAKE_A bypass closed, so the sequencer lets bot_w fall and
bot_r rise on one clock edge. In the short-gap pulse (code 63, 50/3/50 us, tt, schematic) bot_r
crossed half of vddl 9 ps before bot_w did, and the pulse post, which looked for a bot_r rise
strictly after the bot_w fall, stopped with "no anodic wake". The post now takes the first bot_r
rise after the cathodic wake and accepts it up to 10 ns or one solver step before the bot_w fall.
A rise earlier than that is reported as an error, because it would mean both bottom switches on.

## Power-up bench stalled on iref

With a 50 ns maximum step the power-up bench stopped with "timestep too small" on iref at
slow_cold, 28.6 us into the run, as vddl came up (0.82 V) after vdda. The splitter's input is open
in standby, so the pin hangs a few microvolts under vdda on the bench reference. Trapezoidal
integration and a 10 ns maximum step both got through. The bench keeps gear and takes 10 ns steps.

## Zero-scale offset from the keep-alive

The output carries eight times the keep-alive, Ib less the return sink. With a return sink of
1.7 uA against 2 uA of Ib, built from 2/5 um PMOS units and a weak-inversion NMOS mirror of
20/5 and 34/5 um, code 0 gave 2.4 to 3.3 uA over 30 samples (transfer bench, tt, schematic).
We split the spread on a bench of the mirror and amplifier alone (bench currents for the bias and
the DAC, code 0, 30 samples at tt, schematic), which gave 0.18 uA at one sigma at the output.
Quadrupling the NMOS return mirror's area took it to 0.138 uA, and quadrupling the PMOS units as
well to 0.112 uA, so the return mirror gave about 0.13 uA, the PMOS units about 0.09 uA and M1
against M2 at the keep-alive current about 3% of the output. The return mirror runs at about
25 /V of gm/Id, so its 0.9 mV of threshold mismatch was 2% of 1.7 uA.

The mirror's PMOS units are now 4/10 um, the return mirror has 4/10 um fingers (10 in the diode,
19 in the sink), and the return sink's PMOS feed is 1% wider than an Ib unit. On the same bench
this gives 0.94 uA at tt with 0.84 to 1.17 uA over 30 samples (0.092 uA at one sigma), and 0.98,
0.89 and 0.89 uA at slow_cold, slow_hot and fast_hot. The whole channel spreads more: with the
feed not yet widened, the transfer bench gave 0.77 to 1.47 uA at code 0 over 30 samples (tt,
extracted core), and full scale 249.3 to 257.4 uA, with INL of 0.20 LSB at worst. With the feed
widened it gave 0.71 to 1.20 uA at code 0, 248.8 to 257.2 uA at full scale and 0.22 LSB of INL
at worst (make test, 2026-12-23).

## Transfer bench run time

Each of the DC sweep's 64 operating points needed dynamic gmin stepping, about 3.4 s a point at
tt. Node voltages written before and after one code step showed the cause. Every step flips at
least one bit's cross-coupled level shifter, and Newton's method, started from the old latch
state, does not converge, whatever its iteration limit (itl2 of 300 and 1000 gave the same count
of gmin steps, and took longer). The bench is now one transient that counts through the codes in
Gray order, so a single bit moves at each step, and takes each code's current as the mean over the
last fifth of its slot, with each bit shifter checked at its rail there.

Three things were needed on the way:
- Slots of 0.5 us left code 48 0.19 LSB high at tt, because it follows the 128 uA step of the top
  bit, after which the output is still 1.3 uA low at 0.45 us. Slots are now 1 us. The tt run then
  gives 0.036 LSB of INL, against 0.2 LSB with the short slot.
- Gear integration stopped some mismatch samples with "timestep too small" a fraction of a
  nanosecond into a code edge, reported on iref while every node of the splitter was still. The
  same sample still stopped with an ideal reference in place of the bench reference, so the
  reference is not the cause, and it ran through with the LV devices of the kit's typical
  section instead of its mismatch section, so the stop lies in the control buffers' LV devices. A
  1 kOhm and 20 fF source on each code line and 2 ns edges moved the stop to other samples. The
  bench now integrates with the trapezoidal rule, and all 30 samples at tt ran through.
- In the CI run of 2026-12-23 the 34 runs took 4,858 s, 70% of the DC sweep's 6,978 s, short of
  the half we aimed at. At tt a run spends 81 s of its 98 s evaluating devices, over 7,733 time
  points and 29,399 iterations, nearly all at the 63 code edges; 10 or 20 ns edges and 100 or
  250 ns maximum steps took as long or longer.

## Transfer settling on the drawn channel

At 1 us a code the transfer bench read the channel's settling as linearity (0.036 LSB of INL and
DNL at tt, against 0.0033 and 0.0034 LSB at 3 us a code). The slots after a step of bit 3, 4 and
5 are now 1.5, 2 and 4 us, the others 1 us, and the post finds every slot from the bit shifters'
edges, so the deck alone sets the timing (`benches/runs/transfer_slots.py` writes the sources).
`make transfer-reference` runs the bench and a deck generated from it with every slot at 3 us,
both at tt without mismatch on the extracted channel:

| Figure | Bench | 3 us a code | Difference |
|---|---|---|---|
| Full scale | 253.19 uA | 253.19 uA | +0.0037 uA |
| Code 0 | 0.94031 uA | 0.94031 uA | 0 |
| INL | 0.0054 LSB | 0.0040 LSB | +0.0015 LSB |
| DNL | 0.0050 LSB | 0.0026 LSB | +0.0024 LSB |

The run is from the circuits of 163dd40. The 72 us of the new deck cost about the same CPU time as
the old 64 us (130 s at tt), because nearly all of a run is spent at the code edges.

## Channel drawn: resistor implant and shifter overshoot

- stim_channel first failed LVS (no rhigh, no rppd in the layout) and DRC (EXTB.c). Magic writes
  a generated resistor's pSD as a solid block the first time it writes the resistor into a GDS
  file, and as a ring around the body on every later write in the same session, and the channel
  is written after current_dac. `gorvane/resistor_marks.py` now fills any hole in a resistor
  cell's pSD after it adds EXTBlock and nSD, which leaves a first write as it was. The channel
  then passed DRC and LVS.
- The first clean-clone CI run on the drawn channel stopped the transfer post at slow_cold,
  slow_hot and four mismatch samples ("bit shifters off their rails"). The bit shifters' outputs
  now ring up to 3.35 V on their edges at a 3.0 V supply, and the post took the peak as the rail,
  so a settled 3.0 V level read under 90% of it. The post now judges the rail from the settled
  slot levels (a test rings every edge 12% high), and the six runs read normally: INL 0.0038 LSB
  at slow_cold and 0.0043 LSB at slow_hot.
- The first channel script failed M3.d (minimum area) at the two vddl pins, which arrive on M2:
  the M3 pad between via2 and via3 was drawn with the small 0.05 um margin. Stacks that start
  below M3 now use the full pad.

## Bias start-up reading

The bias_startup row times the DAC's gate line from bias_en until the source-gate voltage (vdda
less v(xdac.gate)) stays within 1% of its value over the last 2 us before the wake. The line
settles from above, so the DAC's units start high. A 1% band on the source-gate voltage is 12 to
13 mV, coarse against a unit's current, so we also read the tighter bands. At tt the line is
within 0.3% after 7.5 us and within 0.1% after 8.8 us, and at slow_hot after 8.7 and 10.2 us
(wake bench, schematic, circuits of e211905), all well inside the 32 BIAS cycles.

| Corner | bias_settle_us, e211905 | bias_settle_us, 173d031 |
|---|---|---|
| tt | 6.08 | 6.12 |
| slow_cold | 5.82 | 5.85 |
| slow_hot | 7.04 | 7.09 |
| fast_hot | 6.89 | 6.93 |

Both columns are from the wake bench on the schematic. The second used the wake bench with its
wire loads from benches/core_wires.sp, before that change was committed.

## Recorded runs

These runs are too long for CI. Each is a make target on runs/recorded.toml, which takes the
[spice] options and the four corners from signoff/common and adds the crossing corners. Like the
channel's sign-off, it simulates output_mirror, boost_amp, h_bridge and stim_core from their
extracted layouts (capacitance only) and the rest as schematics. Every run below used the circuits
and layout of commit a14f58e. The pulse runs are decks
that benches/runs/variants.py writes from the pulse bench, changing only the code and widths, the
length of the run and, for the vddl loss, the logic supply and the reset.

### Crossings

`make crossings` runs each block testbench and the wake bench once at each crossing. For the
passive crossings we took both supplies low and the temperature at the transistors' own end.

| Corner | MOS | Passives | Temperature | vdda | vddl |
|---|---|---|---|---|---|
| ss_cold_high | ss | wcs | 0 C | 3.6 V | 1.08 V |
| sf_cold_high | sf | typical | 0 C | 3.6 V | 1.08 V |
| ff_hot_low | ff | bcs | 85 C | 3.0 V | 1.08 V |
| wcs_on_ff | ff | wcs | 85 C | 3.0 V | 1.08 V |
| bcs_on_ss | ss | bcs | 0 C | 3.0 V | 1.08 V |

| Bench | Figure | ss_cold_high | sf_cold_high | ff_hot_low | wcs_on_ff | bcs_on_ss | Budget |
|---|---|---|---|---|---|---|---|
| bias_splitter | startup_us | 8.19 | 8.14 | 9.20 | 9.22 | 8.24 | 20 |
| current_dac | full_scale_ua | 31.52 | 31.53 | 31.52 | 31.52 | 31.51 | 31.5 |
| current_dac | gate_settle_us (0.1%) | 8.21 | 8.15 | 9.22 | 9.24 | 8.26 | 20 |
| output_mirror | zero_code_ua | 0.978 | 0.975 | 0.886 | 0.886 | 0.977 | 0.5 to 1.5 |
| output_mirror | full_scale_ua | 253.06 | 253.07 | 252.97 | 252.97 | 253.01 | 244.4 to 259.6 |
| output_mirror | compliance_v | 0.240 | 0.238 | 0.266 | 0.266 | 0.243 | 0.40 |
| output_mirror | rout_mohm | 203 | 207 | 69.6 | 69.6 | 202 | 10 |
| output_mirror | pm_input_deg | 64.7 | 66.0 | 67.0 | 64.6 | 67.1 | 45 |
| output_mirror | pm_boost_deg | 68.8 | 67.1 | 67.0 | 69.5 | 66.2 | 45 |
| output_mirror | settle_us | 1.85 | 1.77 | 1.64 | 1.79 | 1.58 | 4 |
| boost_amp | gain_db | 82.1 | 82.1 | 76.8 | 76.8 | 82.1 | |
| boost_amp | phase_margin_deg | 78.3 | 77.3 | 78.6 | 80.3 | 76.3 | 45 |
| h_bridge | r_top_w_ohm | 99.2 | 62.2 | 76.5 | 76.5 | 105.5 | 150 |
| h_bridge | r_bot_w_ohm | 70.1 | 68.0 | 93.6 | 93.6 | 79.0 | 150 |
| h_bridge | standby_na | 1.01 | 1.02 | 3.00 | 3.00 | 0.84 | 50 |
| level_shifter | flip_margin_v | 0.344 | 0.377 | 0.515 | 0.515 | 0.345 | 0.2 |
| level_shifter | loss_ns | 9.2 | 9.4 | 23.4 | 23.4 | 9.6 | |
| wake | settle_us | 2.43 | 2.39 | 2.51 | 2.57 | 2.37 | 5 |
| wake | bias_settle_us | 5.88 | 5.88 | 6.93 | 6.95 | 5.86 | 30 |

Every block held its budget at every crossing, and the wake bench ran through at each. The block
benches hold few kit resistors or capacitors, so ff_hot_low and wcs_on_ff differ only where those
enter (the DAC's level shift, the amplifier's compensation and the mirror bench's DAC stand-in).

The wake bench first stopped at sf_cold_high with "timestep too small" on iref at the wake edge
(40.004 us), with gear integration and 20 ns steps; with 10 ns steps it ran through there but
stopped at tt. The wake bench now uses damped trapezoidal integration (xmu=0.2), with which the
four corners and these five crossings run through; plain trapezoidal left a 1.9 uA ringing on the
ammeter, and xmu=0.3 stopped at fast_hot. The h_bridge block testbench stopped the same way at
fast_hot once its bridge was extracted, and uses the same integration.

The splitter and DAC benches were run again at the five crossings once both blocks were drawn
at the rated lengths, with the DAC's shielded array of 163dd40, each block from its own
extraction (`signoff sim runs/recorded.toml bias_splitter current_dac`, all five crossings):

| Bench | Figure | ss_cold_high | sf_cold_high | ff_hot_low | wcs_on_ff | bcs_on_ss | Budget |
|---|---|---|---|---|---|---|---|
| bias_splitter | ib_dac_ua | 1.0003 | 1.0004 | 1.0004 | 1.0003 | 1.0001 | 1 |
| bias_splitter | startup_us | 11.05 | 10.71 | 11.66 | 11.90 | 10.81 | 20 |
| bias_splitter | standby_na | 0.16 | 0.16 | 0.31 | 0.31 | 0.14 | 20 |
| current_dac | full_scale_ua | 31.52 | 31.52 | 31.52 | 31.52 | 31.51 | 31.5 |
| current_dac | dac_inl_lsb | 0.0006 | 0.0007 | 0.0008 | 0.0005 | 0.0008 | |
| current_dac | standby_na | 4.8 | 4.9 | 5.3 | 5.3 | 4.0 | 30 |

The splitter's start-up is 2.5 us longer than with its schematic, from the drawn wiring, and
stays within its budget. The vddl monitor has no block testbench; its trip point is its own
configuration's row.

### Logic supply lost in the cathodic phase

`make vddl-loss` runs code 63, 50/10/50 us, at slow_cold, with vddl falling to 0 V in 1 us from
66.5 us, 25 us into the cathodic phase. The sequencer's reset falls with vddl, as a power-on reset
on vddl would hold it. A first run without it, with the sequencer still driving 1.08 V into the
unpowered control buffers, stopped with "timestep too small" at 101.5 us, when the sequencer
switched the bridge for the anodic phase.

The load passed 105.9 pC from the start of the fall to the end of the run (130 us), 0.84% of the
12.6 nC full-scale phase charge, against a limit of 1%. The load current fell below 1% of full
scale 0.42 us after the fall began, about when vddl crossed the monitor's trip point (0.6 V). The
margin is thin, and almost all of the charge flows while vddl ramps down to that trip point.

### Long pulse

`make long-pulse` runs code 63, 470/10/470 us, at slow_hot. The cathodic phase carried -118.92 nC
and the anodic 118.93 nC, which leaves 0.0047% of the phase charge (0.045% of 12.6 nC) before
shorting. The highest electrode voltage was 3.159 V, 0.159 V above vdda, at 991.5 us.

### Short gap

`make short-gap` runs code 63, 50/3/50 us, at slow_cold, so the sequencer holds WAKE_A through the
gap. Both phases carried 12.652 nC, and the residual before shorting was 0.0058% of 12.6 nC. The
highest electrode voltage was 0.185 V above vdda, at the shorting edge (145.5 us).

### Long-phase limit

`make long-phase` first runs the h_bridge block testbench at fast_hot. Its last step holds elec_r
above vdda through a swept source, with the bridge enabled and every switch off, as the off top_r
is in ANODIC. The reverse current reached 1.28 uA, 1% of the code-32 phase current, at 0.237 V of
excess, and was 7.7 uA at 0.3 V (schematic bridge, before its extraction).

| Corner | Excess at 1.28 uA |
|---|---|
| fast_hot | 0.237 V |
| ff_hot_low, wcs_on_ff | 0.237 V |
| sf_cold_high | 0.345 V |
| ss_cold_high, bcs_on_ss | 0.406 V |

The target then writes a code-32 pulse whose cathodic width puts I x (t/C - R) at that excess,
t = 100 nF x (0.237 V / 128 uA + 5 kOhm) = 685 us, and runs 685/10/685 us at fast_hot. The
cathodic phase carried -88.457 nC and the anodic 88.496 nC, a residual of 0.044% of the phase
charge before shorting. elec_r started the anodic phase 0.233 V above vdda (736.5 us).

For the datasheet, I x (t/C - R) must stay at or below 0.23 V, where I is the phase current, t the
cathodic width, C the double layer and R the access resistance. The 0.3 V first assumed sits at the
knee of the clamp, where the off top switch at fast_hot already passes 6% of the code-32 current.
The full-scale limit from compliance, 134 nC a phase at 3.0 V (datasheet, phase limits), stands
apart from this one.

## Supply bench stalled with the extracted core

Once the channel benches took stim_core from its extraction, the supply bench stopped at tt with
"timestep too small" on iref, 0.3 us after the full-scale phase starts (make test, 2026-12-23).
The same deck ran through with a 10 ns maximum step (in 126 s against 39 s) and with trapezoidal
integration. The bench now uses damped trapezoidal integration (xmu=0.3). Its figures agree with the
first cut's gear runs (overhead 54.4 uA at tt, standby 19.9 nA at fast_hot against 20.0 nA).

## Model bench

The model bench's phase deck (whole channel, code 32, tt, extracted core) first stopped with
"timestep too small" on the inner node of the bias_en control buffer, 0.25 us after the wake edge,
both with gear and with trapezoidal integration damped by xmu=0.2, at a 50 ns maximum step. Both
ran through with a 20 ns step, in 38 and 40 s against 21 s. The deck now integrates with the plain
trapezoidal rule at 50 ns. That leaves about 22 nA of ringing on the phase current, and the code-32
charge moved by 2 fC against the gear run with 20 ns steps.

The trapezoidal deck then stopped the same way at fast_hot (code 32, on the mirror_en buffer, 0.26 us
after the wake edge) and at tt with the splitter's DAC copy too short (code 8, on the bias_en
buffer). Both stops came just after the 1 ns edges of the deck's sources at the buffer inputs.
With 10 ns source edges both cases ran through, with gear and with trapezoidal integration alike.
The load charge over the code-32 run at fast_hot was 6.45676 nC, against 6.45675 nC with 1 ns
edges and a 10 ns maximum step (by hand, outside signoff). The deck now has 10 ns source edges and
the configuration's gear integration, and the four corners and the faulty splitter each ran
through at the three codes. The buffers still give the channel's pins their own edges.

A .noise run placed after three operating points of the sink deck stopped with "Too many
iterations without convergence" in its own operating point (tt, extracted core). The same run first
in the deck converged, so the sink deck now starts with .noise.

The kit draws each device's mismatch with agauss in netlist order, so two decks whose devices come
in a different order draw different samples from one seed. With the fifteen control buffers ahead
of the channel in the phase deck alone, code 8 sank 33.12 uA in the phase run and 32.63 uA in the
sink deck (tt, kit mismatch sections, seed 5, run by hand outside signoff), and the model missed
the phase charge by 0.18% of 12.6 nC. The DAC and sink decks now place the same buffers, taken from
benches/channel_drive.sp, ahead of the blocks. Both runs then gave 33.121 uA, and the error fell to
0.054%, which is the straight-line mirror fit at code 8 in that sample. The model_agreement row
itself runs at the corners only.

## Supply bench stalled when the fixture's order changed

Once the control buffers and the channel instance moved into benches/channel_drive.sp, included
ahead of the supplies and the bench reference, the supply bench stopped at tt with "timestep too
small" on the bias_en buffer, 0.36 us after the edge that starts its phase (clean-clone CI run).
Nothing else in its deck had changed, and the three CI runs before had passed it at every corner,
so the stop follows the order of the elements in the matrix rather than the circuit. The fixture
now includes channel_drive.sp after the supplies and the reference, which restores the earlier
order, and the supply bench at tt ran through again with the earlier figures (overhead 54.441 uA,
standby 9.53 and 5.40 nA). The model bench's phase deck keeps its own order, in which the four
corners ran through.

## Transfer settling

With 1 us slots, the transfer bench at tt (no mismatch, extracted core) gave 0.036 LSB of INL
and DNL, and the same deck at 3 us a code gave 0.0033 and 0.0034 LSB with full scale and code 0
unchanged. Set against the model's operating-point curve for the same netlist, nearly all of the
difference was code 48, which follows the 128 uA step of bit 5. Its current read 0.035 LSB high
over the last fifth of a 1 us slot and code 49 after it was still 0.008 LSB high, so the output
settles with a tail of about 0.7 us after the fast part of the step. Codes after a step of bit 4
were 0.004 to 0.006 LSB off and codes after bit 3 under 0.004 LSB.

A slot is now 1 us, and 1.5, 2 and 4 us after a step of bit 3, 4 and 5, which lengthens the run
from 64 to 71 us. The code edges set the cost, so the run has about the same number of time
points (6,044 against 5,957) and took 110 s against 102 s (both decks at tt run one after the
other on one core, outside signoff), 8% more, or about 270 s over CI's 34 transfer runs. The code sources are PWL lines written by
benches/runs/transfer_slots.py, and the post reads the slots from the edges of the six bit
shifters and the code of each slot from their levels, so the deck alone sets the slot times. The
same script writes the 3-us-a-code reference from the bench (benches/runs/transfer_3us.sp), and
`make transfer-reference` runs both at tt and prints them side by side.

| Figure | Bench, 1 us | Bench, slots by step | Reference, 3 us | Model, operating points |
|---|---|---|---|---|
| Full scale (uA) | 253.18 | 253.18 | 253.19 | 253.19 |
| Code 0 (uA) | 0.9404 | 0.9404 | 0.9404 | 0.9404 |
| Endpoint INL (LSB) | 0.036 | 0.0038 | 0.0033 | 0.0034 |
| DNL (LSB) | 0.036 | 0.0025 | 0.0035 | 0.0009 |

Every column is tt without mismatch on the extracted core, rest schematic: the transfer bench
before the change, the transfer bench with the new slots and the reference (`signoff sim ...
transfer --samples 0` and `signoff sim runs/recorded.toml transfer_reference`, circuits of
512c411), and the model_mismatch bench's DAC and sink runs evaluated without mismatch. The new
bench is within 0.0005 LSB (INL) and 0.0009 LSB (DNL) of the reference. Its largest code error
against the operating-point curve is 0.0025 LSB (code 58), and the reference's is 0.0033 LSB at
code 48, whose 3 us slot is still short of the tail. Over the 30 mismatch samples at tt the new
bench gave 0.034 to 0.220 LSB of INL and 0.015 to 0.082 LSB of DNL, against 0.035 to 0.220 and
0.027 to 0.082 LSB in the CI run of 2026-12-23 with 1 us slots.

## Model over mismatch

The model_mismatch bench first read the sink at a list of codes, one operating point each, as the
model bench's sink deck does at codes 0, 8 and 63. Every code flips at least one bit shifter, and
each point needed dynamic gmin stepping at about 25 s (tt, extracted core), which would have made
about 5 minutes a sample. The ratio deck now holds the code at 0 and sweeps a current source into
node A from 0 to 33 uA in steps of 31.25 nA, a sixteenth of the unit. The sweep follows the sink
from point to point without a shifter flip, and a whole sample (DAC deck and sweep) takes about
20 s. The model reads the sink's ratio against its input current, so the DAC's current at each
code picks its own point on the curve.

The 30 samples at tt (`signoff sim signoff/gorvane.toml model_mismatch --corner tt`, extracted
core, rest schematic, circuits of 512c411, before the channel was drawn) took 10.5 minutes on one core. Against the transfer bench's 30 samples from
the same seeds, the model's full scale was at most 0.007 uA off, its code 0 within 2 pA and its
INL within 0.0024 LSB, sample by sample.

## Device stress

The kit's process specification rates the hv MOS for at most 3.3 V from gate to source at 27 C,
at gate lengths of at least 0.6 um (NMOS) and 0.5 um (PMOS), with drain breakdown above 5.3 V.
`make stress` records what the channel's devices see. A listing run at fast_hot writes the
expanded netlist (`listing e`), from which benches/runs/stress.py finds the channel's 605 MOS
devices (571 hv) and writes stress decks from the pulse, power-up and vddl-loss benches that save
every terminal node and every drain current. These run at fast_hot, and the pulse again at
slow_cold with vdda at 3.6 V (`--at vdd=3.6`), all on runs/recorded.toml. The post reads each
run's listing and raw files and writes each device's figures to devices.csv in its run folder.

The figures follow three rules:
- The source is the lower diffusion of an NMOS and the higher of a PMOS at each moment, because a
  switch's terminals swap roles.
- A voltage counts where it holds for 50 ns, the runs' longest step. The bare peaks are reported
  apart (see below).
- A device conducts steadily where its drain current stays above 1 uA for more than 10 us with
  more than 1.5 V from drain to source.

Every figure below is the worst over the four runs (stress_pulse, stress_powerup and
stress_vddl_loss at fast_hot, stress_pulse at slow_cold with vdda 3.6 V), extracted core, rest
schematic, circuits of 512c411. The level shifters of the schematic blocks are counted as one
cell. In stim_core, which is extracted flat, a device is grouped by the block that names one of
its nets (the level shifters under xshift), and "core" holds the mirror devices whose nets are
all stim_core's own.

| Cell | Group | Type | W/L (um) | Devices | Gate (V) | Drain-source (V) | Gate-bulk (V) | Above 3.3 V (us) | Steady, over 1.5 V (us) |
|---|---|---|---|---|---|---|---|---|---|
| bias_splitter | xampcascode | hv_nmos | 4/1 | 2 | 1.21 | 3.39 | 1.99 | 0.0 | 59.6 |
| bias_splitter | xampsink | hv_nmos | 4/20 | 2 | 2.23 | 0.89 | 2.23 | 0.0 | 0.0 |
| bias_splitter | xcascode | hv_nmos | 4/1 | 1 | 1.19 | 1.46 | 1.99 | 0.0 | 0.0 |
| bias_splitter | xcascodeoff | hv_nmos | 1/0.5 | 1 | 3.60 | 1.99 | 3.60 | 67.5 | 0.0 |
| bias_splitter | xcopy | hv_nmos | 2/10 | 1 | 2.23 | 3.60 | 2.23 | 0.0 | 4.0 |
| bias_splitter | xdaccascode | hv_nmos | 4/1 | 1 | 1.88 | 3.90 | 1.99 | 0.0 | 59.6 |
| bias_splitter | xdacsink | hv_nmos | 4/20 | 1 | 2.23 | 0.60 | 2.23 | 0.0 | 0.0 |
| bias_splitter | xdiode | hv_nmos | 4/20 | 1 | 2.23 | 0.89 | 2.23 | 0.0 | 0.0 |
| bias_splitter | xgateoff | hv_nmos | 1/0.5 | 1 | 3.60 | 2.23 | 3.60 | 67.5 | 0.0 |
| bias_splitter | xinput | hv_nmos | 1/0.5 | 1 | 2.77 | 3.60 | 3.60 | 0.0 | 0.0 |
| bias_splitter | xlevel | hv_nmos | 1/10 | 1 | 1.99 | 1.99 | 1.99 | 0.0 | 1.0 |
| bias_splitter | xmirrorcascode | hv_nmos | 4/1 | 2 | 1.27 | 3.38 | 1.99 | 0.0 | 59.6 |
| bias_splitter | xmirrorsink | hv_nmos | 4/20 | 2 | 2.23 | 0.89 | 2.23 | 0.0 | 0.0 |
| bias_splitter | xpdiode | hv_pmos | 1/10 | 1 | 3.37 | 3.37 | 3.37 | 0.3 | 4.9 |
| bias_splitter | xpgateoff | hv_pmos | 1/0.5 | 1 | 3.60 | 3.37 | 3.60 | 67.5 | 0.0 |
| bias_splitter | xpsource | hv_pmos | 1/10 | 1 | 3.37 | 3.60 | 3.37 | 0.3 | 5.5 |
| current_dac | xdummy.xcascode | hv_pmos | 1/1 | 7 | 3.48 | 3.59 | 3.48 | 1.0 | 0.0 |
| current_dac | xdummy.xsource | hv_pmos | 1/10 | 7 | 1.86 | 3.59 | 1.86 | 0.0 | 0.0 |
| current_dac | xdump | hv_nmos | 1/0.5 | 6 | 3.60 | 3.59 | 3.60 | 97.6 | 0.0 |
| current_dac | xgateoff | hv_pmos | 1/0.5 | 1 | 3.60 | 1.86 | 3.60 | 67.5 | 0.0 |
| current_dac | xreference.xcascode | hv_pmos | 1/1 | 2 | 3.11 | 3.59 | 3.48 | 0.0 | 0.0 |
| current_dac | xreference.xsource | hv_pmos | 1/10 | 2 | 1.86 | 3.59 | 1.86 | 0.0 | 0.6 |
| current_dac | xsteer | hv_nmos | 1/0.5 | 6 | 3.46 | 1.16 | 3.60 | 109.2 | 0.0 |
| current_dac | xunit.xcascode | hv_pmos | 1/1 | 63 | 3.59 | 3.57 | 3.48 | 4.5 | 1.6 |
| current_dac | xunit.xsource | hv_pmos | 1/10 | 63 | 1.86 | 4.62 | 1.86 | 0.0 | 0.6 |
| level_shifter | xenable | hv_nmos | 8/0.45 | 8 | 3.60 | 3.56 | 3.60 | 147.0 | 0.0 |
| level_shifter | xforce | hv_nmos | 1/0.45 | 8 | 3.60 | 3.60 | 3.60 | 62.8 | 0.0 |
| level_shifter | xinvn | lv_nmos | 0.3/0.13 | 8 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| level_shifter | xinvp | lv_pmos | 0.6/0.13 | 8 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| level_shifter | xloadin | hv_pmos | 0.3/2 | 8 | 3.60 | 3.60 | 3.60 | 99.5 | 0.0 |
| level_shifter | xloadinb | hv_pmos | 0.3/2 | 8 | 3.60 | 3.60 | 3.60 | 147.0 | 0.0 |
| level_shifter | xoutbn | hv_nmos | 1/0.45 | 8 | 3.60 | 3.60 | 3.60 | 147.0 | 0.0 |
| level_shifter | xoutbp | hv_pmos | 2/0.4 | 8 | 3.60 | 3.60 | 3.60 | 99.5 | 0.0 |
| level_shifter | xoutn | hv_nmos | 1/0.45 | 8 | 3.60 | 3.60 | 3.60 | 99.5 | 0.0 |
| level_shifter | xoutp | hv_pmos | 2/0.4 | 8 | 3.60 | 3.60 | 3.60 | 147.0 | 0.0 |
| level_shifter | xpullin | hv_nmos | 8/0.45 | 8 | 1.32 | 3.01 | 1.32 | 0.0 | 0.0 |
| level_shifter | xpullinb | hv_nmos | 8/0.45 | 8 | 1.32 | 3.60 | 1.32 | 0.0 | 0.0 |
| stim_core | core | hv_nmos | 4/10 | 1 | 0.00 | 0.00 | 0.00 | 0.0 | 0.0 |
| stim_core | core | hv_nmos | 10/1 | 4 | 1.12 | 2.75 | 1.21 | 0.0 | 54.7 |
| stim_core | core | hv_nmos | 10/3 | 25 | 1.28 | 2.62 | 1.28 | 0.0 | 0.3 |
| stim_core | core | hv_pmos | 2/4 | 2 | 2.54 | 2.54 | 2.54 | 0.0 | 0.8 |
| stim_core | core | hv_pmos | 4/10 | 2 | 2.75 | 2.75 | 2.75 | 0.0 | 1.1 |
| stim_core | xamp | hv_nmos | 1/0.45 | 3 | 3.60 | 1.23 | 3.60 | 99.5 | 0.0 |
| stim_core | xamp | hv_nmos | 1/14 | 1 | 1.23 | 1.23 | 1.23 | 0.0 | 0.0 |
| stim_core | xamp | hv_nmos | 2/16 | 10 | 1.08 | 3.38 | 1.08 | 0.0 | 53.1 |
| stim_core | xamp | hv_nmos | 4/1 | 2 | 1.11 | 3.40 | 1.23 | 0.0 | 53.8 |
| stim_core | xamp | hv_pmos | 1/0.4 | 2 | 1.52 | 3.61 | 3.60 | 0.0 | 0.0 |
| stim_core | xamp | hv_pmos | 1/14 | 1 | 1.71 | 1.71 | 1.71 | 0.0 | 53.1 |
| stim_core | xamp | hv_pmos | 2/0.4 | 1 | 2.36 | 3.60 | 3.60 | 0.0 | 0.0 |
| stim_core | xamp | hv_pmos | 2/4 | 6 | 2.54 | 2.29 | 2.54 | 0.0 | 54.6 |
| stim_core | xamp | hv_pmos | 2/8 | 4 | 1.43 | 0.93 | 1.43 | 0.0 | 0.0 |
| stim_core | xamp | hv_pmos | 4/1 | 2 | 1.32 | 3.51 | 1.71 | 0.0 | 53.8 |
| stim_core | xamp | hv_pmos | 10/1.6 | 14 | 2.34 | 1.01 | 2.34 | 0.0 | 0.0 |
| stim_core | xamp.xshift | hv_nmos | 1/0.45 | 3 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xamp.xshift | hv_nmos | 4/0.45 | 6 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xamp.xshift | hv_pmos | 0.3/2 | 2 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xamp.xshift | hv_pmos | 2/0.4 | 2 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xamp.xshift | lv_nmos | 0.3/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xamp.xshift | lv_pmos | 0.6/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xbridge | hv_nmos | 2/0.45 | 8 | 3.60 | 3.60 | 3.60 | 150.5 | 0.0 |
| stim_core | xbridge | hv_nmos | 4/0.45 | 8 | 3.60 | 3.75 | 3.60 | 9.5 | 0.0 |
| stim_core | xbridge | hv_nmos | 5/0.45 | 8 | 2.87 | 3.75 | 3.60 | 0.0 | 0.0 |
| stim_core | xbridge | hv_nmos | 6/0.45 | 4 | 3.60 | 3.71 | 3.60 | 157.5 | 0.0 |
| stim_core | xbridge | hv_pmos | 6/0.4 | 4 | 3.60 | 3.60 | 3.60 | 125.0 | 0.0 |
| stim_core | xbridge | hv_pmos | 8/0.4 | 8 | 3.60 | 3.93 | 3.60 | 57.5 | 0.0 |
| stim_core | xbridge | hv_pmos | 10/0.4 | 12 | 3.60 | 3.79 | 3.60 | 55.0 | 0.0 |
| stim_core | xbridge.xshift | hv_nmos | 1/0.45 | 21 | 3.60 | 3.60 | 3.60 | 157.5 | 0.0 |
| stim_core | xbridge.xshift | hv_nmos | 4/0.45 | 42 | 3.60 | 3.60 | 3.60 | 157.5 | 0.0 |
| stim_core | xbridge.xshift | hv_pmos | 0.3/2 | 14 | 3.60 | 3.60 | 3.60 | 157.5 | 0.0 |
| stim_core | xbridge.xshift | hv_pmos | 2/0.4 | 14 | 3.60 | 3.60 | 3.60 | 157.5 | 0.0 |
| stim_core | xbridge.xshift | lv_nmos | 0.3/0.13 | 7 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xbridge.xshift | lv_pmos | 0.6/0.13 | 7 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xmirror | hv_nmos | 1/0.45 | 7 | 3.60 | 2.87 | 3.60 | 99.5 | 0.0 |
| stim_core | xmirror | hv_nmos | 1/2.5 | 1 | 0.93 | 0.35 | 0.93 | 0.0 | 0.0 |
| stim_core | xmirror | hv_nmos | 4/1 | 3 | 0.77 | 2.05 | 0.93 | 0.0 | 0.0 |
| stim_core | xmirror | hv_nmos | 4/10 | 29 | 0.67 | 2.62 | 0.67 | 0.0 | 0.0 |
| stim_core | xmirror | hv_pmos | 1/0.4 | 3 | 1.58 | 3.62 | 3.60 | 0.0 | 0.0 |
| stim_core | xmirror | hv_pmos | 4/10 | 3 | 2.75 | 2.28 | 2.75 | 0.0 | 55.0 |
| stim_core | xmirror | hv_pmos | 4.04/10 | 1 | 2.75 | 2.29 | 2.75 | 0.0 | 55.0 |
| stim_core | xmirror.xshift | hv_nmos | 1/0.45 | 3 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xmirror.xshift | hv_nmos | 4/0.45 | 6 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xmirror.xshift | hv_pmos | 0.3/2 | 2 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xmirror.xshift | hv_pmos | 2/0.4 | 2 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xmirror.xshift | lv_nmos | 0.3/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xmirror.xshift | lv_pmos | 0.6/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| vddl_monitor | xhold | hv_pmos | 0.3/20 | 1 | 3.60 | 3.60 | 3.60 | 62.8 | 0.2 |
| vddl_monitor | xinv1n | hv_nmos | 1/0.45 | 1 | 3.60 | 3.60 | 3.60 | 61.7 | 0.0 |
| vddl_monitor | xinv1p | hv_pmos | 0.3/0.4 | 1 | 3.60 | 3.60 | 3.60 | 160.0 | 0.7 |
| vddl_monitor | xinv2n | hv_nmos | 1/0.45 | 1 | 3.60 | 3.60 | 3.60 | 160.0 | 0.0 |
| vddl_monitor | xinv2p | hv_pmos | 2/0.4 | 1 | 3.60 | 3.60 | 3.60 | 62.8 | 0.0 |
| vddl_monitor | xinv3n | hv_nmos | 2/0.45 | 1 | 3.60 | 3.60 | 3.60 | 62.8 | 0.0 |
| vddl_monitor | xinv3p | hv_pmos | 4/0.4 | 1 | 3.60 | 3.60 | 3.60 | 160.0 | 0.0 |
| vddl_monitor | xpull | hv_pmos | 0.3/100 | 8 | 2.16 | 10.84 | 2.16 | 0.0 | 0.0 |
| vddl_monitor | xrelease | hv_pmos | 0.3/2 | 1 | 3.60 | 2.11 | 3.60 | 61.7 | 0.0 |
| vddl_monitor | xsense | hv_nmos | 1/0.5 | 1 | 1.32 | 3.60 | 1.32 | 0.0 | 0.8 |
| vddl_monitor | xstore | hv_pmos | 3/3 | 1 | 2.16 | 0.00 | 2.16 | 0.0 | 0.0 |

Gates above 3.3 V, 295 of the 571 hv devices (185 of them among the 253 that are under the rated
length):

| Cell | Group | Type | W/L (um) | Devices above 3.3 V | Gate (V) | Above 3.3 V (us) | Under rated length |
|---|---|---|---|---|---|---|---|
| bias_splitter | xcascodeoff | hv_nmos | 1/0.5 | 1 of 1 | 3.60 | 67.5 | yes |
| bias_splitter | xgateoff | hv_nmos | 1/0.5 | 1 of 1 | 3.60 | 67.5 | yes |
| bias_splitter | xpdiode | hv_pmos | 1/10 | 1 of 1 | 3.37 | 0.3 | no |
| bias_splitter | xpgateoff | hv_pmos | 1/0.5 | 1 of 1 | 3.60 | 67.5 | no |
| bias_splitter | xpsource | hv_pmos | 1/10 | 1 of 1 | 3.37 | 0.3 | no |
| current_dac | xdummy.xcascode | hv_pmos | 1/1 | 7 of 7 | 3.48 | 1.0 | no |
| current_dac | xdump | hv_nmos | 1/0.5 | 6 of 6 | 3.60 | 97.6 | yes |
| current_dac | xgateoff | hv_pmos | 1/0.5 | 1 of 1 | 3.60 | 67.5 | no |
| current_dac | xsteer | hv_nmos | 1/0.5 | 6 of 6 | 3.46 | 109.2 | yes |
| current_dac | xunit.xcascode | hv_pmos | 1/1 | 63 of 63 | 3.59 | 4.5 | no |
| level_shifter | xenable | hv_nmos | 8/0.45 | 8 of 8 | 3.60 | 147.0 | yes |
| level_shifter | xforce | hv_nmos | 1/0.45 | 8 of 8 | 3.60 | 62.8 | yes |
| level_shifter | xloadin | hv_pmos | 0.3/2 | 8 of 8 | 3.60 | 99.5 | no |
| level_shifter | xloadinb | hv_pmos | 0.3/2 | 8 of 8 | 3.60 | 147.0 | no |
| level_shifter | xoutbn | hv_nmos | 1/0.45 | 8 of 8 | 3.60 | 147.0 | yes |
| level_shifter | xoutbp | hv_pmos | 2/0.4 | 8 of 8 | 3.60 | 99.5 | yes |
| level_shifter | xoutn | hv_nmos | 1/0.45 | 8 of 8 | 3.60 | 99.5 | yes |
| level_shifter | xoutp | hv_pmos | 2/0.4 | 8 of 8 | 3.60 | 147.0 | yes |
| stim_core | xamp | hv_nmos | 1/0.45 | 3 of 3 | 3.60 | 99.5 | yes |
| stim_core | xamp.xshift | hv_nmos | 1/0.45 | 3 of 3 | 3.60 | 110.0 | yes |
| stim_core | xamp.xshift | hv_nmos | 4/0.45 | 2 of 6 | 3.60 | 110.0 | yes |
| stim_core | xamp.xshift | hv_pmos | 0.3/2 | 2 of 2 | 3.60 | 110.0 | no |
| stim_core | xamp.xshift | hv_pmos | 2/0.4 | 2 of 2 | 3.60 | 110.0 | yes |
| stim_core | xbridge | hv_nmos | 2/0.45 | 8 of 8 | 3.60 | 150.5 | yes |
| stim_core | xbridge | hv_nmos | 4/0.45 | 8 of 8 | 3.60 | 9.5 | yes |
| stim_core | xbridge | hv_nmos | 6/0.45 | 4 of 4 | 3.60 | 157.5 | yes |
| stim_core | xbridge | hv_pmos | 6/0.4 | 4 of 4 | 3.60 | 125.0 | yes |
| stim_core | xbridge | hv_pmos | 8/0.4 | 8 of 8 | 3.60 | 57.5 | yes |
| stim_core | xbridge | hv_pmos | 10/0.4 | 12 of 12 | 3.60 | 55.0 | yes |
| stim_core | xbridge.xshift | hv_nmos | 1/0.45 | 21 of 21 | 3.60 | 157.5 | yes |
| stim_core | xbridge.xshift | hv_nmos | 4/0.45 | 14 of 42 | 3.60 | 157.5 | yes |
| stim_core | xbridge.xshift | hv_pmos | 0.3/2 | 14 of 14 | 3.60 | 157.5 | no |
| stim_core | xbridge.xshift | hv_pmos | 2/0.4 | 14 of 14 | 3.60 | 157.5 | yes |
| stim_core | xmirror | hv_nmos | 1/0.45 | 7 of 7 | 3.60 | 99.5 | yes |
| stim_core | xmirror.xshift | hv_nmos | 1/0.45 | 3 of 3 | 3.60 | 110.0 | yes |
| stim_core | xmirror.xshift | hv_nmos | 4/0.45 | 2 of 6 | 3.60 | 110.0 | yes |
| stim_core | xmirror.xshift | hv_pmos | 0.3/2 | 2 of 2 | 3.60 | 110.0 | no |
| stim_core | xmirror.xshift | hv_pmos | 2/0.4 | 2 of 2 | 3.60 | 110.0 | yes |
| vddl_monitor | xhold | hv_pmos | 0.3/20 | 1 of 1 | 3.60 | 62.8 | no |
| vddl_monitor | xinv1n | hv_nmos | 1/0.45 | 1 of 1 | 3.60 | 61.7 | yes |
| vddl_monitor | xinv1p | hv_pmos | 0.3/0.4 | 1 of 1 | 3.60 | 160.0 | yes |
| vddl_monitor | xinv2n | hv_nmos | 1/0.45 | 1 of 1 | 3.60 | 160.0 | yes |
| vddl_monitor | xinv2p | hv_pmos | 2/0.4 | 1 of 1 | 3.60 | 62.8 | yes |
| vddl_monitor | xinv3n | hv_nmos | 2/0.45 | 1 of 1 | 3.60 | 62.8 | yes |
| vddl_monitor | xinv3p | hv_pmos | 4/0.4 | 1 of 1 | 3.60 | 160.0 | yes |
| vddl_monitor | xrelease | hv_pmos | 0.3/2 | 1 of 1 | 3.60 | 61.7 | no |

No device under the rated length conducts steadily with more than 1.5 V across it. The longest
such stretch among them is 0.8 us (vddl_monitor xsense, in the power-up), and every other is the
switching of a level shifter, a driver or an inverter. The devices that do conduct steadily with
more than 1.5 V across them, 23 in all, are 1 um long or longer: the splitter's output cascodes,
the core's 10/1 um cascodes, the amplifier's branches and the mirror's PMOS bias units.

Three findings need a note:
- At fast_hot the bias enable edge (4.5 us into the pulse and vddl-loss runs) threw the
  splitter's tail node to 9.9 V for about 10 ns in steps of 0.1 ns, with nothing in the channel
  above vdda to drive it there. The hold rule keeps it out of the tables, and the bare peaks over
  all runs are 4.06 V gate to source and 10.96 V drain to source.
- At slow_cold with vdda at 3.6 V, the node between each DAC unit's source device and its
  cascode fell to -1.2 V for about 230 ns at the bias enable, which puts 4.62 V across the
  source device. This is under the 5.3 V breakdown.
- In the power-up at fast_hot, in either supply order, the nodes between the eight series devices
  of the vddl monitor's pull chain (0.3/100 um PMOS) fell as low as -8.1 V and stayed there for
  tens of microseconds, which puts up to 10.8 V across a chain device. These nodes have no DC path
  but the 1 TOhm shunts while the chain is off, and a p+ diffusion in an n-well at vdda has no
  junction that clamps it below ground. Whether the charge that drives them there is real or an
  artefact of the model at a floating node has not been settled, so it stands open against the
  monitor.

Failures on the way to these runs:
- The first post loaded the pulse run's 864 traces one at a time through spicelib, which read
  the whole 65 MB raw file again for each trace and kept it, and the post was killed at 24 GB.
  gorvane/raw.py now reads every trace in one pass (for every post).
- ngspice in batch mode stops with "no simulations run" on a deck that only lists, so the listing
  deck holds the controls low and runs the standby operating point.
- The power-up bench resets before each supply order, and a reset drops every save, so its
  stress deck first saved every node and no drain current. The saves now go ahead of each tran.
  The same deck's "write stress$order.raw" failed because ngspice reads $order.raw as one
  variable, so each order writes its file from an if.
- Taking the gate to whichever diffusion was farther counted every off device with its drain at
  vdda (344 gates above 3.3 V in the fast_hot pulse), so the source is now taken as the lower
  diffusion of an NMOS and the higher of a PMOS (210 in the same run).

## Sequencer modes

The sequencer now takes either phase order, a second phase of its own code and width, a triphasic
shape and trains, refuses unbalanced programs and raises compliance_flag. Its first version
compiled under Yosys but not under Icarus, because the length functions named an argument `before`,
a SystemVerilog keyword (constraint ordering). The arguments are now `leaving` and `coming`.

The charge check changes what the older testbench cases ask for. A lone phase (one width zero at a
nonzero code) and the random case's unequal widths are unbalanced, so those triggers are now
refused and the cases expect IDLE with param_error at 1. We kept them and added a code-0 twin of
each lone phase, which is balanced, so the skipped states are still timed. The random case now
draws mostly balanced programs, with a second code and width that carry the same charge where one
fits. chan_en low during a pulse used to enter STANDBY at once. The pulse now finishes, and the
chan_en case checks that every pulse ends with a net charge of zero.

An accepted trigger clears compliance_flag on the same edge at which a hit could set it, and the
clear wins. A hit in a phase's last cycle reaches the flag three edges later, so with no SHORT and
a trigger in the first IDLE cycle it is lost. This adds to the detector's own delay, and together
they make the documented miss of the last two cycles of a phase.

The first flow run of the new RTL (flow bench, stock flow, slow and fast corners) met its rows but
gave 2,899 cells and 34,307 um2 of cells against 676 cells and 9,952 um2 before, and took 21
minutes on two cores, nearly all in detailed routing. The refusal checks are about half of the
logic: the two 6 x 10 bit charge products alone are about 6,500 um2 in a quick Yosys mapping to the
typical library. The flow now synthesises for area (ABC_AREA), the state skipping uses a vector of
the states present in the pulse in place of a chain of length lookups, and the period check adds
each gap with its wake. The run then gave 2,421 cells and 27,387 um2 and took 8.8 minutes, with a
hold slack of 0.28 ns slow and 0.12 ns fast.

We checked the testbench against eight slips made by hand in a copy of the first version of the RTL
(blanking one cycle short, no alternation, a train period one cycle long, the flag not cleared by a
trigger, the second phase's polarity ignored, the code-change limit at a 4-cycle gap, a width
spread of 84 refused, and chan_en stopping a pulse at once). Each one failed the bench, with 17 to
1,347 failed checks.

## Pulse modes on transistors

The sequencer's modes need nothing new in the analog channel, so these runs check what the modes
ask of it: an asymmetric pulse's residual, a code change between phases, the model's prediction of
both, and the long-phase limit when the phases differ. Every run below simulates the whole channel
from stim_channel's flat extraction (capacitance only) with the control buffers as schematics, and
the sequencer of commit 67a10a7 where a sequencer is in the deck. The circuits and layout are
those of commit 292954d, before the compliance monitor was added, so comp_hit was tied low in
these decks. With the monitor in the channel and comp_hit wired to the sequencer, the pulse_asym
bench at tt gave the same residual (0.575%) and a clear flag.

### Asymmetric pulse

The pulse_asym bench runs the channel and sequencer as the pulse bench does, with the same load
(5 kOhm and 100 nF). The pulse is anodic first, code 63 for 50 us, a 10-cycle gap, code 25 for
126 us, then 20 cycles of shorting. The post finds the phases from bot_r and bot_w in whichever
order they come, and reads compliance_flag at the end of the run against half of vddl.

| Corner | Anodic (nC) | Cathodic (nC) | Residual (% of 12.6 nC) | compliance_flag | Run time (s) |
|---|---|---|---|---|---|
| tt | 12.657 | -12.729 | 0.575 | 0 | 282 |
| slow_cold | 12.652 | -12.727 | 0.598 | 0 | 526 |
| slow_hot | 12.649 | -12.718 | 0.549 | 0 | 551 |
| fast_hot | 12.665 | -12.737 | 0.566 | 0 | 505 |

The residual is the keep-alive. The cathodic phase is 76 us longer and carries the keep-alive
(0.93 uA at tt) over that time, about 71 pC, and the net charge is cathodic at every corner. The
run times are wall-clock seconds of one ngspice run each on a machine shared with other runs, so
they vary with its load.

### Code step between phases

A change of code between phases must have a gap of at least 5 cycles, which the sequencer spends
in WAKE_A with the sink awake on the other bypass. The wake bench now makes that step twice after
its wake at code 63. At 60 us the bypass moves from top_w and bot_w to top_r and bot_r and the
bits change to code 25 on the same edge, and at 70 us both move back. code_step_settle_us is the
longer of the two times to within 1% of the current settled before the next step.

| Corner | 63 to 25 (us) | 25 to 63 (us) | Code 25 (uA) |
|---|---|---|---|
| tt | 0.191 | 0.432 | 101.03 |
| slow_cold | 0.194 | 0.434 | 101.01 |
| slow_hot | 0.257 | 0.541 | 100.94 |
| fast_hot | 0.195 | 0.474 | 101.09 |

Both steps settle well inside the 5-cycle wake. The first wake's figures did not move (settle_us
2.43 to 2.70 us, bias_settle_us 6.74 to 8.02 us). The run is 80 us against 60 us and holds 4,571
time points against 3,316, so it should take about 38% longer in CI.

### Model of the asymmetric pulse

The model runs the two phases in turn, the second from the double layer that the first left, and
splits the net charge into three parts:
- the keep-alive, the output at code 0 over the width difference,
- the DAC's own error between the two codes, from its group currents and the mirror ratio, with
  code x width balanced,
- the load's response, which is what the output curve takes from either phase against the double
  layer.

The model bench checks it against one short run of its own on the whole channel, anodic first,
code 63 for 25 us then code 25 for 63 us after a 5-cycle wake (benches/model/asym.sp, bias already
up, PWL controls as in the phase deck). The shorter pulse keeps the bench's added time to 73 to
90 s a corner, and its 38 us width difference still leaves about 0.28% of keep-alive.

| Corner | Transistors (%) | Model (%) | Keep-alive part (%) | Error (% of 12.6 nC) |
|---|---|---|---|---|
| tt | -0.2893 | -0.2825 | -0.2818 | 0.0067 |
| slow_cold | -0.3010 | -0.2939 | -0.2938 | 0.0071 |
| slow_hot | -0.2767 | -0.2685 | -0.2684 | 0.0082 |
| fast_hot | -0.2845 | -0.2696 | -0.2641 | 0.0149 |

The DAC part is under 0.0003% at every corner, and the load part is 0.005% at fast_hot and under
0.001% elsewhere. The transistors carry 0.007 to 0.015% more cathodic charge than the model at each
corner. The model leaves out the charge that the switch edges inject, and we did not separate that
share here.

### Long-phase limit for unequal phases

When the second phase starts, the far electrode sits Q1/C - I2 R above vdda, where Q1 is the first
phase's charge and I2 the second phase's current. `make long-phase-asym` first runs
benches/runs/bridge_reverse.sp at fast_hot. It holds each electrode in turn above vdda with the
bridge enabled and every switch off, and the post gives the excess at which the off top switch's
reverse current reaches 1% of each of five phase currents. elec_w and elec_r gave the same figures
to 0.1 mV.

| Code | Phase current (uA) | 1% (uA) | Excess over vdda (V) |
|---|---|---|---|
| 8 | 32 | 0.32 | 0.193 |
| 25 | 100 | 1.00 | 0.229 |
| 32 | 128 | 1.28 | 0.237 |
| 56 | 224 | 2.24 | 0.256 |
| 63 | 252 | 2.52 | 0.260 |

The code-32 figure agrees with the h_bridge block testbench's 0.237 V. The model takes these
limits, rounded down to 10 mV, to flag a phase that starts beyond them.

The target then records one asymmetric pulse at the limit. The sequencer refuses widths more than
84 cycles apart, and a balanced pulse leaves the far electrode above vdda only if its second phase
is longer than RC (500 us). Both hold only for a second-phase code of about 53 or more after a
code-63 first phase, so the run uses code 56, for which the width step of a balanced pulse is
8 cycles (20 mV of excess). benches/runs/variants.py takes the shortest balanced widths whose
Q1/C - I2 R reaches the code-56 limit and writes the deck from the asymmetric pulse bench.

| First phase | Second phase | Q1/C - I2 R (V) | Far electrode over vdda (V) | Charges (nC) | Residual, share of the phase (%) | Run time (s) |
|---|---|---|---|---|---|---|
| 63 x 544 us | 56 x 612 us | 0.251 | 0.237 | 137.82, -137.92 | 0.074 | 1,698 |
| 63 x 552 us | 56 x 621 us | 0.271 | 0.248 | 139.84, -139.96 | 0.083 | 1,103 |

Both runs are anodic first at fast_hot. The first took the widths nearest the limit and came
short of it, because the on top switch's drop and the reverse current through the access
resistance keep the far electrode 14 to 23 mV under Q1/C - I2 R. The target now rounds up, and the
second run starts 8 mV under the limit. The residual stays far inside 1% of the phase charge,
because the far electrode falls at I2/C (2.24 V/ms) once the phase starts. The sweep's reverse
current falls by a factor e for about every 32 mV, so by our estimate it decays in about 15 us. The model, which leaves the reverse current out, predicts 77.7 and
78.9 pC of net cathodic charge with the fast_hot parameters, against 102.1 and 116.3 pC on
transistors.

For the datasheet, Q1/C - I2 R must stay at or below the excess in the table at the second
phase's current. For equal phases this is I x (t/C - R), as before.

## Compliance monitor

The monitor compares the M4 gate with a threshold that tracks vdda. xsense (0.3/2 um PMOS,
source on vdda, gate on m4g) pulls the sense node up against xlimit, a 0.3/20 um NMOS whose
gate sits on vddl and whose 0.1 to 0.4 uA sets both the supply current and the trip point.
Once m4g comes within about 0.9 V of vdda, xsense can no longer carry that current, sense falls
and an inverter on vddl raises comp_hit. xswitch cuts the path and xhold holds sense at vdda
while the monitor is disabled, so in standby it draws only leakage and comp_hit stays low.

We chose a tracking threshold after reading the M4 gate in the stim_core cell bench (core,
extracted, four corners). At full scale and 1.0 V of headroom it sits at 1.12 to 1.24 V. At the
compliance it is at 2.60 to 3.16 V, 0.40 to 0.44 V below vdda, and 50 mV of headroom above
the compliance it is back at 1.48 to 1.60 V. The threshold of 0.84 to 0.93 V below vdda falls
in the middle of that steep stretch, and it is more than 0.8 V above the gate's full-scale level
at every corner.

| Corner | Threshold (V) | Delay (ns) | Supply enabled (uA) | Supply disabled (nA) |
|---|---|---|---|---|
| tt | 2.399 | 92 | 0.229 | 0.11 |
| slow_cold | 2.133 | 137 | 0.105 | 0.10 |
| slow_hot | 2.165 | 128 | 0.127 | 0.11 |
| fast_hot | 2.673 | 77 | 0.398 | 0.37 |

These are from the block testbench (benches/blocks/compliance_monitor_tb.sp, schematic). The
cell's own bench on its extraction gave thresholds of 2.17 to 2.71 V and delays of 143 to 347 ns
(signoff/compliance_monitor.toml, four corners).

The core bench on the drawn channel (signoff/stim_channel.toml, extracted) gives:

| Corner | compliance_v (V) | flag_headroom_v (V) | flag_above_compliance_v (V) |
|---|---|---|---|
| tt | 0.2084 | 0.2175 | 0.0091 |
| slow_cold | 0.2124 | 0.2225 | 0.0101 |
| slow_hot | 0.2568 | 0.2675 | 0.0107 |
| fast_hot | 0.2217 | 0.2275 | 0.0058 |

comp_hit moves from low to high within one 5 mV step of the sweep, so flag_headroom_v is
resolved to about 2.5 mV. Note that the margin above the compliance is small in headroom but
large on the M4 gate (0.27 V at slow_hot, 0.49 V at fast_hot), because the gate climbs most of
its range in the last 50 mV.

With the monitor on m4g, the signoff/gorvane.toml runs (extracted channel) gave an overhead of
54.77 uA at tt, 54.62 uA at slow_hot and 54.98 uA at fast_hot, standby of at most 20.83 nA
(fast_hot), and a boost loop phase margin of at least 67.84 deg at tt (stability bench, code 1,
0.6 V of headroom).

Failures met:
- The first xsense (1/0.5 um) tripped at 0.53 to 0.68 V below vdda (block testbench,
  schematic), which left only 0.1 V on the M4 gate between the threshold and its level at the
  compliance at fast_hot. A 0.3/2 um device needs a larger source-gate voltage for the same
  current, which moved the threshold to 0.84 to 0.93 V below vdda.
- xhold and xoutp were first 0.5 um long. A single finger of that length broke the M1 spacing
  between its top gate contact and its strips, so both are 0.6 um.
- The stim_core cell wake bench then stopped at tt with "timestep too small" on ok at the wake
  edge, with 20 ns steps (the other corners ran). The monitor's level shifter adds one more gate
  on ok. With 10 ns steps all four corners ran through, with settling of 1.57 to 1.76 us.
- In the wake bench (signoff/gorvane.toml, leaves extracted) the M4 gate's wire load rose from
  4.5 to 7.5 fF with the jog down to the monitor. With 7.5 fF the run stopped at tt with
  "timestep too small" on iref at the wake edge, with or without the monitor, while the monitor
  with the old 4.5 fF ran through (2.52 us, against 2.53 us without it). slow_cold, slow_hot and
  fast_hot ran through with 7.5 fF and the monitor (2.63, 2.70 and 2.41 us). The same deck with a
  10 ns maximum step in place of 20 ns ran through at tt (2.51 us, run by hand with the step
  changed), which the deck does not have yet.

## Compliance run

The compliance_run bench drives the whole channel and the sequencer with a code-63 pulse of
100/10/100 us into 5 kOhm and 10 nF, and stops at the end of the cathodic phase, because the
anodic phase would start with the far electrode well above vdda. At tt (extracted channel) the
phase delivered 23.87 nC against 25.2 nC programmed, as the double layer ran the sink out of
headroom, and compliance_flag was set. The run took 220 s at tt on a loaded machine.

## Wake bench stalled with the monitor's wire

The compliance monitor put about 3 fF more wire on the M4 gate (7.5 fF against 4.5 fF in
`benches/core_wires.sp`), and the wake bench then stopped at tt with "timestep too small" on iref
at the wake edge. Holding the step to 10 ns got past the wake edge but stopped at the first code
step (60 us), again on iref. A 5 ns output step with 10 ns steps stopped at the wake edge, and
20 ns steps with xmu=0.1 at the second code step. 5 ns steps with xmu=0.2 and 10 ns steps with
xmu=0.1 both ran through at tt, and the bench takes the second, which also ran through at the
other three corners. The stall follows the integration settings, not the circuit: the runs that
got through agree on every figure within 0.02 us (settle_us 2.510 and 2.515 us at tt).

## Mismatch draws moved by the compliance monitor

A seed draws values in the order of the netlist's devices, so the monitor's devices in the
extracted channel changed every sample's draws. The transfer bench's 30 samples (tt, extracted
channel, `signoff sim` before the clean-clone run) now give full scale 247.90 to 256.15 uA, INL at
most 0.225 LSB and code 0 from 0.755 to 1.204 uA, against 244.94 to 256.16 uA, 0.264 LSB and 0.682
to 1.113 uA before. The spread is the same in kind, and sample 28 is no longer the one near the
lower limit. The model's 30 samples moved likewise (full scale 247.95 to 257.94 uA, INL at most
0.333 LSB).

## Model's asymmetric run stalled at slow_hot

The first clean-clone run with the compliance monitor in the channel (bce005f) stopped the model
bench's asymmetric deck at slow_hot with "timestep too small" at 1.004 us, just after the wake
edge, on the bias_en buffer. The deck had run through at every corner on the channel without the
monitor, and the phase deck, with the same edges, still ran through. We reran the deck by hand at
slow_hot with 20 ns and 5 ns source edges, with 10 ns steps, and with trapezoidal integration at
xmu=0.1. The 20 ns and 5 ns edges and the trapezoidal run got through (the 10 ns steps were not
run to the end). The deck now takes 20 ns edges, the smallest change, and ran through at the
other three corners by hand too. As with the wake bench, the stall follows the source edges and
the integration, not the circuit.

## Device stress on the drawn channel

`make stress` now takes the whole channel from stim_channel's flat extraction, as the channel
benches do, so every leaf is drawn. The listing gives 730 MOS devices (694 hv). A flat device has no
instance path, so benches/runs/stress.py places it by its nets: the block and group that most of its
gate, drain and source names carry, then a net between blocks (ib_dac to the DAC's dummies,
ib_mirror and `a` to the mirror, ib_amp to the amplifier, ok and okb to the monitor), then a
neighbour on an unnamed net. The 19 devices with every terminal on vss are listed as tied off. A
block's own devices go under "own", and the level shifters stay with their block, so these groups
are coarser than the schematic ones of the first stress run. The runs also save every node of the
extraction, and the post lists each node that stays more than 0.7 V above vdda or below vss for more
than 50 ns.

Every figure below is the worst over stress_pulse, stress_powerup and stress_vddl_loss at fast_hot
and stress_pulse at slow_cold with vdda at 3.6 V, from the circuits and layout of daba7ac. The first
`make stress` stopped when the posts of the fast_hot pulse and power-up failed (see below). After
the fixes, `make stress` at 07493b8 ran through and printed the tables below, identical to those of
the first runs with their posts rerun by hand. They replace the figures of the first stress run
above.

| Cell | Group | Type | W/L (um) | Devices | Gate (V) | Drain-source (V) | Gate-bulk (V) | Above 3.3 V (us) | Steady, over 1.5 V (us) |
|---|---|---|---|---|---|---|---|---|---|
| Cell | Group | Type | W/L (um) | Devices | Gate (V) | Drain-source (V) | Gate-bulk (V) | Above 3.3 V (us) | Steady, over 1.5 V (us) |
|---|---|---|---|---|---|---|---|---|---|
| bias_splitter | own | hv_nmos | 1/10 | 1 | 1.99 | 1.99 | 1.99 | 0.0 | 1.0 |
| bias_splitter | own | hv_nmos | 1.2/0.6 | 3 | 3.60 | 3.60 | 3.60 | 67.5 | 0.0 |
| bias_splitter | own | hv_nmos | 2/1 | 12 | 1.86 | 3.86 | 1.99 | 0.0 | 0.8 |
| bias_splitter | own | hv_nmos | 2/10 | 1 | 2.23 | 3.60 | 2.23 | 0.0 | 145.7 |
| bias_splitter | own | hv_nmos | 2/20 | 12 | 2.23 | 0.91 | 2.23 | 0.0 | 0.0 |
| bias_splitter | own | hv_pmos | 1/0.5 | 1 | 3.60 | 3.37 | 3.60 | 67.5 | 0.0 |
| bias_splitter | own | hv_pmos | 1/10 | 2 | 3.37 | 3.60 | 3.37 | 0.3 | 147.0 |
| bias_splitter | xshift | hv_nmos | 1/0.45 | 3 | 3.60 | 3.60 | 3.60 | 147.0 | 0.0 |
| bias_splitter | xshift | hv_nmos | 4/0.45 | 6 | 3.60 | 3.60 | 3.60 | 147.0 | 0.0 |
| bias_splitter | xshift | hv_pmos | 0.3/2 | 2 | 3.60 | 3.60 | 3.60 | 147.0 | 0.0 |
| bias_splitter | xshift | hv_pmos | 2/0.4 | 2 | 3.60 | 3.60 | 3.60 | 147.0 | 0.0 |
| bias_splitter | xshift | lv_nmos | 0.3/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| bias_splitter | xshift | lv_pmos | 0.6/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| current_dac | dummies | hv_pmos | 1/1 | 40 | 3.47 | 3.59 | 3.47 | 1.0 | 0.0 |
| current_dac | dummies | hv_pmos | 1/10 | 40 | 0.06 | 3.59 | 0.00 | 0.0 | 0.0 |
| current_dac | own | hv_nmos | 1/0.6 | 12 | 3.60 | 3.59 | 3.60 | 109.1 | 0.0 |
| current_dac | own | hv_pmos | 1/0.5 | 1 | 3.60 | 1.83 | 3.60 | 67.5 | 0.0 |
| current_dac | own | hv_pmos | 1/1 | 65 | 3.59 | 3.59 | 3.47 | 4.6 | 1.9 |
| current_dac | own | hv_pmos | 1/10 | 65 | 1.83 | 4.44 | 1.83 | 0.0 | 0.6 |
| current_dac | xshift | hv_nmos | 1/0.45 | 21 | 3.60 | 3.60 | 3.60 | 147.0 | 0.0 |
| current_dac | xshift | hv_nmos | 4/0.45 | 42 | 3.60 | 3.60 | 3.60 | 147.0 | 0.0 |
| current_dac | xshift | hv_pmos | 0.3/2 | 14 | 3.60 | 3.60 | 3.60 | 147.0 | 0.0 |
| current_dac | xshift | hv_pmos | 2/0.4 | 14 | 3.60 | 3.60 | 3.60 | 147.0 | 0.0 |
| current_dac | xshift | lv_nmos | 0.3/0.13 | 7 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| current_dac | xshift | lv_pmos | 0.6/0.13 | 7 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_channel | tied off | hv_nmos | 2/20 | 2 | 0.00 | 0.00 | 0.00 | 0.0 | 0.0 |
| stim_channel | tied off | hv_nmos | 4/10 | 1 | 0.00 | 0.00 | 0.00 | 0.0 | 0.0 |
| stim_channel | tied off | hv_nmos | 10/3 | 16 | 0.00 | 0.00 | 0.00 | 0.0 | 0.0 |
| stim_core | own | hv_nmos | 10/1 | 4 | 1.06 | 2.75 | 1.21 | 0.0 | 54.7 |
| stim_core | own | hv_nmos | 10/3 | 9 | 1.28 | 2.57 | 1.28 | 0.0 | 0.3 |
| stim_core | own | hv_pmos | 0.3/2 | 1 | 3.60 | 0.29 | 3.60 | 99.6 | 0.0 |
| stim_core | xamp | hv_nmos | 1/0.45 | 3 | 3.60 | 1.23 | 3.60 | 99.5 | 0.0 |
| stim_core | xamp | hv_nmos | 1/14 | 1 | 1.23 | 1.23 | 1.23 | 0.0 | 0.0 |
| stim_core | xamp | hv_nmos | 2/16 | 10 | 1.08 | 3.38 | 1.08 | 0.0 | 53.1 |
| stim_core | xamp | hv_nmos | 4/1 | 2 | 1.10 | 3.40 | 1.23 | 0.0 | 53.8 |
| stim_core | xamp | hv_pmos | 1/0.4 | 2 | 1.52 | 3.61 | 3.60 | 0.0 | 0.0 |
| stim_core | xamp | hv_pmos | 1/14 | 1 | 1.71 | 1.71 | 1.71 | 0.0 | 53.1 |
| stim_core | xamp | hv_pmos | 2/0.4 | 1 | 2.42 | 3.60 | 3.60 | 0.0 | 0.0 |
| stim_core | xamp | hv_pmos | 2/4 | 8 | 2.50 | 2.50 | 2.50 | 0.0 | 54.6 |
| stim_core | xamp | hv_pmos | 2/8 | 4 | 1.43 | 0.93 | 1.43 | 0.0 | 0.0 |
| stim_core | xamp | hv_pmos | 4/1 | 2 | 1.32 | 3.51 | 1.71 | 0.0 | 53.8 |
| stim_core | xamp | hv_pmos | 10/1.6 | 14 | 2.40 | 1.44 | 2.40 | 0.0 | 0.0 |
| stim_core | xamp.xshift | hv_nmos | 1/0.45 | 3 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xamp.xshift | hv_nmos | 4/0.45 | 6 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xamp.xshift | hv_pmos | 0.3/2 | 2 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xamp.xshift | hv_pmos | 2/0.4 | 2 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xamp.xshift | lv_nmos | 0.3/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xamp.xshift | lv_pmos | 0.6/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xbridge | hv_nmos | 2/0.45 | 8 | 3.60 | 3.60 | 3.60 | 150.5 | 0.0 |
| stim_core | xbridge | hv_nmos | 4/0.45 | 8 | 3.60 | 3.75 | 3.60 | 9.5 | 0.0 |
| stim_core | xbridge | hv_nmos | 5/0.45 | 8 | 2.87 | 3.75 | 3.60 | 0.0 | 0.0 |
| stim_core | xbridge | hv_nmos | 6/0.45 | 4 | 3.60 | 3.71 | 3.60 | 157.5 | 0.0 |
| stim_core | xbridge | hv_pmos | 6/0.4 | 4 | 3.60 | 3.60 | 3.60 | 125.0 | 0.0 |
| stim_core | xbridge | hv_pmos | 8/0.4 | 8 | 3.60 | 3.93 | 3.60 | 57.5 | 0.0 |
| stim_core | xbridge | hv_pmos | 10/0.4 | 12 | 3.60 | 3.79 | 3.60 | 55.0 | 0.0 |
| stim_core | xbridge.xshift | hv_nmos | 1/0.45 | 21 | 3.60 | 3.60 | 3.60 | 157.5 | 0.0 |
| stim_core | xbridge.xshift | hv_nmos | 4/0.45 | 42 | 3.60 | 3.60 | 3.60 | 157.5 | 0.0 |
| stim_core | xbridge.xshift | hv_pmos | 0.3/2 | 14 | 3.60 | 3.60 | 3.60 | 157.5 | 0.0 |
| stim_core | xbridge.xshift | hv_pmos | 2/0.4 | 14 | 3.60 | 3.60 | 3.60 | 157.5 | 0.0 |
| stim_core | xbridge.xshift | lv_nmos | 0.3/0.13 | 7 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xbridge.xshift | lv_pmos | 0.6/0.13 | 7 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xcompliance | hv_nmos | 0.3/0.6 | 2 | 3.60 | 3.60 | 3.60 | 160.0 | 0.0 |
| stim_core | xcompliance | hv_nmos | 0.3/20 | 1 | 1.32 | 2.65 | 1.32 | 0.0 | 0.0 |
| stim_core | xcompliance | hv_pmos | 0.3/0.6 | 1 | 3.60 | 0.29 | 3.60 | 99.5 | 0.0 |
| stim_core | xcompliance | hv_pmos | 1/0.6 | 1 | 3.60 | 1.32 | 3.60 | 62.7 | 0.0 |
| stim_core | xcompliance.xshift | hv_nmos | 1/0.45 | 3 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xcompliance.xshift | hv_nmos | 4/0.45 | 6 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xcompliance.xshift | hv_pmos | 0.3/2 | 2 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xcompliance.xshift | hv_pmos | 2/0.4 | 2 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xcompliance.xshift | lv_nmos | 0.3/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xcompliance.xshift | lv_pmos | 0.6/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xmirror | hv_nmos | 1/0.45 | 7 | 3.60 | 2.87 | 3.60 | 99.5 | 0.0 |
| stim_core | xmirror | hv_nmos | 1/2.5 | 1 | 0.92 | 0.35 | 0.92 | 0.0 | 0.0 |
| stim_core | xmirror | hv_nmos | 4/1 | 3 | 0.77 | 1.98 | 0.92 | 0.0 | 0.0 |
| stim_core | xmirror | hv_nmos | 4/10 | 29 | 0.67 | 2.57 | 0.67 | 0.0 | 0.0 |
| stim_core | xmirror | hv_pmos | 1/0.4 | 3 | 1.58 | 3.62 | 3.60 | 0.0 | 0.0 |
| stim_core | xmirror | hv_pmos | 4/10 | 5 | 2.70 | 2.70 | 2.70 | 0.0 | 55.0 |
| stim_core | xmirror | hv_pmos | 4.04/10 | 1 | 2.70 | 2.29 | 2.70 | 0.0 | 55.0 |
| stim_core | xmirror.xshift | hv_nmos | 1/0.45 | 3 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xmirror.xshift | hv_nmos | 4/0.45 | 6 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xmirror.xshift | hv_pmos | 0.3/2 | 2 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xmirror.xshift | hv_pmos | 2/0.4 | 2 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xmirror.xshift | lv_nmos | 0.3/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xmirror.xshift | lv_pmos | 0.6/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| vddl_monitor | own | hv_nmos | 1.2/0.6 | 1 | 1.32 | 3.60 | 1.32 | 0.0 | 0.9 |
| vddl_monitor | own | hv_nmos | 1.4/0.6 | 2 | 3.60 | 3.60 | 3.60 | 160.0 | 0.1 |
| vddl_monitor | own | hv_nmos | 2.7/0.6 | 1 | 3.60 | 3.60 | 3.60 | 62.8 | 0.0 |
| vddl_monitor | own | hv_pmos | 0.3/2 | 1 | 3.60 | 2.16 | 3.60 | 61.3 | 0.0 |
| vddl_monitor | own | hv_pmos | 0.3/20 | 1 | 3.60 | 3.60 | 3.60 | 62.8 | 0.2 |
| vddl_monitor | own | hv_pmos | 0.3/100 | 8 | 2.10 | 9.74 | 2.10 | 0.0 | 0.0 |
| vddl_monitor | own | hv_pmos | 0.5/0.6 | 1 | 3.60 | 3.60 | 3.60 | 160.0 | 0.7 |
| vddl_monitor | own | hv_pmos | 3/0.6 | 1 | 3.60 | 3.60 | 3.60 | 62.8 | 0.0 |
| vddl_monitor | own | hv_pmos | 3/3 | 1 | 2.10 | 0.00 | 2.10 | 0.0 | 0.0 |
| vddl_monitor | own | hv_pmos | 6/0.6 | 1 | 3.60 | 3.60 | 3.60 | 160.0 | 0.0 |

Gates above 3.3 V, 349 of the 694 hv devices (180 of them among the 266 that are under the rated
length):

| Cell | Group | Type | W/L (um) | Devices above 3.3 V | Gate (V) | Above 3.3 V (us) | Under rated length |
|---|---|---|---|---|---|---|---|
| bias_splitter | own | hv_nmos | 1.2/0.6 | 2 of 3 | 3.60 | 67.5 | no |
| bias_splitter | own | hv_pmos | 1/0.5 | 1 of 1 | 3.60 | 67.5 | no |
| bias_splitter | own | hv_pmos | 1/10 | 2 of 2 | 3.37 | 0.3 | no |
| bias_splitter | xshift | hv_nmos | 1/0.45 | 3 of 3 | 3.60 | 147.0 | yes |
| bias_splitter | xshift | hv_nmos | 4/0.45 | 2 of 6 | 3.60 | 147.0 | yes |
| bias_splitter | xshift | hv_pmos | 0.3/2 | 2 of 2 | 3.60 | 147.0 | no |
| bias_splitter | xshift | hv_pmos | 2/0.4 | 2 of 2 | 3.60 | 147.0 | yes |
| current_dac | dummies | hv_pmos | 1/1 | 40 of 40 | 3.47 | 1.0 | no |
| current_dac | own | hv_nmos | 1/0.6 | 12 of 12 | 3.60 | 109.1 | no |
| current_dac | own | hv_pmos | 1/0.5 | 1 of 1 | 3.60 | 67.5 | no |
| current_dac | own | hv_pmos | 1/1 | 63 of 65 | 3.59 | 4.6 | no |
| current_dac | xshift | hv_nmos | 1/0.45 | 21 of 21 | 3.60 | 147.0 | yes |
| current_dac | xshift | hv_nmos | 4/0.45 | 14 of 42 | 3.60 | 147.0 | yes |
| current_dac | xshift | hv_pmos | 0.3/2 | 14 of 14 | 3.60 | 147.0 | no |
| current_dac | xshift | hv_pmos | 2/0.4 | 14 of 14 | 3.60 | 147.0 | yes |
| stim_core | own | hv_pmos | 0.3/2 | 1 of 1 | 3.60 | 99.6 | no |
| stim_core | xamp | hv_nmos | 1/0.45 | 3 of 3 | 3.60 | 99.5 | yes |
| stim_core | xamp.xshift | hv_nmos | 1/0.45 | 3 of 3 | 3.60 | 110.0 | yes |
| stim_core | xamp.xshift | hv_nmos | 4/0.45 | 2 of 6 | 3.60 | 110.0 | yes |
| stim_core | xamp.xshift | hv_pmos | 0.3/2 | 2 of 2 | 3.60 | 110.0 | no |
| stim_core | xamp.xshift | hv_pmos | 2/0.4 | 2 of 2 | 3.60 | 110.0 | yes |
| stim_core | xbridge | hv_nmos | 2/0.45 | 8 of 8 | 3.60 | 150.5 | yes |
| stim_core | xbridge | hv_nmos | 4/0.45 | 8 of 8 | 3.60 | 9.5 | yes |
| stim_core | xbridge | hv_nmos | 6/0.45 | 4 of 4 | 3.60 | 157.5 | yes |
| stim_core | xbridge | hv_pmos | 6/0.4 | 4 of 4 | 3.60 | 125.0 | yes |
| stim_core | xbridge | hv_pmos | 8/0.4 | 8 of 8 | 3.60 | 57.5 | yes |
| stim_core | xbridge | hv_pmos | 10/0.4 | 12 of 12 | 3.60 | 55.0 | yes |
| stim_core | xbridge.xshift | hv_nmos | 1/0.45 | 21 of 21 | 3.60 | 157.5 | yes |
| stim_core | xbridge.xshift | hv_nmos | 4/0.45 | 14 of 42 | 3.60 | 157.5 | yes |
| stim_core | xbridge.xshift | hv_pmos | 0.3/2 | 14 of 14 | 3.60 | 157.5 | no |
| stim_core | xbridge.xshift | hv_pmos | 2/0.4 | 14 of 14 | 3.60 | 157.5 | yes |
| stim_core | xcompliance | hv_nmos | 0.3/0.6 | 1 of 2 | 3.60 | 160.0 | no |
| stim_core | xcompliance | hv_pmos | 0.3/0.6 | 1 of 1 | 3.60 | 99.5 | no |
| stim_core | xcompliance | hv_pmos | 1/0.6 | 1 of 1 | 3.60 | 62.7 | no |
| stim_core | xcompliance.xshift | hv_nmos | 1/0.45 | 3 of 3 | 3.60 | 110.0 | yes |
| stim_core | xcompliance.xshift | hv_nmos | 4/0.45 | 2 of 6 | 3.60 | 110.0 | yes |
| stim_core | xcompliance.xshift | hv_pmos | 0.3/2 | 2 of 2 | 3.60 | 110.0 | no |
| stim_core | xcompliance.xshift | hv_pmos | 2/0.4 | 2 of 2 | 3.60 | 110.0 | yes |
| stim_core | xmirror | hv_nmos | 1/0.45 | 7 of 7 | 3.60 | 99.5 | yes |
| stim_core | xmirror.xshift | hv_nmos | 1/0.45 | 3 of 3 | 3.60 | 110.0 | yes |
| stim_core | xmirror.xshift | hv_nmos | 4/0.45 | 2 of 6 | 3.60 | 110.0 | yes |
| stim_core | xmirror.xshift | hv_pmos | 0.3/2 | 2 of 2 | 3.60 | 110.0 | no |
| stim_core | xmirror.xshift | hv_pmos | 2/0.4 | 2 of 2 | 3.60 | 110.0 | yes |
| vddl_monitor | own | hv_nmos | 1.4/0.6 | 2 of 2 | 3.60 | 160.0 | no |
| vddl_monitor | own | hv_nmos | 2.7/0.6 | 1 of 1 | 3.60 | 62.8 | no |
| vddl_monitor | own | hv_pmos | 0.3/2 | 1 of 1 | 3.60 | 61.3 | no |
| vddl_monitor | own | hv_pmos | 0.3/20 | 1 of 1 | 3.60 | 62.8 | no |
| vddl_monitor | own | hv_pmos | 0.5/0.6 | 1 of 1 | 3.60 | 160.0 | no |
| vddl_monitor | own | hv_pmos | 3/0.6 | 1 of 1 | 3.60 | 62.8 | no |
| vddl_monitor | own | hv_pmos | 6/0.6 | 1 of 1 | 3.60 | 160.0 | no |

No device under the rated length conducts steadily with more than 1.5 V across it. The bare peaks
before the 50 ns hold are 4.58 V from gate to source and 9.86 V from drain to source, the latter in
the monitor's chain.

Nodes more than 0.7 V beyond a rail for more than 50 ns (the table step rerun on the same run
folders once the causes were reworded, with the same figures):

| Node | Side | Peak (V) | Longest stretch (us) | Starts (us) | Run | Cause |
|---|---|---|---|---|---|---|
| 6 nodes (xmonitor_chain6, xmonitor_chain7 and others) | below vss | -6.73 to -1.79 | up to 2.50 | 25.49 to 38.24 | stress_powerup fast_hot vdda first | inner node of the vddl monitor's pull chain, left floating while the chain is off, which gives the next chain device its drain's share of channel charge as that device turns on |
| 50 nodes (net_85_67_256_84_m3, net_72_17_235_84_m3 and others) | below vss | -1.55 to -1.52 | up to 59.75 | 36.90 to 36.91 | stress_pulse fast_hot | M3 pieces of the current_dac array that reach no device, each coupled mostly to the DAC's gate line |
| 20 nodes (vddl, xcore_xcompliance_xshift_inb and others) | above vdda | 1.32 to 1.32 | up to 16.41 | 6.30 to 6.30 | stress_powerup fast_hot vddl first | logic node at vddl while vdda is still down, vddl first |
| 63 nodes (net_72_5_171_9, net_126_5_255_9 and others) | below vss | -1.00 to -1.00 | up to 0.09 | 4.77 to 4.77 | stress_pulse slow_cold_vdd_3.6 | node between a DAC unit's source device and its cascode, at 0 V in standby and pulled down through the source device's gate by the DAC gate line falling at the bias enable, until that device turns on |

Notes on the list:
- The chain nodes are the finding of the first stress run, shallower on the drawn monitor (-6.73 V
  against -8.1 V) because the wire adds capacitance to them. Their cause and a remedy are in the
  next section. They put 9.74 V across a chain device for about 1 us, above the 5.3 V breakdown.
- The DAC's unit nodes sit at 0 V in standby with both unit devices off. At the bias enable the DAC
  gate line falls from vdda, and each node follows it through its source device's gate to -1.00 V
  for about 90 ns, until that device turns on and lifts it. This is the -1.2 V dip of the first
  stress run, now shorter and shallower. It puts 4.44 V across the source device.
- The 50 floating pieces are M3 in the current_dac array that reach no device (signoff ties each to
  vss through 1e15 Ohm). The DAC's own extraction has 50 of them, in four columns 13.5 um apart and
  rows 7 um apart, each coupled mostly to the gate line (about 0.48 fF). They fall with the gate
  line at the bias enable, to between -1.3 and -1.55 V, and stay near -0.9 V, since nothing else
  holds them. No device sees it, but the layout script of current_dac should tie them or leave them
  out.
- In the vddl-first power-up the logic nodes stand at vddl for about 16 us while vdda is still 0.
  They are vddl itself, comp_hit and the output of each level shifter's input inverter. This is the
  supply order, not a fault.
- No electrode passes vdda by 0.7 V in these runs. The long-phase runs, which are not part of the
  stress runs, hold an electrode up to 0.26 V above vdda.

Failures on the way to these runs:
- The first posts stopped on v(xchannel.x317.1), the plate of the amplifier's MIM capacitor behind
  its series resistance, which ngspice does not save by that name. Numbered nodes inside a kit
  device's own subcircuit are now left out of the node list.
- The first table split the floating M3 pieces and the vddl-first logic nodes into one line each (70
  lines). Nodes of one cause, side and run now share a line once there are more than three of them.

## Pull chain below ground

The stress power-up put the inner nodes of the vddl monitor's pull chain (eight 0.3/100 um hv PMOS
in series, gates on `reservoir`) far below ground. `make monitor-powerup` reproduces it on the
schematic. Its deck (benches/runs/monitor_powerup.sp) ramps the supplies as the power-up bench does,
either one first, with the project's vddl_monitor loaded by the channel's 18 level shifters. Beside
it are three copies of the monitor as it stands at daba7ac, each defined in the deck: one with
ammeters on both sides of chain7, one with the remedy below, and one with the chain in the kit's
non-quasi-static model (rfmode=1). The deck reruns unchanged on whatever circuits/vddl_monitor.sp
holds, and its post prints the lowest node inside each instance.

| Corner | vdda first (V) | vddl first (V) | Chain in the non-quasi-static model (V) | Chain nodes clamped (V) |
|---|---|---|---|---|
| tt | -9.04 | -6.71 | -2.08 | -0.46 |
| slow_cold | -9.24 | -6.17 | -1.47 | -0.52 |
| slow_hot | -7.84 | -6.38 | -2.11 | -0.43 |
| fast_hot | -8.06 | -6.77 | -2.41 | -0.36 |

The first two columns are the lowest node inside the project's vddl_monitor in each supply order,
and the last two the lowest inside each copy over both orders (schematic, `make monitor-powerup`
with the deck of 848c4d8, and fast_hot again with the deck of 345f418, which gave the same figures).

The chain is off while the store holds `reservoir` at vdda. It turns on from the top, where xpull8's
source is vdda, once vdda passes the reservoir by a threshold (vddl first, with the reservoir held
near 2.1 V) or once the reservoir falls to vddl plus a threshold as vddl comes up (vdda first). Each
device has about 171 fF of gate-to-channel capacitance (the model's cox), while an inner node has
about 0.15 fF of its own (the charge that left chain7 over the voltage it fell), from two 0.1 um2
junctions and the overlap of an off neighbour. As a device inverts, the quasi-static PSP model takes
its drain's share of the new channel charge from its drain, which is the next inner node down. In
the probed copy at fast_hot (vdda first), from the start of the run to chain7's lowest point (-7.41
V), xpull8 took 1.46 fC out of chain7 through its drain, and only 0.07 fC of that was channel
current. The rest is its drain's share of its own channel charge. xpull7's source gave 1.53 fC back
as its capacitances discharged. The node has nothing to give but the capacitance of xpull7, so it
falls until xpull8's channel current catches up. The dip then walks down the chain one node at a
time (chain7 at 25 us, chain1 at 42 us, vdda first) as each device turns on.

Silicon fills a 100 um channel from its source over a transit time that we estimate at a few
microseconds (L squared over mobility times overdrive), and a p+ diffusion that sits below the
channel cannot feed it. The non-quasi-static model, which lets the channel fill from its source,
still pulls the nodes to between -1.47 and -2.41 V. We therefore expect silicon to dip less than the
quasi-static model shows, but still past the 0.7 V margin. On the drawn channel the wire capacitance
of the chain nodes makes the dip shallower (-6.73 V at fast_hot in the stress power-up, against
-8.06 V here).

The remedy is a defined level for the seven inner nodes. In the clamped copy an hv NMOS of 0.3/0.6
um, with its gate and its other diffusion on vss, sits at each inner node. It is off while the node
is above ground, so the chain's current and the reservoir's level are unchanged (chain1 within 0.4
mV, reservoir 1.8091 V against 1.8092 V at the end of the fast_hot run), and it holds the node
within a threshold of vss while the next device turns on (-0.30 to -0.52 V over the four corners).
The clamps need a p-substrate place beside the chain's n-well. Cutting the coupling instead would
take a chain with no inner diffusions (one long gate), or by our estimate a few hundred fF on each
inner node, since the node must supply about 0.4 of a device's 171 fF times its overdrive. The
monitor that replaces this one should either clamp its chain nodes this way or avoid floating series
diffusions, and be rerun with `make monitor-powerup`.

The redesigned monitor keeps a chain of eight 0.3/100 um PMOS, now as an always-on reference with
its gates on vss, and puts a 2/2 um gate capacitor to vdda on each of its seven inner nodes. Its
chain turns on with vdda, and the capacitors carry the inner nodes up with vdda instead of leaving
them to the channel charge. Rerun with `make monitor-powerup` on the circuits of d8ac119 (schematic,
both supply orders), the lowest inner node was -0.012 mV at tt, -0.010 mV at slow_cold, -0.042 mV
at slow_hot and -0.34 mV at fast_hot, so the chain's nodes stay at their DC level through the
power-up and the clamps above were not needed.

## Slow loss of vddl

`make vddl-slow-loss` runs the pulse bench's code-63, 50/10/50 us pulse on the extracted channel
with vddl falling from its corner value to 0 V over 200 us, from 25 us into the cathodic phase (66.5
us), at slow_cold and fast_hot. As in `make vddl-loss`, the sequencer's reset falls with vddl. The
post (benches/runs/variants.py) finds each phase as a stretch of load current above 1% of full scale
in one direction, lasting at least 50 ns, since a switch edge throws the current past 1% for a few
nanoseconds. The design requires that no phase outlasts its programmed width and that the current is
below 1% of full scale before vddl reaches 0.65 V. runs/recorded.toml holds both as rows, with 0.1
us over the 50 us width for the switch edges (a normal phase measured 50.002 us at fast_hot).

This is the before case, with the monitor of daba7ac (stim_channel extracted, sequencer
co-simulated, decks written at 848c4d8 and figures from the post of b4bc88b):

| Figure | slow_cold | fast_hot | Required |
|---|---|---|---|
| vddl when the load current last falls below 1% of full scale (V) | 0.553 | 0.759 | 0.65 or more |
| Longest phase (us) | 62.61 (anodic) | 50.00 | 50.1 or less |
| Load charge from the start of the fall to the end of the run (pC) | 9,559 | 6,369 | |
| Net load charge over the run (pC) | 3,185 | -0.08 | |

At slow_cold the sequencer ended the anodic phase at 151.5 us with vddl at 0.62 V, but the shifters
no longer followed their inputs and held the phase on until 164.1 us, with vddl at 0.553 V. The
phase ran 62.6 us and left 3.18 nC on the electrodes, 25% of the phase charge, as the design review
found (review of the drawn channel's margins, G1). At fast_hot vddl is still 0.76 V when the anodic
phase ends, above the band in which the shifters hold, so both phases run their 50 us and the net
charge is nil. Both rows fail at slow_cold and pass at fast_hot.

With the redesigned monitor and the resized splitter and sink (circuits and layout of d8ac119,
stim_channel extracted, the same decks and post), both rows are met at both corners:

| Figure | slow_cold | fast_hot | Required |
|---|---|---|---|
| vddl when the load current last falls below 1% of full scale (V) | 0.821 | 0.773 | 0.65 or more |
| Time from the start of the fall to that point (us) | 47.7 | 82.7 | |
| Longest phase (us) | 49.995 | 49.994 | 50.1 or less |
| Load charge from the start of the fall to the end of the run (pC) | -2,994 | 5,802 | |
| Net load charge over the run (pC) | -9,338 | -535 | |

ok now falls at the monitor's trip, above the level at which the shifters hold, so the switches
open while the shifters still follow. At slow_cold this comes 12.7 us into the anodic phase, and
at fast_hot 2.3 us before its end. A phase cut short in this way leaves the cathodic charge less
the delivered anodic charge on the electrodes (9.3 nC at slow_cold), because without the logic
supply the sequencer cannot run DEAD and SHORT. No phase ran longer than programmed.

The first post took the last sample above 1% of full scale, which at fast_hot was an 11 uA spike of
under a nanosecond at 166.5 us, when vddl crossed the sequencer's reset threshold (half the corner's
vddl, 0.66 V). The 50 ns rule above leaves such spikes out, and the normal end of the anodic phase
(0.759 V) is the figure.

## Full scale over mismatch

Over the 30 samples full scale spread by 2.12 uA (0.84%) in the transfer bench and 2.59 uA
(1.02%) in the model, so the 3% window sat under 3.5 standard deviations out. We want it four
out, a standard deviation of at most 0.75% (1.9 uA), and aimed at about 0.65% because a
30-sample standard deviation is itself uncertain by about 13%.

Full scale is the splitter's DAC copy times the DAC's gain over its feed times the sink's ratio,
so the three relative spreads add in squares. The model_mismatch bench now reports each of them
for every sample:
- splitter_copy_ua, the current of the DAC copy into the DAC's ib pin (an ammeter in the DAC
  deck),
- dac_gain, the DAC's full scale over that current, and dac_reference_gain, the same from a
  second DAC deck fed 1 uA by the bench reference, with the splitter kept in the netlist so the
  DAC draws the same values,
- sink_ratio_code63, the sink's output over its input at full scale, and amp_offset_mv, node B
  less node A there.

The two DAC gains agree in every sample within 0.004%, so the DAC's share is its own. The
amplifier's offset is split from the ratio by a straight-line fit of the ratio against the
offset. The slope is the ratio's sensitivity to the offset, and the scatter about the line is
M2 against M1. `python3 -m gorvane.spread --shares VALUES_CSV` prints the table from a run's
values.csv.

### Budget

Predicted figures are worked from the kit's mismatch sections (sg13g2_moshv_mismatch.lib:
hv NMOS 7 mV um of threshold and 0.5% um of mobility, hv PMOS 4.5 mV um and 0.4% um, 3 nm of
width and length for both) and the transconductance over drain current at the full-scale
operating point (tt, no mismatch, extracted blocks). A device's current spread is the root sum
of squares of gm/Id times the threshold term, the mobility term, and dW/W. For M1 and M2 in
triode the threshold term is divided by the overdrive less half of V_DS, which gm/Id gives
directly. The offset's effect is its size times gds/Id of M2 at node B.

| Share | Devices | Gate area, before / after | gm/Id, before / after | Predicted before | Measured before | Predicted after | Measured after |
|---|---|---|---|---|---|---|---|
| Splitter copy | xdacsink against xdiode, hv NMOS | 80 / 320 um2 each | 5.59 / 5.60 /V | 0.64% | 0.76% | 0.33% | 0.37% |
| DAC | reference pair against 63 units, 1/10 um hv PMOS | 10 um2 a unit | 3.31 /V | 0.41% | 0.35% | 0.41% | 0.38% |
| Sink ratio less offset | M1 against eight M2 units, hv NMOS | 30 / 60 um2 a unit | 2.51 / 1.29 /V | 0.37% | 0.42% | 0.15% | 0.13% |
| Amplifier offset | 60/1.6 um PMOS pair, 8/16 um folding sinks, 4/8 um PMOS mirror | 96, 128, 32 um2 a side | | 0.45% (0.83 mV) | 0.34% (0.70 mV) | 0.47% | 0.42% (0.80 mV) |
| All four | root sum of squares | | | 0.96% | 0.99% | 0.72% | 0.69% |
| Full scale | model | | | | 1.02% | | 0.67% |
| Full scale | transfer bench, extracted channel | | | | 0.84% | | 0.64% |

Measured figures are relative standard deviations over the 30 samples at tt of the
model_mismatch bench (each block from its own extraction, `signoff sim signoff/gorvane.toml
model_mismatch --corner tt -j 2`), before at 2ff8b2b and after on the circuits and layout of
ef39d34. The transfer bench's rows are from the clean-clone CI run at bce005f (before) and from
`signoff sim signoff/gorvane.toml transfer --corner tt -j 3` at ef39d34 (after). The offset's
effect was worked with gds/Id of 5.41 /V before (from the triode equation) and 5.66 /V after
(operating point), and the measured slope was 0.49% a mV before and 0.53% after. The DAC was
not changed, and its two measured figures differ because the new device counts moved every
later draw. The splitter's measured share before the change was 1.4 times the 30-sample
uncertainty above its prediction, and the others lie within about one.

### Changes

- The splitter's input diode and DAC copy are now 8/40 um, four times the gate area at the
  same W/L, each drawn as four 2/40 um quarters in the column's centre as D C C D D C C D
  between two 40 um dummies. The mirror and amplifier copies stay at 4/20 um. The column grew
  by six rows and by 20 um in width (bias_splitter 61.7 x 130.0 um).
- The DAC copy is drawn 40.2 um long, 0.5% longer than the diode. Full scale carries the
  keep-alive's 0.94 uA on top of the 63 units, which had put the nominal full scale 1.2 uA high
  (253.19 uA at tt). It is now 251.88 uA at tt (transfer bench, extracted channel), and the
  splitter's copy row reads 0.995 uA.
- M1 and the eight M2 units are now 10/6 um. The doubled length halves W/L, so the overdrive
  less half of V_DS doubles (gm/Id falls from 2.51 to 1.29 /V) and the area doubles, which
  together cut the ratio's threshold share by about 2.8. The offset's effect rises by about 12%
  (gds/Id of M2 from 5.4 to 5.66 /V). The array's pitch grew from 4.5 to 7.5 um, so
  output_mirror is 15 um wider (140.0 x 67.2 um), and stim_core and stim_channel follow.

We left the DAC's reference pair and the amplifier as they were. Four reference units would need
2 uA from the splitter, another 400 kOhm level shift and two more places in the 13 x 5 array,
and the amplifier's offset is set by its input pair and folding sinks, whose rows would grow by
more than the cell's width.

### Result

The transfer bench over the 30 samples (tt, extracted channel, ef39d34) gives full scale from
248.34 to 255.52 uA, a mean of 251.46 uA and a standard deviation of 1.62 uA (0.64%), so the
2% row and the 3% row are both met, the worst sample (18) 1.38 uA inside the 2% window. Its INL
is at most 0.122 LSB and code 0 lies from 0.618 to 1.161 uA. The model's 30 samples give 0.67%
(1.70 uA). Both are under the 0.75% we wanted, and they also sit near the 0.72% that the kit's
figures predict, so the margin rests partly on draws that fell below their predictions. The
amplifier's offset, 0.42%, is now the largest share, with the DAC's reference pair at 0.38%.
A further cut would start there.

Runs made for the drawn cells on the circuits and layout of ef39d34: bias_splitter.toml and
output_mirror.toml (each SIGNOFF PASS, DRC clean and LVS matched), stim_core.toml (SIGNOFF PASS,
compliance at most 0.260 V at slow_hot against 0.257 V before, Rout at least 66.5 MOhm),
boost_amp.toml with its M2 stand-in at 10/6 um, and stim_channel.toml for DRC, LVS and the LEF
check alone (`--only drc,lvs,lef`, all passed). A draw with another seed was not run.

The triode units' doubled gate capacitance, charged over a wider swing (the gate now sits at
1.54 V against about 1.1 V at full scale), slows the wake. The wake bench (`signoff sim
signoff/gorvane.toml wake`, extracted leaves, rest schematic, ef39d34 with the supply fix) gives
4.08 us at tt and 4.08 to 4.41 us over the other corners (slow_hot worst), against 2.41 to 2.69
us before and the specification's 5 us. Bias start-up is 7.43 to 8.77 us (limit 30 us) and the
code step 0.50 to 0.69 us (limit 5 us). The wake's margin is now 0.59 us, so any further
lengthening of M1 and M2 must be weighed against it. The stability bench gives a least phase
margin of 69.5 deg at tt and 70.6 deg at slow_cold over its 32 cases (67.1 to 67.8 deg before),
and was not run at the other two corners.

## Supply bench stalled at the bias wake

With the enlarged splitter sinks and triode units (ef39d34), the supply bench stopped at tt with
"timestep too small" on iref at 20.38 us, 0.38 us after bias_en rises. It used damped
trapezoidal integration at xmu=0.3. At xmu=0.2 it ran through at all four corners (`signoff sim
signoff/gorvane.toml supply`, extracted channel), with overhead 54.53 uA at tt (54.36 to 54.69 uA
over the corners) and analog standby at most 20.8 nA at fast_hot, against 54.77 uA and 20.8 nA
before the resizing. As with the earlier stalls, the stop follows the integration settings.

## vddl monitor against the level shifters

The trip at 0.35 to 0.55 V sat inside the band where a level shifter no longer follows its input,
so a phase that the sequencer ended could stay on. The monitor was redesigned so that ok falls at
least 50 mV above the level at which the weakest shifter stops following, at every corner.

### Design

- The detector (xsense, 0.3/45 um hv NMOS, gate on vddl) is a weak copy of the shifter's
  pull-down. At its trip it carries 10 to 24 nA, about the current density of the shifter's
  8/0.45 um pair at its hold level, so both sit in moderate inversion and follow the hv NMOS
  threshold over process and temperature.
- Its load is a 1/4 um PMOS (xmirror) that copies a reference branch: a 1/4 um diode over eight
  0.3/100 um PMOS in series with their gates on vss. The chain conducts whenever vdda is up, and
  none of its nodes moves with vddl. An earlier cut with the chain itself as the load (below)
  showed why the copy is needed.
- The reservoir, the release switch and the storage gate (now 5/5 um) work as before, so a fast
  loss still dumps the reservoir onto sense.
- There is no hold. With vddl gone the release switch is fully on and the load holds sense at
  vdda, and the only current that the detector must overturn when vddl returns is the load's.
- The reference chain is never switched off. Every inner node has a DC path through the
  conducting chain whenever vdda is above about 1 V, with vddl present or not, and a 2/2 um gate
  capacitor to vdda (xanchor1 to xanchor7) holds each node while the chain is still off at the
  start of a power-up. The monitor has no other series stack.

The monitor now draws current in both states: 19 to 46 nA with vddl present (reference and load)
and 10 to 23 nA with vddl at 0 V (the reference alone). The old monitor drew 2 to 8 nA and nothing
with vddl at 0 V.

### Figures

The monitor bench (`signoff run signoff/vddl_monitor.toml`, the monitor from its extraction,
which also gave zero DRC errors and an LVS match) ramps vddl to 0 V over 200 us, back over 2 ms,
then drops it in 1 us, returns it in 1 us and drops it in 100 ns. The margin bench
(`monitor_margin` in signoff/gorvane.toml at the four corners and `make monitor-margin` at the two
cold crossings) ramps vddl to 0 V over 200 us beside a level shifter whose input toggles every
microsecond through a control buffer on vddl, with ok tied high and the bridge's load on its
outputs. Its hold level is the vddl at the last input edge that the shifter followed. Both ran on
the final monitor, without the hold.

| Figure | tt | slow_cold | slow_hot | fast_hot | ss_cold_high | sf_cold_high |
|---|---|---|---|---|---|---|
| Trip, margin bench, extracted monitor | 0.818 V | 0.821 V | 0.740 V | 0.773 V | 0.914 V | 0.927 V |
| Shifter hold level, same run, schematic shifter | 0.630 V | 0.729 V | 0.653 V | 0.508 V | 0.729 V | 0.686 V |
| Margin, same run | 188 mV | 92 mV | 87 mV | 265 mV | 185 mV | 241 mV |
| Trip, monitor bench, extracted | 0.818 V | 0.821 V | 0.740 V | 0.773 V | | |
| Return on the 2 ms ramp, same run | 0.887 V | 0.891 V | 0.816 V | 0.845 V | | |
| Monitor current, vddl present, same run | 32.6 nA | 19.1 nA | 19.4 nA | 46.5 nA | | |
| Monitor current 24 to 34 us after a loss, same run | 16.5 nA | 9.7 nA | 9.8 nA | 23.4 nA | | |
| ok falls after the start of a 1 us loss, same run | 353 ns | 356 ns | 408 ns | 382 ns | | |
| ok falls after the start of a 100 ns loss, same run | 72 ns | 73 ns | 85 ns | 75 ns | | |
| ok rises after the start of a 1 us return, same run | 2.9 us | 4.5 us | 4.0 us | 2.3 us | | |
| Channel standby, vddl present, supply bench, extracted channel | 38.6 nA | 24.5 nA | 25.1 nA | 59.4 nA | | |
| Channel standby, vddl at 0 V, same run | 22.9 nA | 15.5 nA | 15.9 nA | 34.0 nA | | |

The supply bench ran on the final channel. Its overhead was 54.6 to 55.0 uA, as before.

`make vddl-loss` (slow_cold, extracted channel, final monitor) passed 88.3 pC after the fall
began, 0.70% of the full-scale phase charge, against 0.84% with the old monitor. The load current
fell below 1% of full scale 0.36 us after the fall began, against 0.42 us. A run with the hold
still in place gave 0.75% and 0.38 us.

The margin is least at the slow corners with vdda at 3.0 V (87 and 92 mV). The reference current
grows with vdda, so the trip rises by about 90 mV from slow_cold to ss_cold_high, while the
shifter's hold level did not move between 3.0 and 3.6 V. The replica tracks the NMOS threshold
but not the vdda term, and the trip is set high enough for the 3.0 V corners.

The monitor's 26 devices replace 18, so every mismatch sample of the channel draws other values
for the blocks after the monitor in netlist order, and full scale per sample will move. The
mismatch runs were not repeated here.

### Failures on the way

- The first cut used the always-on chain itself as the load. The chain's channel, some hundreds
  of fF by estimate, then hung on the reservoir. After a loss it refilled through the chain for
  tens of microseconds, and on return the detector had to drain it, so ok had not risen 30 us
  after vddl returned at ss_cold_high. The same charge diluted the reservoir's dump, and on a
  0.5 us loss ok fell 1.1 to 1.7 us after vddl crossed 0.9 V. The load became a mirror of a
  separate reference branch whose nodes never move.
- A 0.3/100 um PMOS in the first inverter, meant to bound its current while sense climbs, put
  30 um2 of gate on sense, and the dump lifted sense to only 0.6 V. It is now 0.3/2 um.
- Doubling the diode to halve the load lowered the trip by 60 to 80 mV instead of raising it,
  since a weaker load lets the detector win at lower vddl. The detector was lengthened instead.
- On the 200 us ramp the return came 90 to 140 mV above the trip, because a few nA of difference
  current must discharge the reservoir and sense. On a 2 ms ramp it came 83 to 91 mV above the
  trip on the extraction, and the return row is taken there. The longer ramp also let the
  storage gate grow from 3/3 to 5/5 um, which cut the delay after a 1 us loss from 400 to 270 ns
  on the schematic.
- The extraction added 14 fF on sense, which lowered the trip by 15 to 20 mV and slowed the loss
  by 100 to 130 ns. The buses were reordered to put sense between bias and okb, away from okraw
  and vddl, the detector was moved next to the buses, and it was lengthened from 40 to 45 um.
- DRC found a via3 and an M3 spacing fault between the release switch's drain track and the
  first inverter's gate via on the sense bus. The release switch moved up by 0.5 um.
- The margin bench stalled with "timestep too small" on vddl at a clock edge, at another corner
  after each change: with gear integration (tt, slow_hot), with damped trapezoidal integration
  (tt), with 20 ns clock edges added (slow_cold), with a 1 pF decoupling on vddl added
  (ss_cold_high), and with the inverter before the control buffer removed (tt). All of these fed
  vddl through 10 Ohm. It runs at all six corners with vddl driven directly as in the channel
  benches, one control buffer, 20 ns clock edges and trapezoidal integration at xmu=0.1. At
  xmu=0.3 it stalled sf_cold_high inside the buffer once the hold was gone.
- In an early cut the monitor bench stalled at slow_cold with gear integration at the hold's
  snap with 20 ns steps. It runs with 10 ns steps.
- With its gates on vss the chain still let its inner nodes fall to -5 to -8 V for a few
  microseconds during a power-up (monitor alone, schematic, fast_hot, vdda ramped over 5 us and
  over 100 us). Each node fell as the device above it turned on, so the cause is the charge that
  a 100 um channel takes as it inverts, against about 1 fF on the node. With the anchors no
  inner node went below 0 V in either ramp. The same run showed reservoir at -1.4 V and sense at
  -0.8 V when vdda fell to 0 V in 1 us with vddl present, coupled through the storage gate. The
  stress runs ramp the supplies up only and have not been repeated on this monitor.
- The first drawn version kept a hold that bypassed the release switch from the reservoir, fed
  only by the load. A DC sweep with sense held at 0.9 V gave the same balance with the hold on
  and off (0.852 V at slow_cold, schematic), so it added no hysteresis, only the reservoir's
  charge on sense as vddl returned. On the schematic at ss_cold_high ok rose 0.982 V on the 2 ms
  ramp and 11.2 us after a 1 us return, against 0.973 V and 7.3 us without it, and the level
  shifter bench at slow_cold with vdda at 3.6 V lost its fast-loss measure because ok had not yet
  risen 9 us after vddl returned. The hold was removed.
- The supply bench then stalled at tt with "timestep too small" on iref at the phase edge, with
  trapezoidal integration at xmu=0.3, on the channel without the hold. xmu=0.1 and xmu=0.5 both
  got through at tt, and the bench now takes xmu=0.1, with which all four corners ran.

The level shifter bench (`shifter` in signoff/gorvane.toml, slow_cold with vdda at 3.6 V, final
monitor from its extraction) still gives a flip margin of 0.344 V. ok now falls during that
bench's 1 us droop of vddl to 0.8 V, since the trip there is above 0.8 V. The old monitor rode
through it.

The power-up bench (`powerup`, extracted channel, final monitor) passed 0.0062 to 0.0070 pC
through the load at fast_hot and 0.0061 to 0.0062 pC at slow_cold, in either supply order,
against 12.6 pC.

## Solver options of the channel benches

To shorten CI we tried KLU in place of Sparse in the channel decks. At tt it gave the same
figures as Sparse in the pulse, pulse_asym, compliance_run, supply, powerup and stability benches
and the model's phase decks, and took about a tenth off each run (pulse bench, tt: 309 s against
344 s on one core), so those decks now set `.options klu`. It was left out of three decks:
- the core bench, whose output resistance at tt moved from 187.7 to 188.1 MOhm, because its
  operating points converge along another path,
- the wake bench, whose settling times moved by up to 0.2%,
- the model's sink deck, because KLU breaks .noise.

The transfer bench also took KLU with a truncation tolerance of 20, which cut its accepted points
from 6,068 to 4,475 and the nominal run at tt from 280 to about 180 s, with full scale within
0.002 uA and INL within 0.001 LSB of the old options at tt and in six mismatch samples. In the
first clean-clone run with the resized splitter and the new vddl monitor, mismatch sample 6
stopped at 5 us with "timestep too small" on iref at the bias wake. The same sample ran through
with KLU alone, with the tolerance alone, with both and xmu=0.2, and with the old options, so the
stall came from the pair together. The transfer bench went back to its old options, which had run
all 30 samples of the resized splitter.

## Device stress on the final channel

`make stress` was rerun on the circuits and layout of d8ac119, with the redesigned vddl monitor,
the resized splitter and the longer triode units, every block from stim_channel's extraction. The
listing now holds 748 MOS devices (712 hv). The monitor's chain no longer passes a rail, and its
devices held at most 1.99 V from drain to source. The worst drain-to-source figure is still the
DAC's unit sources at the bias enable (4.44 V for about 90 ns at slow_cold with vdda at 3.6 V), and
the three groups of nodes beyond a rail are the ones found in the earlier run: the floating M3
pieces of the DAC array, the logic nodes while vdda is still down, and the DAC's unit nodes. The
floating M3 pieces are coupled mostly to the DAC's gate line and reach no device. They pass no
current, but metal left floating in the array should be tied to a rail or removed. We have not
traced where they come from in layout/current_dac.tcl, and this is left open.

Worst over stress_powerup fast_hot, stress_pulse fast_hot, stress_vddl_loss fast_hot, stress_pulse slow_cold_vdd_3.6:

| Cell | Group | Type | W/L (um) | Devices | Gate (V) | Drain-source (V) | Gate-bulk (V) | Above 3.3 V (us) | Steady, over 1.5 V (us) |
|---|---|---|---|---|---|---|---|---|---|
| bias_splitter | own | hv_nmos | 1/10 | 1 | 1.97 | 1.97 | 1.97 | 0.0 | 1.1 |
| bias_splitter | own | hv_nmos | 1.2/0.6 | 3 | 3.60 | 3.60 | 3.60 | 67.6 | 0.0 |
| bias_splitter | own | hv_nmos | 2/1 | 16 | 1.81 | 3.87 | 1.97 | 0.0 | 1.0 |
| bias_splitter | own | hv_nmos | 2/10 | 1 | 2.07 | 3.60 | 2.07 | 0.0 | 145.6 |
| bias_splitter | own | hv_nmos | 2/20 | 8 | 2.07 | 0.91 | 2.07 | 0.0 | 0.0 |
| bias_splitter | own | hv_nmos | 2/40 | 4 | 2.07 | 0.97 | 2.07 | 0.0 | 0.0 |
| bias_splitter | own | hv_nmos | 2/40.2 | 4 | 2.07 | 0.91 | 2.07 | 0.0 | 0.0 |
| bias_splitter | own | hv_pmos | 1/0.5 | 1 | 3.60 | 3.36 | 3.60 | 67.6 | 0.0 |
| bias_splitter | own | hv_pmos | 1/10 | 2 | 3.36 | 3.60 | 3.36 | 0.2 | 147.0 |
| bias_splitter | xshift | hv_nmos | 1/0.45 | 3 | 3.60 | 3.60 | 3.60 | 147.0 | 0.0 |
| bias_splitter | xshift | hv_nmos | 4/0.45 | 6 | 3.60 | 3.69 | 3.60 | 147.0 | 0.0 |
| bias_splitter | xshift | hv_pmos | 0.3/2 | 2 | 3.60 | 3.60 | 3.60 | 147.0 | 0.0 |
| bias_splitter | xshift | hv_pmos | 2/0.4 | 2 | 3.60 | 3.60 | 3.60 | 147.0 | 0.0 |
| bias_splitter | xshift | lv_nmos | 0.3/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| bias_splitter | xshift | lv_pmos | 0.6/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| current_dac | dummies | hv_pmos | 1/1 | 40 | 3.45 | 3.59 | 3.45 | 1.1 | 0.0 |
| current_dac | dummies | hv_pmos | 1/10 | 40 | 0.06 | 3.59 | 0.00 | 0.0 | 0.0 |
| current_dac | own | hv_nmos | 1/0.6 | 12 | 3.60 | 3.60 | 3.60 | 107.9 | 0.0 |
| current_dac | own | hv_pmos | 1/0.5 | 1 | 3.60 | 1.84 | 3.60 | 67.6 | 0.0 |
| current_dac | own | hv_pmos | 1/1 | 65 | 3.60 | 3.59 | 3.45 | 4.6 | 2.0 |
| current_dac | own | hv_pmos | 1/10 | 65 | 1.84 | 4.44 | 1.84 | 0.0 | 0.7 |
| current_dac | xshift | hv_nmos | 1/0.45 | 21 | 3.60 | 3.60 | 3.60 | 147.0 | 0.0 |
| current_dac | xshift | hv_nmos | 4/0.45 | 42 | 3.60 | 3.70 | 3.60 | 147.0 | 0.0 |
| current_dac | xshift | hv_pmos | 0.3/2 | 14 | 3.60 | 3.60 | 3.60 | 147.0 | 0.0 |
| current_dac | xshift | hv_pmos | 2/0.4 | 14 | 3.60 | 3.60 | 3.60 | 147.0 | 0.0 |
| current_dac | xshift | lv_nmos | 0.3/0.13 | 7 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| current_dac | xshift | lv_pmos | 0.6/0.13 | 7 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_channel | tied off | hv_nmos | 2/20 | 2 | 0.00 | 0.00 | 0.00 | 0.0 | 0.0 |
| stim_channel | tied off | hv_nmos | 2/40 | 2 | 0.00 | 0.00 | 0.00 | 0.0 | 0.0 |
| stim_channel | tied off | hv_nmos | 4/10 | 1 | 0.00 | 0.00 | 0.00 | 0.0 | 0.0 |
| stim_channel | tied off | hv_nmos | 10/6 | 16 | 0.00 | 0.00 | 0.00 | 0.0 | 0.0 |
| stim_core | own | hv_nmos | 10/1 | 4 | 1.09 | 2.71 | 1.22 | 0.0 | 54.6 |
| stim_core | own | hv_nmos | 10/6 | 9 | 1.65 | 3.03 | 1.65 | 0.0 | 0.8 |
| stim_core | own | hv_pmos | 0.3/2 | 1 | 3.60 | 0.29 | 3.60 | 99.7 | 0.0 |
| stim_core | xamp | hv_nmos | 1/0.45 | 3 | 3.60 | 1.24 | 3.60 | 99.6 | 0.0 |
| stim_core | xamp | hv_nmos | 1/14 | 1 | 1.24 | 1.24 | 1.24 | 0.0 | 0.0 |
| stim_core | xamp | hv_nmos | 2/16 | 10 | 1.07 | 3.38 | 1.07 | 0.0 | 53.0 |
| stim_core | xamp | hv_nmos | 4/1 | 2 | 1.85 | 3.40 | 1.24 | 0.0 | 53.8 |
| stim_core | xamp | hv_pmos | 1/0.4 | 2 | 1.52 | 3.61 | 3.60 | 0.0 | 0.0 |
| stim_core | xamp | hv_pmos | 1/14 | 1 | 1.71 | 1.71 | 1.71 | 0.0 | 53.0 |
| stim_core | xamp | hv_pmos | 2/0.4 | 1 | 3.31 | 3.60 | 3.60 | 0.1 | 0.0 |
| stim_core | xamp | hv_pmos | 2/4 | 8 | 2.40 | 2.40 | 2.40 | 0.0 | 54.5 |
| stim_core | xamp | hv_pmos | 2/8 | 4 | 1.43 | 0.80 | 1.43 | 0.0 | 0.0 |
| stim_core | xamp | hv_pmos | 4/1 | 2 | 1.19 | 3.51 | 1.71 | 0.0 | 53.8 |
| stim_core | xamp | hv_pmos | 10/1.6 | 14 | 3.30 | 2.41 | 3.30 | 0.0 | 0.0 |
| stim_core | xamp.xshift | hv_nmos | 1/0.45 | 3 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xamp.xshift | hv_nmos | 4/0.45 | 6 | 3.60 | 3.69 | 3.60 | 110.0 | 0.0 |
| stim_core | xamp.xshift | hv_pmos | 0.3/2 | 2 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xamp.xshift | hv_pmos | 2/0.4 | 2 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xamp.xshift | lv_nmos | 0.3/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xamp.xshift | lv_pmos | 0.6/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xbridge | hv_nmos | 2/0.45 | 8 | 3.60 | 3.60 | 3.60 | 150.5 | 0.0 |
| stim_core | xbridge | hv_nmos | 4/0.45 | 8 | 3.60 | 3.75 | 3.60 | 9.5 | 0.0 |
| stim_core | xbridge | hv_nmos | 5/0.45 | 8 | 2.93 | 3.75 | 3.60 | 0.0 | 0.0 |
| stim_core | xbridge | hv_nmos | 6/0.45 | 4 | 3.60 | 3.71 | 3.60 | 157.5 | 0.0 |
| stim_core | xbridge | hv_pmos | 6/0.4 | 4 | 3.60 | 3.60 | 3.60 | 125.0 | 0.0 |
| stim_core | xbridge | hv_pmos | 8/0.4 | 8 | 3.60 | 3.93 | 3.60 | 57.5 | 0.0 |
| stim_core | xbridge | hv_pmos | 10/0.4 | 12 | 3.60 | 3.79 | 3.60 | 55.0 | 0.0 |
| stim_core | xbridge.xshift | hv_nmos | 1/0.45 | 21 | 3.60 | 3.60 | 3.60 | 157.5 | 0.0 |
| stim_core | xbridge.xshift | hv_nmos | 4/0.45 | 42 | 3.60 | 3.70 | 3.60 | 157.5 | 0.0 |
| stim_core | xbridge.xshift | hv_pmos | 0.3/2 | 14 | 3.60 | 3.60 | 3.60 | 157.5 | 0.0 |
| stim_core | xbridge.xshift | hv_pmos | 2/0.4 | 14 | 3.60 | 3.60 | 3.60 | 157.5 | 0.0 |
| stim_core | xbridge.xshift | lv_nmos | 0.3/0.13 | 7 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xbridge.xshift | lv_pmos | 0.6/0.13 | 7 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xcompliance | hv_nmos | 0.3/0.6 | 2 | 3.60 | 3.60 | 3.60 | 160.0 | 0.0 |
| stim_core | xcompliance | hv_nmos | 0.3/20 | 1 | 1.32 | 2.62 | 1.32 | 0.0 | 0.0 |
| stim_core | xcompliance | hv_pmos | 0.3/0.6 | 1 | 3.60 | 0.29 | 3.60 | 99.6 | 0.0 |
| stim_core | xcompliance | hv_pmos | 1/0.6 | 1 | 3.60 | 1.32 | 3.60 | 62.7 | 0.0 |
| stim_core | xcompliance.xshift | hv_nmos | 1/0.45 | 3 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xcompliance.xshift | hv_nmos | 4/0.45 | 6 | 3.60 | 3.69 | 3.60 | 110.0 | 0.0 |
| stim_core | xcompliance.xshift | hv_pmos | 0.3/2 | 2 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xcompliance.xshift | hv_pmos | 2/0.4 | 2 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xcompliance.xshift | lv_nmos | 0.3/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xcompliance.xshift | lv_pmos | 0.6/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xmirror | hv_nmos | 1/0.45 | 7 | 3.60 | 3.03 | 3.60 | 99.6 | 0.0 |
| stim_core | xmirror | hv_nmos | 1/2.5 | 1 | 0.92 | 0.35 | 0.92 | 0.0 | 0.0 |
| stim_core | xmirror | hv_nmos | 4/1 | 3 | 0.77 | 2.37 | 0.92 | 0.0 | 0.3 |
| stim_core | xmirror | hv_nmos | 4/10 | 29 | 0.67 | 3.03 | 0.67 | 0.0 | 0.0 |
| stim_core | xmirror | hv_pmos | 1/0.4 | 3 | 1.71 | 3.62 | 3.60 | 0.0 | 0.0 |
| stim_core | xmirror | hv_pmos | 4/10 | 5 | 2.53 | 2.52 | 2.52 | 0.0 | 53.3 |
| stim_core | xmirror | hv_pmos | 4.04/10 | 1 | 2.53 | 2.29 | 2.52 | 0.0 | 55.0 |
| stim_core | xmirror.xshift | hv_nmos | 1/0.45 | 3 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xmirror.xshift | hv_nmos | 4/0.45 | 6 | 3.60 | 3.69 | 3.60 | 110.0 | 0.0 |
| stim_core | xmirror.xshift | hv_pmos | 0.3/2 | 2 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xmirror.xshift | hv_pmos | 2/0.4 | 2 | 3.60 | 3.60 | 3.60 | 110.0 | 0.0 |
| stim_core | xmirror.xshift | lv_nmos | 0.3/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| stim_core | xmirror.xshift | lv_pmos | 0.6/0.13 | 1 | 1.32 | 1.32 | 1.32 | 0.0 | 0.0 |
| vddl_monitor | own | hv_nmos | 0.3/45 | 1 | 1.32 | 3.60 | 1.32 | 0.0 | 0.0 |
| vddl_monitor | own | hv_nmos | 1/0.6 | 1 | 3.60 | 3.60 | 3.60 | 53.0 | 0.1 |
| vddl_monitor | own | hv_nmos | 1.4/0.6 | 1 | 3.60 | 3.60 | 3.60 | 160.0 | 0.0 |
| vddl_monitor | own | hv_nmos | 2.7/0.6 | 1 | 3.60 | 3.60 | 3.60 | 63.1 | 0.0 |
| vddl_monitor | own | hv_pmos | 0.3/2 | 2 | 3.60 | 3.60 | 3.60 | 160.0 | 5.5 |
| vddl_monitor | own | hv_pmos | 0.3/100 | 8 | 3.05 | 1.99 | 3.60 | 0.0 | 0.0 |
| vddl_monitor | own | hv_pmos | 1/4 | 2 | 0.76 | 2.05 | 0.76 | 0.0 | 0.0 |
| vddl_monitor | own | hv_pmos | 2/2 | 7 | 2.13 | 0.00 | 2.13 | 0.0 | 0.0 |
| vddl_monitor | own | hv_pmos | 3/0.6 | 1 | 3.60 | 3.60 | 3.60 | 63.1 | 0.0 |
| vddl_monitor | own | hv_pmos | 5/5 | 1 | 2.05 | 0.00 | 2.05 | 0.0 | 0.0 |
| vddl_monitor | own | hv_pmos | 6/0.6 | 1 | 3.60 | 3.60 | 3.60 | 160.0 | 0.0 |

Gates above 3.3 V: 349 of 712 hv devices, 181 of them among the 266 under the rated length:

| Cell | Group | Type | W/L (um) | Devices above 3.3 V | Gate (V) | Above 3.3 V (us) | Under rated length |
|---|---|---|---|---|---|---|---|
| bias_splitter | own | hv_nmos | 1.2/0.6 | 2 of 3 | 3.60 | 67.6 | no |
| bias_splitter | own | hv_pmos | 1/0.5 | 1 of 1 | 3.60 | 67.6 | no |
| bias_splitter | own | hv_pmos | 1/10 | 2 of 2 | 3.36 | 0.2 | no |
| bias_splitter | xshift | hv_nmos | 1/0.45 | 3 of 3 | 3.60 | 147.0 | yes |
| bias_splitter | xshift | hv_nmos | 4/0.45 | 2 of 6 | 3.60 | 147.0 | yes |
| bias_splitter | xshift | hv_pmos | 0.3/2 | 2 of 2 | 3.60 | 147.0 | no |
| bias_splitter | xshift | hv_pmos | 2/0.4 | 2 of 2 | 3.60 | 147.0 | yes |
| current_dac | dummies | hv_pmos | 1/1 | 40 of 40 | 3.45 | 1.1 | no |
| current_dac | own | hv_nmos | 1/0.6 | 12 of 12 | 3.60 | 107.9 | no |
| current_dac | own | hv_pmos | 1/0.5 | 1 of 1 | 3.60 | 67.6 | no |
| current_dac | own | hv_pmos | 1/1 | 63 of 65 | 3.60 | 4.6 | no |
| current_dac | xshift | hv_nmos | 1/0.45 | 21 of 21 | 3.60 | 147.0 | yes |
| current_dac | xshift | hv_nmos | 4/0.45 | 14 of 42 | 3.60 | 147.0 | yes |
| current_dac | xshift | hv_pmos | 0.3/2 | 14 of 14 | 3.60 | 147.0 | no |
| current_dac | xshift | hv_pmos | 2/0.4 | 14 of 14 | 3.60 | 147.0 | yes |
| stim_core | own | hv_pmos | 0.3/2 | 1 of 1 | 3.60 | 99.7 | no |
| stim_core | xamp | hv_nmos | 1/0.45 | 3 of 3 | 3.60 | 99.6 | yes |
| stim_core | xamp | hv_pmos | 2/0.4 | 1 of 1 | 3.31 | 0.1 | yes |
| stim_core | xamp.xshift | hv_nmos | 1/0.45 | 3 of 3 | 3.60 | 110.0 | yes |
| stim_core | xamp.xshift | hv_nmos | 4/0.45 | 2 of 6 | 3.60 | 110.0 | yes |
| stim_core | xamp.xshift | hv_pmos | 0.3/2 | 2 of 2 | 3.60 | 110.0 | no |
| stim_core | xamp.xshift | hv_pmos | 2/0.4 | 2 of 2 | 3.60 | 110.0 | yes |
| stim_core | xbridge | hv_nmos | 2/0.45 | 8 of 8 | 3.60 | 150.5 | yes |
| stim_core | xbridge | hv_nmos | 4/0.45 | 8 of 8 | 3.60 | 9.5 | yes |
| stim_core | xbridge | hv_nmos | 6/0.45 | 4 of 4 | 3.60 | 157.5 | yes |
| stim_core | xbridge | hv_pmos | 6/0.4 | 4 of 4 | 3.60 | 125.0 | yes |
| stim_core | xbridge | hv_pmos | 8/0.4 | 8 of 8 | 3.60 | 57.5 | yes |
| stim_core | xbridge | hv_pmos | 10/0.4 | 12 of 12 | 3.60 | 55.0 | yes |
| stim_core | xbridge.xshift | hv_nmos | 1/0.45 | 21 of 21 | 3.60 | 157.5 | yes |
| stim_core | xbridge.xshift | hv_nmos | 4/0.45 | 14 of 42 | 3.60 | 157.5 | yes |
| stim_core | xbridge.xshift | hv_pmos | 0.3/2 | 14 of 14 | 3.60 | 157.5 | no |
| stim_core | xbridge.xshift | hv_pmos | 2/0.4 | 14 of 14 | 3.60 | 157.5 | yes |
| stim_core | xcompliance | hv_nmos | 0.3/0.6 | 1 of 2 | 3.60 | 160.0 | no |
| stim_core | xcompliance | hv_pmos | 0.3/0.6 | 1 of 1 | 3.60 | 99.6 | no |
| stim_core | xcompliance | hv_pmos | 1/0.6 | 1 of 1 | 3.60 | 62.7 | no |
| stim_core | xcompliance.xshift | hv_nmos | 1/0.45 | 3 of 3 | 3.60 | 110.0 | yes |
| stim_core | xcompliance.xshift | hv_nmos | 4/0.45 | 2 of 6 | 3.60 | 110.0 | yes |
| stim_core | xcompliance.xshift | hv_pmos | 0.3/2 | 2 of 2 | 3.60 | 110.0 | no |
| stim_core | xcompliance.xshift | hv_pmos | 2/0.4 | 2 of 2 | 3.60 | 110.0 | yes |
| stim_core | xmirror | hv_nmos | 1/0.45 | 7 of 7 | 3.60 | 99.6 | yes |
| stim_core | xmirror.xshift | hv_nmos | 1/0.45 | 3 of 3 | 3.60 | 110.0 | yes |
| stim_core | xmirror.xshift | hv_nmos | 4/0.45 | 2 of 6 | 3.60 | 110.0 | yes |
| stim_core | xmirror.xshift | hv_pmos | 0.3/2 | 2 of 2 | 3.60 | 110.0 | no |
| stim_core | xmirror.xshift | hv_pmos | 2/0.4 | 2 of 2 | 3.60 | 110.0 | yes |
| vddl_monitor | own | hv_nmos | 1/0.6 | 1 of 1 | 3.60 | 53.0 | no |
| vddl_monitor | own | hv_nmos | 1.4/0.6 | 1 of 1 | 3.60 | 160.0 | no |
| vddl_monitor | own | hv_nmos | 2.7/0.6 | 1 of 1 | 3.60 | 63.1 | no |
| vddl_monitor | own | hv_pmos | 0.3/2 | 2 of 2 | 3.60 | 160.0 | no |
| vddl_monitor | own | hv_pmos | 3/0.6 | 1 of 1 | 3.60 | 63.1 | no |
| vddl_monitor | own | hv_pmos | 6/0.6 | 1 of 1 | 3.60 | 160.0 | no |

Steady conduction (over 1 uA for over 10 us) with more than 1.5 V across a device under the rated length: 0 devices.

Bare peaks, before the 50 ns hold: gate 4.58 V, drain-source 11.71 V.

Nodes more than 0.7 V beyond a rail for more than 50 ns:

| Node | Side | Peak (V) | Longest stretch (us) | Starts (us) | Run | Cause |
|---|---|---|---|---|---|---|
| 50 nodes (net_85_67_256_84_m3, net_72_17_235_84_m3 and others) | below vss | -1.55 to -1.52 | up to 59.41 | 37.50 to 37.52 | stress_pulse fast_hot | M3 pieces of the current_dac array that reach no device, each coupled mostly to the DAC's gate line |
| 20 nodes (vddl, xcore_xcompliance_xshift_inb and others) | above vdda | 1.32 to 1.32 | up to 16.41 | 6.30 to 6.30 | stress_powerup fast_hot vddl first | logic node at vddl while vdda is still down, vddl first |
| 63 nodes (net_72_5_171_9, net_126_5_255_9 and others) | below vss | -1.00 to -0.99 | up to 0.09 | 4.79 to 4.80 | stress_pulse slow_cold_vdd_3.6 | node between a DAC unit's source device and its cascode, at 0 V in standby and pulled down through the source device's gate by the DAC gate line falling at the bias enable, until that device turns on |

## Clean-clone runs of the margins

- Before those runs, the supply bench stalled at tt at the phase edge ("timestep too small" on
  iref) with the resized splitter and the new monitor together, at the xmu=0.1 that the monitor's
  own runs had needed. xmu=0.2 and 0.05 both ran the four corners with the same standby and
  overhead figures, and the bench now uses 0.2.
- The first run (at 42115ff) stopped mismatch sample 6 of the transfer bench at the bias wake
  (solver options, above). We stopped it once the rest had been seen to run and started a second
  run on d8ac119.
- The second run passed every row but the flow's and the standard deviation of full scale. The
  flow stopped in its floorplan stage with "No rule to make target 2_1_floorplan.sdc", because
  the configurations now run side by side under one make, and the flow's own make inherited -j and
  -k through MAKEFLAGS. The flow bench run alone under `make -j 10 -k -O` failed in the same way
  with MAKEFLAGS passed on and routed with it cleared (0 violations, hold slack 0.280 ns slow and
  0.118 ns fast, `signoff sim` of the flow bench at d8ac119), so the Makefile now clears MAKEFLAGS
  for signoff. A clean-clone run with that fix has not been made.
- Over the 30 samples full scale spread by 1.95 uA (0.775%), against 1.62 uA (0.64%) in the
  resizing's own run. The new monitor moved every draw, and 30 samples spread this much from
  draw to draw about the budget's 0.72%. The amplifier's offset (0.41% in this run) and the
  DAC's reference pair against its units (0.42%) are the next shares to cut.


## Latch-up ties and wide-line spaces

- The bias splitter's 40 um sinks and the middle column of the output mirror's triode array lay
  more than 20 um from any substrate tie, against LU.b: the tie rings around them were the only
  ties. Two tie bars now cross the splitter's column in the row gaps beside the D and C group, and
  two cross the triode array in the row gaps beside the M1 row, each pair symmetric about the
  centre.
- In the DAC array each row's vdda shield (0.76 um) lay 0.21 um from its group tracks and from
  the cascode gate pieces, which are 0.4 um wide, and each lifted gate line 0.23 um from the tap
  track of the row above; M3.e asks 0.24 um beside a line wider than 0.39 um. The shield is now
  0.7 um wide on the same centre, and the gate line is lifted by 0.42 um instead of 0.45 um.
- The kit's deck, which signoff runs, passes layouts that break both rules, so `make rules`
  measures LU.b, M1.e and Mn.e as the layout rules write them (layout notes, Checks). It finds
  nothing on the drawn cells.

## Wake bench and model's asymmetric run stalled at slow_cold

With the ties and the narrower DAC shield in the extractions, the first clean-clone run stopped
two runs at slow_cold with "timestep too small": the wake bench on iref at the wake edge (40 us,
trapezoidal at xmu=0.1), and the model's asymmetric deck on the bias_en buffer at the second
phase's edge (36 us, the header's gear integration). Run alone in ngspice on that run's netlists,
the wake deck got through with xmu=0.05, with xmu=0.2 and with 5 ns steps at xmu=0.1, and the
asymmetric deck with trapezoidal integration at xmu=0.2 but not with 40 ns source edges (it
stopped at 31 us) nor with 20 ns steps (6 us). The wake bench now uses xmu=0.05 and the
asymmetric deck trapezoidal integration at xmu=0.2.
