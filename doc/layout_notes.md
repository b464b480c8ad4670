# Layout notes

The core is drawn by one Magic Tcl script, `layout/stim_core.tcl`, from the kit's device
generators. It draws level_shifter, h_bridge, boost_amp, output_mirror and stim_core in one
session, because the generated devices live only in memory until the GDS is written.
`make layout` runs it in a fresh `build/gds` and writes one GDS per cell there (the environment
variable `LAYOUT_GDS` names another folder). Nothing drawn is committed.

| Cell | Size (um) |
|---|---|
| level_shifter | 16.8 x 11.0 |
| h_bridge | 124.0 x 58.4 |
| output_mirror | 140.0 x 67.2 |
| boost_amp | 130.0 x 62.5 |
| compliance_monitor | 43.0 x 42.3 |
| stim_core | 283.0 x 133.6 |
| current_dac | 125.3 x 138.4 |
| bias_splitter | 61.7 x 130.0 |
| vddl_monitor | 108.0 x 73.9 |

![stim_core as drawn](stim_core_layout.png)

The plot is made by `make layout-plot`, which draws the layout and renders
`build/gds/stim_core.gds` with KLayout (`gorvane/layout_plot.py`). It shows the device layers
dimmed and Metal3 to TopMetal1 in the kit's colors. Contacts, vias, Metal1 and Metal2 are left
out, so the wiring between the leaves can be followed.

## Conventions

- The generators bring every source, drain and gate up to M2. We wire on M3 across and M4 up
  and down inside a leaf, and on M5 between leaves in stim_core.
- A generator's `w` is the width of one finger, so a device of w=40u ng=4 is drawn as
  `w 10 nf 4`. The size of each schematic device is written beside its generator call.
- Every port is labelled on metal in the cell's top. output_mirror labels `a` twice, on the
  force pad and on the sense pad of node A.
- Substrate and well ties are rings of 0.2 um contact bars. Narrower bars leave the thick
  oxide around them under its 0.86 um minimum width. Where a ring leaves some N+ diffusion
  more than 20 um from a tie (LU.b) or some PMOS more than 20 um from a well tie (LU.a), a tie
  bar crosses the block.

## Output mirror

The triode array sits at the right edge, next to the amplifier. M1 is the centre of a 3 x 3
block of M1 and the eight M2 units (10/6 um each, 7.5 um apart), inside a ring of sixteen
dummies, all with vertical gates and the drain on the left. Every dummy has its gate, drain and source on vss, so LVS drops it.

- Each row has a source line and a drain line on M3, 3 um wide, over the unit bodies.
- The source lines meet a 2 um M4 trunk on the right. The trunk's middle, at the M1 row, is
  the star point, and the only way out to vss is a separate M4 strap from there to the rail.
  The dummies share the source lines but carry no current. The ties and every other vss user
  join the rail, never the trunk.
- A substrate tie ring surrounds the array, and two tie bars on M1 cross it in the row gaps on
  either side of the M1 row, symmetric about M1. The ring alone left the middle column over
  20 um from a tie (LU.b). The bars join the ring only.
- The drain lines meet a 3 um M4 trunk on the left. M4 sits on the middle drain line, so its
  252 uA enters at the middle row and splits to the outer rows through the trunk.
- Node B is sensed by one via in the middle of the middle drain line, over M1, where no
  current leaves. Node A is taken from an M3 hub on the M1 drain strip. The current comes in
  through a via array of its own, and the sense via beside it carries none.

The return diode (10 fingers) and return sink (19 fingers), 4/10 um each, are interleaved over
five rows of six fingers. Strips 2 and 4 of each row are shared drains, and the diode takes
one of them in each row, alternately. The one spare finger is a dummy on vss.

The PMOS units on ib run diode1, bias1, return_source, bias2, diode2, replica_source, so the two
Ib units sit symmetrically about the return sink's feed. Every unit is 4/10 um except the feed
(xreturn_source), which is 4.04/10 um, 1% wider than an Ib unit, as in the schematic, where it
sets the keep-alive current at code 0. Each switch sits under the drain that feeds it.

## Boost amplifier

The amplifier is drawn in bands from the vss rail up: folding sinks, NMOS cascodes and
pull-downs, the input pair, PMOS cascodes, PMOS mirror, reference and switches, vdda rail.
The compensation capacitor and the level shifter are on the right.

