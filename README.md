# Gorvane

Gorvane is one channel of a biphasic constant-current neural stimulator, built as analog IP on
IHP SG13G2. It sinks up to 252 uA in 64 steps of 4 uA through a low-headroom, high-output-resistance
sink, steers that current through the electrode in either direction with an H-bridge, and shorts
the electrodes after each pulse. A 1.2 V SystemVerilog sequencer times the phases.

```
 iref 1 uA                                   vdda
    |                                          |   top_w   top_r   (PMOS)
 bias_splitter --ib_dac--> current_dac      elec_w o-----+-----o elec_r
    | ib_mirror  ib_amp       | node A         |   5 kOhm + 100 nF  |
    v            v            v                bot_w             bot_r
 output_mirror <------------- A                 \_______ sink _______/
   M1, M2 = 8 x M1 in triode                              |
   M3 input cascode, M4 output cascode <-- boost_amp (A, B -> M4 gate)
                                      short_w, short_r to vss
 vddl_monitor: forces every level shifter off while vddl is missing
 stim_sequencer (vddl): bias_en mirror_en bridge_en dac_code[5:0] top_* bot_* short_* busy
```

The 6-bit PMOS DAC delivers one eighth of full scale (0.5 uA a unit) into node A, the drain of M1
and the source of the input cascode M3. M1 and M2 run in triode, so the sink needs little
headroom. The boost amplifier holds node B (the drain of M2) at node A by driving the gate of M4,
so M2 copies eight times the current of M1 and the output resistance is raised by the amplifier's
gain. This follows Section II.A of "Programmable High-Output-Impedance, Large-Voltage Compliance,
Microstimulator for Low-Voltage Biomedical Applications" (Farahmand, Maghami and Sodagar, IEEE EMBS
2012).

## Results

Every figure below is from one run of `signoff run signoff/gorvane.toml` on a clean clone (the CI
job), on the schematic: every block as transistors with junction areas and estimated wire loads.
No layout exists yet, so no figure is from an extracted netlist, although the specification judges
compliance and Rout on the extracted core. The model is not built yet. Each figure is the worst
over the four corners, or over the 30 mismatch samples at tt where a sample count is given.

| Row | Bench | Limit | Worst | Where | Range |
|---|---|---|---|---|---|
| Phase charge, tt | pulse | 12.222 to 12.978 nC | 12.755 nC | tt | 12.754 to 12.755 |
| Phase charge, every corner | pulse | 12.222 to 12.978 nC | 12.762 nC | fast_hot | 12.744 to 12.762 |
| Residual charge before shorting | pulse | at most 1% | 0.0101% | fast_hot | 0.0074 to 0.0101 |
| Compliance | core | at most 0.40 V (stretch 0.30) | 0.258 V | slow_hot | 0.209 to 0.258 |
| Rout, 0.6 to 1.5 V headroom | core | at least 10 MOhm (stretch 50) | 75.7 MOhm | slow_hot | 75.7 to 243.8 |
| Full-scale current | transfer | 244.44 to 259.56 uA | 255.24 uA | fast_hot | 254.93 to 255.24 |
| Endpoint INL, 30 samples | transfer | at most 0.6 LSB | 0.243 LSB | tt, sample 20 | 0.020 to 0.243 |
| Code-0 current, 30 samples | transfer | at least 0.5 uA | 2.40 uA | tt, sample 22 | 2.40 to 3.31 |
| Overhead at full scale | supply | at most 80 uA | 54.4 uA | tt | |
| Analog standby (vddl present, and at 0 V) | supply | at most 200 nA | 20.0 nA | fast_hot | 4.6 to 20.0 |
| Logic standby, reported | supply | none | 174 nA | fast_hot | 0.25 to 174 |
| Phase margin, both loops, codes 1 to 63, 0.6 and 1.5 V | stability | at least 45 deg | 68.3 deg | fast_hot | 68.3 to 90.3 |
| Wake to 1%, bias up | wake | at most 5 us | 2.69 us | slow_hot | 2.51 to 2.69 |
| Level shifter flip margin, ss 0 C, 3.6 V and 1.08 V | shifter | at least 0.2 V | 0.344 V | slow_cold at 3.6 V | |

The last two rows are the project's own: code 0 stays well above zero in every sample, so the
return sink never starves M1, and the level shifter flips with margin at the crossing where it is
weakest. The logic standby figure includes the bench's fifteen sg13g2_buf_2 control buffers.

