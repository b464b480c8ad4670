Design review record
====================

The plan was reviewed before design work by reading it against the specification, with hand
analysis only. A second reading added two cases (L1 and L2). A third reading covered the first cut
(its netlists, benches, waveforms at tt, the 30 transfer samples, and pulses at codes and widths
that its benches do not run) together with the plan for the drawn core, and added D1 to D7. A
fourth reading covered the signed-off channel and the plan for the whole channel drawn, and
added E1 to E4. A fifth reading worked concrete cases through the plan's pulse modes and
compliance flag, and added F1 to F5 and the minor rows n1 to n4; a sixth, of the drawn channel,
added F6 for the modes. A seventh reading, of the drawn channel's margins, added G1 to G3. Each
row gives the failing case, how serious it is, what was changed, and the bench or run that now
shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - DAC gate line switched off in BIAS and GAP, recharging only in the 5-cycle wakes, so each
       phase started with the DAC near off (about 11 nC against 12.2 nC at slow_cold)
     - serious
     - bias_en enables the DAC reference and gate line, which settle in BIAS and hold through
       GAP; the bits alone switch the current
     - wake bench starts with the bias settled and the bits off; pulse bench at every corner
   * - R2
     - The mirror's input loop (node A, M3, gate node) had no stability measure; about 30 degrees
       estimated near code 15 with Ib of 1 uA
     - serious
     - fb and gate are separate pins joined in stim_core; Ib is 1.5 uA or more; the stability
       bench breaks this loop as well as the boost loop
     - stability bench, codes 1, 8, 32 and 63, every corner
   * - R3
     - A missing logic supply left the cross-coupled shifters, and so the bridge, in their last
       state
     - serious
     - vddl_monitor forces every level shifter to its off state while vddl is missing
     - supply bench, second standby with vddl at 0 V; level shifter bench with vddl at 0 V
   * - R4
     - The shifter's hardest flip (ss and sf, 0 C, 3.6 V with 1.08 V logic) lies outside every
       corner
     - serious
     - shifter sized at those crossings (8 um pull-down against a 0.3/2 um load)
     - level shifter bench at the crossings, run outside CI
   * - R5
     - Return sink larger than Ib in some samples clipped code 0 and tilted the endpoint line;
       median worst-of-30 INL 0.62 LSB
     - serious
     - return sink about 15% below Ib, M1 unit of 25 um2 or more, amplifier offset about 1 mV
     - transfer bench, 30 samples, inl_lsb and zero_code_ua
   * - m1
     - A signed residual fails a lone maximum, since the anodic phase carries slightly more
     - minor
     - residual_charge_pct is a magnitude; the signed value is printed as residual_signed_pct
     - measurement test with the anodic charge larger than the cathodic
   * - m2
     - Bypass through the coming phase's top electrode lifted a floating electrode above vdda
     - minor
     - each wake bypasses through the electrode that the phase sinks from
     - sequencer state table; long pulse run at slow_hot (make long-pulse), figures in the
       design notes
   * - m3
     - A gap shorter than the wake left the sink awake with the bridge open
     - minor
     - such a gap is spent wholly in WAKE_A with its bypass closed
     - logic testbench, case short_gaps (gaps of 0 to 6 cycles, and 0, 3 and 5 with one phase
       missing), with the check on every cycle that mirror_en is never high with the bridge open
   * - m4
     - Reset in mid-phase left charge on floating electrodes
     - minor
     - IDLE shorts the electrodes, STANDBY floats them, 32 BIAS cycles separate shorting from the
       first top switch
     - logic testbench, cases reset_mid_pulse and chan_en_dropped (each of the eight pulse
       states), with the checks that every output is off 1 ns after rst_n falls and that 32 cycles
       separate the last shorting from the first top switch
   * - m5
     - 200 Ohm switches gave 306 mV of compliance, over the stretch goal
     - minor
     - switches sized for 150 Ohm at their real gate drive at slow_hot
     - h_bridge bench (121, 108 and 122 Ohm at slow_hot); core bench
   * - m6
     - CI time could exceed its 30-minute aim
     - minor
     - transfer by operating points, model runs start with the bias up
     - CI wall time and bench CPU times in the README
   * - L1
     - A long phase at a middle code (code 32, 1000 cycles each way, 128 nC) leaves elec_r about
       0.64 V above vdda when ANODIC ties elec_w to vdda, so the off top switch conducts
     - serious
     - the datasheet limits I x (t/C - R) to the excess at which the off top switch's reverse
       current stays under 1% of the phase current at fast_hot (D4)
     - long-phase run (make long-phase), figures in the design notes
   * - L2
     - The drawn core is never itself checked, so a layout that swaps va and vb or drops the
       fb-to-gate join would pass on leaf checks
     - serious
     - stim_core is drawn and has a configuration of kind analog of its own with DRC, LVS,
       extraction and rows on the core alone; the channel's configuration simulates the extracted
       core in every channel bench, so compliance and Rout are judged on it with the rest of the
       channel in schematic
     - signoff/stim_core.toml and signoff/gorvane.toml; the planted A and B sense-wire swap,
       caught by stim_core's LVS
   * - D1
     - The output at code 0 is eight times the keep-alive (2.4 to 3.3 uA over 30 samples), so
       code 1 delivered 6.3 to 7.4 uA and full scale reached 259.1 uA in one sample, while no row
       saw it
     - serious
     - return sink resized to 1.87 uA against 2 uA of Ib with 40 um2 units on both the PMOS feed
       and the NMOS return mirror, which centres code 0 near 1.1 uA with a spread of about
       0.1 uA; code 0 bound to 0.5 to 1.5 uA and full scale to 3% in every sample
     - transfer bench, 30 samples (zero_code, full_scale_samples)
   * - D2
     - With a gap under 5 cycles bot_w falls and bot_r rises on one clock edge, and the pulse
       post stopped with "no anodic wake"
     - serious
     - the post accepts a bot_r rise up to one solver step before the bot_w fall, and rejects an
       earlier one as both bottom switches on
     - measurement test with coinciding edges; short-gap run (make short-gap)
   * - D3
     - Neither the splitter's self-started cascode line nor the order in which vdda and vddl come
       up had a figure
     - serious
     - bias settling printed at every corner; a power-up bench with either supply first
     - rows bias_startup (wake bench) and powerup (powerup bench)
   * - D4
     - A long-phase limit of I x (t/C - R) = 0.3 V sits at the off top switch's knee, where
       everything that it passes becomes residual charge
     - serious
     - the limit is set where the off switch's reverse current is 1% of the phase current at
       fast_hot, and a code-32 pulse at that limit is recorded
     - h_bridge block bench sweep and the long-phase run (make long-phase)
   * - D5
     - Planted circuit faults could not be caught as planned: a schematic patch to a drawn cell
       leaves the simulated layout unchanged or breaks LVS, and a DC or AC bench can settle on
       the unstable balance of a loop with swapped inputs
     - serious
     - the amplifier-input swap patches stim_core's schematic and layout script together, is
       redrawn by its build step and is aimed at pulse_typical, a transient at tt
     - the [[fault]] entries in signoff/gorvane.toml and signoff/stim_core.toml
   * - D6
     - The first cut used about 8,500 of the 14,000 CPU-seconds that CI's 30 minutes allow, 7,000
       of them in the transfer bench, whose 64 operating points each needed gmin stepping
     - minor
     - every code step flipped a cross-coupled level shifter, so each operating point started in
       the wrong basin; the transfer bench is now one transient that counts through the codes in
       Gray order, 0.5 us a code
     - CI wall time and bench CPU times in the README
   * - D7
     - Extraction adds only capacitance, which moves neither compliance nor a 1 Hz Rout, while the
       stability bench used guessed wire loads
     - minor
     - the wake's settling is run on the extracted core alone in stim_core's configuration, and
       the channel's stability and wake benches, which wire the extracted leaves themselves, take
       their wire loads between the leaves from stim_core's extraction
     - signoff/stim_core.toml wake row; benches/core_wires.sp
   * - E1
     - The model read one nominal channel at each corner, so it could not predict the spread of
       full scale, code 0 or INL that unit mismatch causes
     - serious
     - a second command bench of the model (model_mismatch) runs the DAC block's group currents
       and the sink's ratio at several input currents for each of the 30 fixed-seed samples at tt,
       and predicts that sample's full scale, code-0 output and INL; the ratio follows the input
       current, because M1 leaves triode at low codes and one ratio would act as a gain error
     - rows model_full_scale_samples and model_inl_samples; the datasheet's spread beside the
       transfer bench's 30 samples from the same CI run (make model-spread)
   * - E2
     - At 1 us a code the transfer bench read the channel's settling as INL and DNL (0.036 LSB
       at tt against 0.0033 LSB at 3 us a code)
     - minor
     - the slots after a step of bit 3, 4 and 5 are 1.5, 2 and 4 us, the rest 1 us, and the post
       reads each slot from the bit shifters' edges; a reference deck at 3 us a code is generated
       from the bench
     - make transfer-reference, recorded in doc/design_notes.md beside the bench's figures
   * - E3
     - One layout script drew five cells, while the circuits are one block a file, and four more
       cells were to be drawn
     - minor
     - one script a cell under layout/, the drawing helpers in layout/helpers.tcl and the driver
       in layout/build.tcl
     - the GDS of the five cells then drawn were compared before and after the split with
       KLayout's layout comparison and were identical, so DRC, LVS and extraction are unchanged
   * - E4
     - Gates of the shifters, drivers and switches swing from vss to vdda, so at 3.6 V they exceed
       the kit's 3.3 V gate-source rating, and many of those devices are shorter than the rated
       0.6 um (NMOS) and 0.5 um (PMOS)
     - serious
     - a recorded stress run gives each device's largest gate-source, drain-source and
       gate-bulk voltage and its time above 3.3 V; every cell drawn since is at the rated
       lengths; the datasheet's absolute maximum ratings state what remains beyond the kit's
       figures
     - make stress, its table in doc/design_notes.md; the datasheet's absolute maximum ratings
   * - F1
     - A check of code x width ignores the keep-alive that every phase carries, so balanced
       phases of unequal width leave it as residual: 63 x 100 us against 7 x 900 us left 3.0%
       of the full-scale phase charge, 63 x 16 us against 1 x 1,008 us 23%
     - serious
     - the sequencer also refuses phases whose widths differ by more than 84 cycles (the second
       phase against the sum of the other two for a triphasic pulse), which is 1% of 12.6 nC at
       the code-0 row's 1.5 uA; the asymmetric bench uses 63 x 50 us against 25 x 126 us
     - rows pulse_asym_residual (every corner) and model_asym; logic testbench cases refusals
       and random_pulses
   * - F2
     - For unequal phases the far electrode starts the second phase Q1/C - I2 R above vdda, not
       I x (t/C - R); 63 x 400 us then 25 x 1,008 us is balanced and within compliance, yet
       puts 0.51 V on the off top switch
     - serious
     - the datasheet states the limit as Q1/C - I2 R against the excess at which the off top
       switch passes 1% of the second phase's current, taken at five currents from a bridge run
       at fast_hot; one asymmetric pulse at that limit is recorded at fast_hot
     - make long-phase-asym (bridge_reverse run and the 63 x 552 us then 56 x 621 us pulse),
       figures in the design notes
   * - F3
     - Blanking phase cycles 0 and 1 after a two-flip-flop synchroniser lets the phase start's
       own movement of the M4 gate reach the flag, so every phase would set it
     - serious
     - the phase qualifier passes through the same two flip-flops as comp_hit, and a hit counts
       from the fifth cycle of a phase
     - logic testbench case compliance_hits (hits inside and outside the blanking); rows
       pulse_flag and pulse_asym_flag (flag clear at every corner) and compliance_run_flag
   * - F4
     - A lone long cathodic phase into compliance is refused as unbalanced, and a balanced
       650/10/650 us pulse is a 1,360 us transient of about 20 minutes a corner
     - serious
     - the compliance run uses a 10 nF double layer and a balanced code-63 pulse of 100 us
       phases, and stops at the end of the cathodic phase
     - row compliance_run_flag, every corner
   * - F5
     - With a gap under 5 cycles a change of code lands at the phase edge, and the mirror gate
       leaves the second phase 60 to 105 pC short (1.2 to 1.6% residual)
     - serious
     - a change of code needs a gap of 5 cycles or more, so the new code is loaded in a full
       wake on the bypass; a shorter gap is refused
     - logic testbench cases refusals and code_steps; row code_step_settle (wake bench, 63 to
       25 and back on the bypass, every corner)
   * - F6
     - Ending a pulse through DEAD and SHORT when chan_en falls leaves the charge of its phases
       floating: SHORT's time constant is about 0.52 ms, so 20 cycles after a 50 us cathodic
       phase leave about 12.4 nC in STANDBY
     - serious
     - chan_en low lets the pulse in progress finish (its remaining phases, DEAD and SHORT) and
       ends a train after it; between pulses it enters STANDBY at once; reset stays immediate
     - logic testbench case chan_en_dropped (chan_en low in each state of 53 programs, with the
       net charge of every pulse checked at zero) and random_pulses; the array's recorded run is
       not built yet
   * - n1
     - A one-bit error could not say which rule refused a trigger
     - minor
     - param_error is two bits (1 unequal charges, 2 widths or a code change with a short gap,
       3 period shorter than the pulse), held until the next trigger
     - logic testbench case refusals, including the priority when several rules apply
   * - n2
     - A train that rested with the bridge open would float the charge left by each pulse's
       shorting
     - minor
     - a train rests shorted between pulses, with bias and sink off
     - logic testbench case trains, against the state table on every cycle
   * - n3
     - One mirror ratio for every code acts as a gain error that the endpoint line removes
     - minor
     - the model's mismatch run takes the sink's ratio at several input currents (E1)
     - row model_inl_samples
   * - n4
     - A hit in the last two cycles of a phase can be missed
     - minor
     - none; under 2 us of current, stated in the datasheet
     - datasheet, compliance flag
   * - G1
     - ok fell at 0.35 to 0.55 V of vddl, below the level at which a level shifter stops
       following its input (about 0.74 V at ss, 0 C, 3.6 V), so on a slow loss of vddl a phase
       that the sequencer had ended stayed on (62.6 us anodic phase, 3.18 nC left on the
       electrodes, slow_cold)
     - serious
     - the detector is a weak copy of a shifter's pull-down (0.3/45 um hv NMOS on vddl) against
       a few nA mirrored from an always-on reference chain, so its trip follows the shifters'
       hold level; with vddl gone the release switch passes that current onto the detector and
       holds ok low, and the detector overturns it at 0.82 to 0.89 V when vddl returns
     - rows trip and return (monitor bench, drawn monitor: trip 0.740 to 0.821 V, return at
       most 0.891 V) and monitor_margin (four corners, 87 to 265 mV); `make monitor-margin`
       (185 mV at ss_cold_high, 241 mV at sf_cold_high); `make vddl-slow-loss` (current stopped
       at 0.821 V of vddl at slow_cold and 0.773 V at fast_hot, longest phase 49.995 us)
   * - G2
     - Full scale over mismatch had a standard deviation of 1.05%, so the 3% window sat under
       three standard deviations out, and no single resizing reached 0.75%
     - minor
     - a budget for each share, worked from the kit's mismatch figures and measured block by
       block; the splitter's diode and DAC copy at 8/40 um in common centroid, M1 and M2 at
       10/6 um
     - rows full_scale_2pct_samples and full_scale_sigma and the shares rows of the
       model_mismatch bench (30 samples, tt); the budget table in the design notes. At ef39d34
       the transfer bench gave 1.62 uA (0.64%); the clean-clone run at d8ac119, whose new
       monitor moved every draw, gave 1.95 uA (0.775%) with the 2% row met by 0.03 uA, so the
       standard deviation row is open
   * - G3
     - In the stress power-up the inner nodes of the vddl monitor's pull chain fell to -8.1 V,
       10.8 V across a device rated 5.3 V
     - minor
     - cause: each 0.3/100 um chain device forms about 171 fF of channel as it turns on, and the
       model draws its share of that charge from inner nodes of about 0.15 fF; each inner node
       of the new chain carries a 2/2 um gate capacitor to vdda
     - `make monitor-powerup` (monitor alone, schematic, four corners, both supply orders:
       lowest inner node -0.34 mV) and `make stress` on the drawn channel, with its list of
       nodes beyond a rail