- The input pair is one row of fourteen 10/1.6 um fingers, A B B A A B B A A B B A between two
  end dummies, in its own well tied to tail. The drains of A and B alternate on shared
  strips. The dummies have their gate, drain and outer strip on fold_p, so they carry nothing.
- xsink_p and xsink_n (4 fingers each) are cross-coupled over two rows of five 2/16 um
  fingers, with xsink_diode and xpcascode_sink as the end fingers.
- xtop_p and xtop_n are drawn as two fingers each, A B B A on one gate.
- The 32 x 32 um cap_cmim has its top plate on out, brought out through TopVia1, and its
  bottom plate on vss.

## Bias splitter

The sinks are drawn one piece a row in a single column, every piece with its source at the
same left edge. The input diode and the DAC copy (8/40 um) are four quarters of 2/40 um each,
and the four 4/20 um copies are two halves of 2/20 um each. Each row also holds a 2/1 um finger
of that sink's cascode beside the sink, so the sink's drain and the cascode's source share a
short M3 link. LVS merges the pieces of each device.

- The input diode (D) and the DAC copy (C), which together set full scale, sit at the centre
  as D C C D D C C D, with a 40 um dummy at each end of that group so that every quarter has a
  long neighbour on both sides. The mirror (M) and amplifier (A) copies surround them as
  M A M A and A M A M, so all four share one centroid.
- The DAC copy is drawn 40.2 um long, which lowers its current by 0.5% against the diode and
  centres full scale on 252 uA.
- A 20 um dummy sink with its gate, drain and source on vss closes each end of the column. The
  dummies drop out of LVS.
- The column lies in one substrate tie ring. Two more tie bars cross the column in the gaps
  between the M A M A halves and the end dummies of the D and C group, where the gate bars
  leave about 1.3 um clear, so that no part of a 40 um sink lies more than 20 um from a tie
  (LU.b). They sit symmetrically about the column's centre.
- Every sink source runs left on its own M3 stub to a vss trunk on M4. The gates are taken
  from the bottom contact bars and run right, under the cascodes, to the gate trunk. The four
  tail nodes, the three outputs and the cascode line have M4 trunks of their own on the right.
- The cascode bias (xcopy, xlevel, xpdiode, xpsource), the off-state pull-downs and the input
  switch are stacked above the column, with the PMOS in one well ringed by vdda ties.
- The enable's level_shifter is placed as a subcell at the top left. Its outputs drop out of
  its bottom edge to the enable and disable buses.
- ib_dac, ib_mirror and ib_amp leave on M4 at the bottom edge. iref, en, ok and okb are on M3
  and vddl on M2 at the left edge.

The DAC copy's length is a variable at the top of the script (`dac_copy_length`), so the
planted length fault patches it beside the schematic.

Every sink carries 0.5 uA a half, so only the shared vss return can move one copy against
another. Each half reaches the trunk through the same path (two Via2 cuts, 2.6 um of 0.4 um
M3 and one Via3 cut, about 14 Ohm), which drops 7 uV, equal for every row. The trunk between
the outer D rows (12 um of 0.4 um M4) is about 2.6 Ohm and carries at most about 5 uA, so it
drops about 13 uV along its length. D and C have the same centroid on it, so the first-order
drop cancels, and even uncancelled it would be under 0.05% of the copy current.

## vddl monitor

The detector and the three inverters form a column at the left, NMOS under PMOS, with M4 buses
for sense, okraw, okb, ok, vddl and reservoir beside it. Above them, in one vdda well, are the
store capacitor (3/3 um), the hold device (0.3/20 um) and the eight 0.3/100 um pull-up
devices. The chain is drawn as eight rows joined alternately at the right and left ends, with
all gates tied by one M4 trunk to reservoir.

- Devices under 1 um wide have no bottom contact bar. Their strips are taken on M1 and M2 tabs
  below the device, because a via beside the gate bar breaks the M2 spacing.
- The release device (0.3/2 um) has its body on reservoir, so it sits in a well of its own,
  ringed by ties wired to reservoir.
- A tie bar crosses the vdda well between the hold device and the chain, because the kit's
  latch-up rule (LU.a) allows no PMOS more than 20 um from a well tie.
- ok, okb and vddl leave on M4 at the bottom edge. Nothing in the monitor carries more than a
  few nA in standby, so no wire resistance matters.

## Failures met drawing the splitter and the monitor

- One mirror half of the splitter first came out with a floating gate. The gate trunk began at
  the first active row's centre, above that row's gate line. It now starts 1.5 um lower.