![Pulse bench at tt](doc/pulse_tt.png)

The plot is from `make pulse` (pulse bench, tt, schematic). The bypass wakes before each phase
show as short spikes on the load current, and the floating elec_r rises about 0.15 V above vdda
during the gap. Both are small against the residual-charge limit.

The corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C), slow_hot (ss, 3.0 V, 85 C) and
fast_hot (ff, 3.6 V, 85 C), with vddl at 1.2, 1.08, 1.08 and 1.32 V. Rows that are not met, and
parts that are not built yet, are listed in `signoff/pending`.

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

The tests (measurement tests, then the whole sign-off):

```
make test
```

## Tools

The project needs `signoff`, the sign-off command of this machine, which judges every row of
`signoff/gorvane.limits.toml` over the corners. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

It also needs ngspice 45 with d_cosim and Icarus Verilog 13 (the pulse bench runs the sequencer
RTL inside ngspice), the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with numpy, scipy,
spicelib and pytest. ngspice raw files are read with spicelib's `RawRead`.

## Blocks

| Cell | Contents | Standby |
|---|---|---|
| bias_splitter | cascoded NMOS input diode for the 1 uA reference, cascoded sinks of 1, 2 and 2 uA | input opened, gate lines at their off rails |
| dac_unit | 0.5 uA PMOS source (1/10 um) with its cascode | |
| current_dac | 63 units in binary groups plus 7 edge dummies, each group steered to node A or to a dump load | gate line at vdda |
| output_mirror | M1 and eight M2 units (10/3 um, triode), M3, M4, Ib of 2 uA, replica bias, return sink about 15% below Ib | gate node, M4 gate, nodes A and B and the output low |
| boost_amp | folded cascode with a 60/1.6 um PMOS pair, 1.5 pF MIM to ground at its output | tail and folding currents cut, output low |
| level_shifter | cross-coupled 1.2 V to 3.3 V shifter with buffered complementary outputs | forced off while vddl is missing |
| vddl_monitor | HV NMOS gated by vddl against a pull-up of about 10 nA | |
| h_bridge | 60/0.4 um PMOS top switches, 20/0.45 um bottom and 16/0.45 um shorting NMOS switches, drivers and shifters | every switch off |
| stim_core | output_mirror, boost_amp and h_bridge; fb and gate are joined here | |
| stim_channel | vddl_monitor, bias_splitter, current_dac and stim_core | |

Every enable and switch control enters a block at vddl levels and is level-shifted inside it.
The sequencer's state table (STANDBY, IDLE with the electrodes shorted, 32 BIAS cycles, a 5-cycle
bypass wake before each phase, GAP, DEAD and SHORT) is in `rtl/stim_sequencer.sv`. Cathodic current
is drawn out of elec_w.

The block testbenches in `benches/blocks` are not part of the sign-off, except the level shifter's
(row shifter_flip). They were run by hand at the four corners and at the crossings while each block
was designed, before the blocks were joined; they were not run again after the standby pull-downs
were added to output_mirror, and no make target runs them yet (listed in `signoff/pending`).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a block, and the two levels above (stim_core, stim_channel) |
| rtl | stim_sequencer.sv |
| benches | sign-off decks, and benches/blocks with each block's own testbench |
| gorvane | measurement code run after the benches (Python) |
| signoff | configuration, locked limits, open items |
| tests | pytest tests; tests/cases holds inputs written by the project |
| doc | design review record and design notes |

## Run times

One CI run (`bash .ci/run` on a clean clone, 8 cores) took 1105 s of wall time, of which the
sign-off took 1100 s. The CPU time of each bench, from the same run, one thread a run:

| Bench | Runs | Median | Longest | Total |
|---|---|---|---|---|
| pulse | 4 | 100 s | 106 s | 405 s |
| transfer | 34 (4 corners, 30 samples) | 214 s | 363 s | 6978 s |
| core | 4 | 46 s | 60 s | 194 s |
| supply | 4 | 45 s | 52 s | 185 s |
| stability | 4 | 130 s | 167 s | 551 s |
| wake | 4 | 37 s | 38 s | 148 s |
| shifter | 1 | 14 s | 14 s | 14 s |

The transfer bench dominates, because each of its 64 operating points needs gmin stepping.