- Vias on the gate tabs of the 0.6 um devices, 0.5 um off the contact bar, broke the M2
  spacing against the strips. They sit 1 um off the bar.
- In the monitor, the top gate tab of xinv2p overlapped the bottom tab of xinv3p and shorted
  okraw to okb in LVS. xinv3p moved up by 1 um.
- Vias beside the gate bars of the 0.3 and 0.4 um wide devices broke the M2 spacing, and their
  strips broke the M1 minimum area. Such strips now leave on tabs below the device, and xinv1p
  is 0.5 um wide.
- The first monitor layout had the hold device and the chain's first row over 20 um from any
  well tie (LU.a), hence the tie bar across the well.

## Core

h_bridge is along the bottom, output_mirror over it, and boost_amp beside the mirror with a
6 um gap. The core's script finds every leaf pin from its label, so it follows the leaves as
they are drawn.

- The A and B sense wires leave their own pads on M5, 0.4 um wide, and drop to the amplifier's
  inp and inn through M4 jogs in the gap.
- The DAC's input enters at the core's `a` pin and runs down to the force pad of node A, not to
  the sense pad.
- fb and gate are joined on M5 between their pads.
- The 252 uA from M4's drain reaches the bridge's sink pin on 3 um of M5 down the left margin.
- The left margin holds M4 buses for ok, okb, vddl, mirror_en, vss and vdda. The amplifier's
  pins on its top edge reach them on M5 tracks over the top.

## Compliance monitor

The monitor is placed in stim_core under the amplifier, right of the bridge, where the core had
free space, so neither stim_core nor stim_channel grew. Its NMOS (xoutn, xswitch and the
0.3/20 um xlimit) are in a substrate ring at the bottom, xsense and xhold in a vdda well above
them, and the level shifter on top. xoutp has its source and body on vddl, so it sits right of
the M4 buses in a well of its own, ringed by ties wired to vddl.

- Every pin but comp_hit is on the top edge. The monitor is placed so that its m4g pin lies
  under the M4 jog that joins the amplifier's output to M4's gate, and the jog runs on down to
  it, about 42 um of M4.
- vdda, vddl, ok, okb and mirror_en reach it on five M3 tracks, 0.3 um wide, in the 3 um
  channel between the bridge and the mirror, from the buses in the left margin. The mirror_en
  bus is carried down to its track, and the core's mirror_en pin stays where it was.
- vss rises on M4 to the amplifier's vss rail directly above.
- comp_hit leaves the monitor's bottom edge on M4 and runs straight down to a pin on the core's
  bottom edge. In stim_channel it continues down under both supply rings to its pin on M4 at
  the channel's bottom edge, so the abstract carries it.
- The first draft had the gate track of xoutp on the same height as xswitch's track to the
  limit bus, which shorted sense to limit in LVS. xoutp moved up into its own rows.
- xhold and xoutp were first drawn at L = 0.5 um. The top gate contact of a single 0.5 um
  finger broke the M1 spacing against the strips (M1.b), so both are 0.6 um long.

## Current DAC

The 63 units and the two reference units form one block of 13 rows by 5 columns, inside a ring
of 40 dummy units (15 x 7 in all). Every unit is the same subcell, a 1/10 um source and a 1/1 um
cascode on one diffusion, so all 105 have the same orientation. Units are 13.5 um apart across
and 7.0 um apart up, and the active block spans 54 um by 84 um between unit centres.

Bit 0 is the centre unit, with the reference pair on either side of it and bit 1 above and
below it. The other 60 units are taken as 30 pairs of points mirrored about the centre and dealt
out in raster order by the ruler sequence (bit 5 on odd counts, bit 4 on counts of 2 mod 4, and
so on). Every group's centroid is therefore the centre unit, and each group is spread over the
whole block:

```
5 3 5 4 5
4 5 2 5 4
5 4 5 3 5
3 5 4 5 5
5 2 5 4 5
5 3 1 5 4
4 r 0 r 4
4 5 1 3 5
5 4 5 2 5
5 5 4 5 3
5 3 5 4 5
4 5 2 5 4
5 4 5 3 5
```

- Every row has an M3 gate line over the sources. In the inner rows the line is cut free of the
  two dummy columns, and one M4 spine in the first active column joins the rows and meets an M3
  bus over the array, with the gate-off switch and the top of rhigh. The spine lies left of every
  group track, so no group drain crosses the gate line's wiring.
- Over the cascode of each group unit the gate line is lifted by 0.42 um, and a vdda stub on M3,
  tied up to the tap of the row above, lies between it and the drain's via stack. The lift
  leaves 0.24 um to both the stub and the row above's tap track, the space that M3.e asks
  beside a line wider than 0.39 um.
- Each unit's cascode gate has its own short M3 piece, taken up to an M5 spine over its column.
  The seven spines meet the ib bus under the array, with the bottom of rhigh and the ib pin.
  No cascode line runs along the row, so the drains drop past none.
- Under each row a band holds one M3 track for each group that the row feeds. The tracks lie
  between a 0.7 um vdda shield under the units and the vdda track over the N tap, over an M2 vdda plate
  and under M4 vdda covers that are open only where the drains drop through. Each unit's drain
  drops on M4 to its track, and each source to the vdda track.
- The reference drains rise on M4 to the gate line of their own row.
- The group tracks leave the array on the right to six M4 collectors. From there M5 takes each
  group to its steering switch.
- The dummies have their gates tied to their own sources at vdda, their cascode gates on ib and
  their drains on the vdda track.
- The steering and dump switch of a bit share their group strip, in a column inside a P tie
  ring. The 4.8 kOhm dump load (rppd) is under them.
- The enable and the six bit shifters are the drawn level_shifter, abutted in a row along the
  top. Their inputs, ok, okb, vddl, vdda, vss and ib are pins on the left edge.
- The output leaves on M4 at the bottom edge, straight under the steering switches and away
  from the shifters, so the channel can take it down to node A.

No group drain runs beside or across the gate line or ib, because a step of bit 5 moves every
dumped drain by 77 mV and any charge that it couples into either line settles out through the
reference pair over microseconds (Design notes, DAC settling tail in the drawn array). The
coupling that is left, from `signoff extract` of current_dac:

| Group | Units | To the gate line | To ib |
|---|---|---|---|
| bit 0 | 1 | 0.02 fF | 0.11 fF |
| bit 1 | 2 | 0.05 fF | 0.18 fF |
| bit 2 | 4 | 0.09 fF | 0.35 fF |
| bit 3 | 8 | 0.20 fF | 0.64 fF |
| bit 4 | 16 | 0.38 fF | 1.27 fF |
| bit 5 | 32 | 0.77 fF | 2.47 fF |

A linear gradient of 1% per 100 um in unit current shows what the placement buys. The
reference pair sits at the centre, so every unit's error is 1e-4 times its offset in um from
the centre, and a group's error is the sum over its units. With the common centroid each
group's offsets cancel in pairs, so every group error, the gain error and the mid-scale step
error are zero to first order, along either axis.

For comparison, take the same block filled in raster order from the bottom row (bit 0, then
bit 1 and so on), with the reference pair still at the centre. Along the 84 um height:

| Group | Units | Mean offset | Group error | Error in LSB |
|---|---|---|---|---|
| bit 0 | 1 | -42.0 um | -0.42% | -0.004 |
| bit 1 | 2 | -42.0 um | -0.42% | -0.008 |
| bit 2 | 4 | -38.5 um | -0.39% | -0.015 |
| bit 3 | 8 | -30.6 um | -0.31% | -0.025 |
| bit 4 | 16 | -13.1 um | -0.13% | -0.021 |
| bit 5 | 32 | +23.0 um | +0.23% | +0.074 |

Bits 0 to 4 together are 0.074 LSB low and bit 5 is 0.074 LSB high, so the step from code 31
to 32 is 1.147 LSB, an error of 0.15 LSB, and codes 31 and 32 sit about 0.07 LSB either side of
the endpoint line. That is 15% of the 0.5 LSB INL budget from the gradient alone, which the
common centroid removes.

## Wire resistance

Extraction is capacitance only, so wire resistance is worked by hand here from the drawn
widths and lengths. The kit's Magic extraction rules give 88 mOhm/sq for Metal2 to Metal5
(103 at the high corner) and 9 Ohm a cut for Via1 to Via4 (20 at the high corner). Currents
are at full scale, 31.5 uA a unit. A shift of the M2 sources or drains against M1 is taken as
that fraction of V_A (150 mV).

The tables were worked for the 10/3 um triode units at a 4.5 um pitch. With the 10/6 um units
at 7.5 um the row line from the farthest unit to the trunk is 25.3 um of 3 um M3, 0.74 Ohm
(0.87), against the 0.48 Ohm below. The networks and the sense wires were not worked again for
the wider array.

Source side, from the units to the star point:

| Segment | Drawn | Resistance | Current |
|---|---|---|---|
| Unit source strip to its row line | Via2, 6 cuts | 1.5 Ohm (3.3) | 31.5 uA, alike for M1 and M2 |
| Row line, farthest unit to the trunk | M3, 16.3 x 3.0 um | 0.48 Ohm (0.56) | 31.5 to 94.5 uA |
| Row line to the trunk | Via3, 24 cuts | 0.38 Ohm (0.83) | 94.5 uA |
| Trunk, outer row to the star point | M4, 12.5 x 2.0 um | 0.55 Ohm (0.64) | 94.5 uA |

Drain side, from the sense point of B to the drains:

| Segment | Drawn | Resistance | Current |
|---|---|---|---|
| Middle drain line to the B trunk | Via3, 36 cuts | 0.25 Ohm (0.56) | 189 uA |
| B trunk, middle to outer row | M4, 12.5 x 3.0 um | 0.37 Ohm (0.43) | 94.5 uA |
| Outer drain line to the B trunk | Via3, 36 cuts | 0.25 Ohm (0.56) | 94.5 uA |
| M2 drain strip to its line | Via2, 6 cuts | 1.5 Ohm (3.3) | 31.5 uA |
| M1 drain strip to the A hub | Via2, 3 cuts | 3.0 Ohm (6.7) | 31.5 uA |

Solving the two networks, with the high corner in parentheses:

| Effect | Shift | Output error |
|---|---|---|
| M1 source above the star point | 111 uV (217) | |
| M2 sources above the star point, mean | 149 uV (261), spread 64 uV | |
| M2 sources against M1 | 37 uV (44) | -0.025% (-0.029%) |
| M1 drain below the A sense via | 95 uV (210) | |
| M2 drains below the B sense via, mean | 132 uV (260) | |
| M2 drains against M1 | 37 uV (50) | -0.025% (-0.033%) |

Both shifts lower the output, by about 0.05% of full scale together, against the 0.17% that
1 Ohm of shared metal at 252 uA would cost.

The sense wires, from the tap in the mirror to the first gate of the input pair:

| Wire | Drawn | Metal | Vias |
|---|---|---|---|
| A sense | M5 19.2 um, M4 2.2 um, M3 4.8 um, the amplifier's inp line 36 um, all 0.4 um wide | 13.7 Ohm (16.0) | 5 cuts, 45 Ohm (100) |
| B sense | M5 21.0 um, M4 5.7 um, M3 3.3 um, the amplifier's inn line 38 um, all 0.4 um wide | 15.0 Ohm (17.5) | 5 cuts, 45 Ohm (100) |

Each sense wire carries only the input pair's gate leakage, so its 60 to 120 Ohm causes no
error we can resolve. Had A been sensed at the end of its force path, the DAC's 31.5 uA would
have dropped about 1.8 mV over a wire of that resistance, 1.2% of V_A. Two wires carry
current elsewhere:

- The sink wire from M4's drain to the bridge, M5 3 um wide and 187 um long with its via
  arrays, is 11.2 Ohm (19.2). At 252 uA it drops 2.8 mV (4.8), which adds to the switch drops.
- The DAC's path from the core's `a` pin to the force pad is 39 um of 0.4 um M4, 8.6 Ohm. It
  lies outside the sense wire, so it moves nothing.

## Checks

Every drawn cell has a configuration of kind analog in `signoff/`, which runs DRC, LVS and
extraction (capacitance only) and judges rows on that cell alone:

| Configuration | Cells drawn | Rows |
|---|---|---|
| signoff/output_mirror.toml | output_mirror | node_a |
| signoff/boost_amp.toml | boost_amp | supply |
| signoff/h_bridge.toml | h_bridge, level_shifter | switch_drop |
| signoff/stim_core.toml | stim_core, extracted flat | compliance, rout, wake, and the stretch rows |
| signoff/current_dac.toml | current_dac, level_shifter | midscale_step, 30 samples |
| signoff/bias_splitter.toml | bias_splitter, level_shifter placed inside | ib_dac |
| signoff/vddl_monitor.toml | vddl_monitor | trip |

- stim_core's LVS and extraction cover the wires between the leaves as well (the fb to gate
  join, the A and B sense wires, the M4 gate and the sink wire). Its benches drive the core
  alone, with stand-ins for the splitter, the DAC and the vddl monitor.
- The planted layout fault, `tests/faults/sense_wires_swapped.patch`, swaps the A and B sense
  wires at the amplifier's inputs. stim_core's LVS must fail on it.
- `tests/faults/dac_unit_wrong_group.patch` wires the bit-1 unit above the centre to the bit-2
  drain track in the DAC's script. current_dac's LVS must fail on it.
- signoff/gorvane.toml gives stim_core its layout key, so every channel bench that includes
  the core simulates its extracted netlist, with the rest of the channel in schematic. The
  stability and wake benches wire the leaves themselves, because stability breaks the loops
  between them. They take the leaves' own extractions and load the wires between the leaves
  with capacitors taken from stim_core's extraction.

The figures below are from the clean-clone CI run of 2026-12-23 (extracted netlists, with the
return sink's feed at 4.04 um). Every configuration ended SIGNOFF PASS with zero DRC errors and an
LVS match.

| Configuration | Row | Worst | Where | Range | Wiring |
|---|---|---|---|---|---|
| output_mirror | node_a, at least 0.12 V | 0.146 V | slow_cold | 0.146 to 0.168 V | 499 fF |
| boost_amp | supply, at most 16 uA | 12.96 uA | fast_hot | 12.93 to 12.96 uA | 330 fF |
| h_bridge | switch_drop, at most 76 mV | 57.6 mV | slow_hot | 37.2 to 57.6 mV | 433 fF (level shifter 27 fF) |
| stim_core | compliance, at most 0.40 V | 0.257 V | slow_hot | 0.208 to 0.257 V | 1459 fF |
| stim_core | rout, at least 10 MOhm | 77.5 MOhm | slow_hot | 77.5 to 248.6 MOhm | |
| stim_core | wake, at most 5 us | 1.75 us | slow_hot | 1.56 to 1.75 us | |

- The amplifier's row is its supply current, because the budget gives it 16 uA and sets no
  figure for its gain.
- Mismatch was not simulated in any of these rows.

The kit's KLayout deck, which these configurations run, reads two rules more loosely than the
kit's layout rules write them. For LU.b (section 7.2) it flags an N+ diffusion only where no part
of it comes within 20 um of a substrate tie, and for M1.e and Mn.e (sections 5.16 and 5.17) it
found no pair on layouts where a line wider than 0.39 um ran 0.21 um from another over more than
1 um. `make rules`, part of `make test`, measures both rules as written on every drawn cell
(`gorvane/rule_check.py`): any portion of N+ diffusion outside NWell more than 20 um from a tie,
and any space under 0.22 um (Metal1) or 0.24 um (Metal2 to Metal5) over a run of more than 1 um
with one side on a part wider than 0.3 um or 0.39 um. It prints each finding under the
name CELL:drc:CELL/RULE and fails on any. `tests/test_rule_check.py` tries it on small drawn
cases and on a copy of the layout built with `tests/faults/mirror_ties_left_out.patch`, which
leaves out the output mirror's two tie bars.

## Traps

- Magic's `findlabel` moves the box only when the box already lies in the view. After `load`
  of another cell it can leave the box where it was and report nothing, so the core's script
  starts each look-up from the whole cell and fails when the box does not move. The bridge's
  own look-ups work right after the level shifter is drawn, so the driver draws the bridge
  before the other cells.
- Magic's thick-oxide layer around a tie bar of 0.16 um contacts is 0.84 um wide, under the
  0.86 um minimum (TGO.f); the ties here use 0.2 um contact bars.
- The kit's cap_cmim generator stops at 30 um a side unless `wmax` and `lmax` are raised; the
  deck allows up to 5625 um2 a device.
- Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0), so LVS
  finds no resistor. `make layout` adds both to current_dac's GDS afterwards
  (`gorvane/resistor_marks.py`), over the resistor's heads (5/0) and body (128/0) grown by
  0.18 um. The body is on 128/0, not on 5/0, and markers over the heads alone leave a sliver
  of rhigh that fails Rhi.a and Rhi.f.
- The kit's resistor generators already bring each end up to M2 through Via1. A second Via1
  drawn over it fails V1.a and V1.b.
- Two hv devices whose thick oxide lies closer than 0.86 um fail TGO.e, so the DAC unit's
  source and cascode share one diffusion strip, and units sit 0.9 um apart in thick oxide.
